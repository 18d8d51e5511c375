* LO buffer: CML limiter with emitter followers driving the quad bases
.subckt lo_buffer lo_p lo_n lob_p lob_n cml_bias ef_bias leg_bias vdda vss

* coupling
xc_p lo_p lo_in_p cap_cmim w=50u l=50u ; 3.7 pF, 17 ohm at 2.42 GHz
xc_n lo_n lo_in_n cap_cmim w=50u l=50u

* termination to the LO bias node
xrt_p lo_in_p lo_bias vss rppd w=4u l=0.75u ; 50 ohm with heads
xrt_n lo_in_n lo_bias vss rppd w=4u l=0.75u

* LO bias: 0.3 V below vdda
* The leg must charge the coupling caps within a fast supply ramp. With 6 kohm the bases
* lagged vdda by over a volt, the LO pumped the tail node, and the CML pair saw 2.7 V.
xr_leg vdda lo_bias vss rppd w=4u l=9.2u ; 600 ohm at 0.5 mA, 5 ns with 8 pF
xc_bias lo_bias vss cap_cmim w=25u l=25u ; common-mode decoupling
xm_leg_ref leg_bias leg_bias vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 20 uA reference
xm_leg lo_bias leg_bias vss vss sg13_hv_nmos w=100u l=2u ng=50 as=20.4p ad=20p ps=141u pd=140u ; 1:25, 0.5 mA

* CML pair
xrc_p vdda cml_p vss rppd w=2u l=2.8u ; 400 ohm, 0.26 V swing
xrc_n vdda cml_n vss rppd w=2u l=2.8u
xq_cml_p cml_n lo_in_p cml_tail vss npn13G2 Nx=1 ; 0.33 mA a side, near peak fT
xq_cml_n cml_p lo_in_n cml_tail vss npn13G2 Nx=1
xm_cml_ref cml_bias cml_bias vss vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 25 uA reference
xm_cml_tail cml_tail cml_bias vss vss sg13_hv_nmos w=104u l=1u ng=52 as=20.4p ad=19.8p ps=128u pd=124u ; 1:26, 0.65 mA

* emitter followers
xq_ef_p vdda cml_p lob_p vss npn13G2 Nx=2 ; 1 mA drives the quad input capacitance
xq_ef_n vdda cml_n lob_n vss npn13G2 Nx=2
xm_ef_ref ef_bias ef_bias vss vss sg13_hv_nmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u ; 50 uA reference
xm_ef_p lob_p ef_bias vss vss sg13_hv_nmos w=100u l=1u ng=40 as=19.8p ad=19p ps=121u pd=115u ; 1:20, 1 mA
xm_ef_n lob_n ef_bias vss vss sg13_hv_nmos w=100u l=1u ng=40 as=19.8p ad=19p ps=121u pd=115u

* quad base pull-ups
* While the followers are off, the pull-ups hold the quad bases near vdda, so a supply ramp
* puts one Vbe on the quad instead of two. While the bias core runs, the keep-alive sinks
* drop the bases about 0.5 V below vdda unless the followers pull them lower. That keeps the
* RF pair near 1 V in the steps where the tail runs with the LO buffer off, and leaves the
* quad emitters high enough for the IF nodes' jump to vdda when the bleed is released.
xr_up_p vdda lob_p vss rppd w=1u l=77u ; 20 kohm, 50 uA while running, 0.15 V lag on a 40 ns ramp
xr_up_n vdda lob_n vss rppd w=1u l=77u
xm_keep_p lob_p leg_bias vss vss sg13_hv_nmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u ; 1:1.25, 25 uA, 0.5 V across the pull-up
xm_keep_n lob_n leg_bias vss vss sg13_hv_nmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
.ends lo_buffer
