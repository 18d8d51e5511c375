* Quadrature LO buffer: low-pass, RC-CR split, two CML stages and two followers per channel
.subckt lo_buffer_iq lo_p lo_n lobi_p lobi_n lobq_p lobq_n cml_bias ef_bias leg_bias vdda vss

* coupling
xc_p lo_p lo_in_p cap_cmim w=50u l=50u ; 3.7 pF, as in lo_buffer, so the bias leg still charges it within a fast ramp
xc_n lo_n lo_in_n cap_cmim w=50u l=50u

* termination to the LO bias node
* The filter and split behind it load each side with about 130 - j80 ohm, so the termination is raised to 94 ohm.
xrt_p lo_in_p lo_bias vss rppd w=4u l=1.185u ; 94 ohm with heads, return loss 10.6 dB at fast
xrt_n lo_in_n lo_bias vss rppd w=4u l=1.185u

* LO bias: 0.3 V below vdda
xr_leg vdda lo_bias vss rppd w=4u l=9.2u ; 600 ohm at 0.5 mA, charges the coupling caps within a fast ramp
xc_bias lo_bias vss cap_cmim w=25u l=25u ; common-mode decoupling
xm_leg_ref leg_bias leg_bias vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; 20 uA reference
xm_leg lo_bias leg_bias vss vss sg13_hv_nmos w=100u l=2u ng=50 as=20.8p ad=19.6p ps=132.8u pd=123.6u ; 1:25, 0.5 mA

* two-pole low-pass ahead of the split
* A single RC pole cannot take the third harmonic down 10 dB against the fundamental, so there are two.
xr_lp1_p lo_in_p lp1_p vss rppd w=4u l=1.44u ; 111 ohm, pole with the 0.55 pF a side below
xr_lp1_n lo_in_n lp1_n vss rppd w=4u l=1.44u
xc_lp1 lp1_p lp1_n cap_cmim w=13.51u l=13.51u ; 0.28 pF across, 0.55 pF a side
xr_lp2_p lp1_p split_p vss rppd w=4u l=1.23u ; 97 ohm, second pole
xr_lp2_n lp1_n split_n vss rppd w=4u l=1.23u
xc_lp2 split_p split_n cap_cmim w=8.18u l=8.18u ; 0.10 pF across, 0.2 pF a side

* RC-CR split, 509 ohm and 129 fF, wRC = 1 at 2.42 GHz
* Both shunt elements return to lo_bias, which also biases the first CML stages through them.
xr_i_p split_p i_p vss rppd w=4u l=7.575u ; 509 ohm, 4 um wide for matching
xr_i_n split_n i_n vss rppd w=4u l=7.575u
xc_i_p i_p lo_bias cap_cmim w=9.23u l=9.23u ; 129 fF
xc_i_n i_n lo_bias cap_cmim w=9.23u l=9.23u
* The Q series capacitors are turned, top plate (PLUS) on the Q output, so that their Metal5 bottom plates,
* about 1 fF to the substrate each, sit on the split nodes and not on q_p and q_n: i and q then carry the same
* plate, a top plate each.
xc_q_p q_p split_p cap_cmim w=9.23u l=9.23u ; as xc_i_p
xc_q_n q_n split_n cap_cmim w=9.23u l=9.23u
xr_q_p q_p lo_bias vss rppd w=4u l=7.575u ; as xr_i_p
xr_q_n q_n lo_bias vss rppd w=4u l=7.575u

* equal low-pass at each CML input
* The split passes three times more third harmonic in Q than in I, and equal loads on its outputs keep
* the 90 degrees. This RC takes the harmonic down 6 dB for 2.2 dB of fundamental. Keep it at low impedance:
* each femtofarad of unequal first-stage input capacitance behind it moves the phase 0.36 degree at fast.
xr_ib_p i_p ib_p vss rppd w=4u l=11.245u ; 747 ohm, with 55 fF and the stage's 11 fF a pole near 3.1 GHz
xr_ib_n i_n ib_n vss rppd w=4u l=11.245u
xr_qb_p q_p qb_p vss rppd w=4u l=11.245u
xr_qb_n q_n qb_n vss rppd w=4u l=11.245u
xc_ib_p ib_p lo_bias cap_cmim w=6.02u l=6.02u ; 55 fF
xc_ib_n ib_n lo_bias cap_cmim w=6.02u l=6.02u
xc_qb_p qb_p lo_bias cap_cmim w=6.02u l=6.02u
xc_qb_n qb_n lo_bias cap_cmim w=6.02u l=6.02u

* mirror references
xm_cml_ref cml_bias cml_bias vss vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; 25 uA reference
xm_ef_ref ef_bias ef_bias vss vss sg13_hv_nmos w=5u l=1u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u ; 50 uA reference

* I channel, first CML stage
* The filtered LO is under 0.1 V differential here, too little to limit at slow, so this stage amplifies it first.
xra_i_p vdda amp_i_p vss rppd w=2u l=2.815u ; 400 ohm, less delay spread behind the limiter's input
xra_i_n vdda amp_i_n vss rppd w=2u l=2.815u
xqa_i_p amp_i_n ib_p amp_i_tail vss npn13G2 Nx=1 ; 0.225 mA a side
xqa_i_n amp_i_p ib_n amp_i_tail vss npn13G2 Nx=1
xma_i_tail amp_i_tail cml_bias vss vss sg13_hv_nmos w=72u l=1u ng=36 as=14.88p ad=13.68p ps=94.88u pd=85.68u ; 1:18, 0.45 mA

* I channel, limiting stage
xrc_i_p vdda cml_i_p vss rppd w=2u l=3.74u ; 520 ohm, 0.26 V swing at 0.5 mA
xrc_i_n vdda cml_i_n vss rppd w=2u l=3.74u
xqc_i_p cml_i_n amp_i_p cml_i_tail vss npn13G2 Nx=1 ; 0.25 mA a side
xqc_i_n cml_i_p amp_i_n cml_i_tail vss npn13G2 Nx=1
xmc_i_tail cml_i_tail cml_bias vss vss sg13_hv_nmos w=80u l=1u ng=40 as=16.4p ad=15.2p ps=104.4u pd=95.2u ; 1:20, 0.5 mA

* Q channel, first CML stage
* The high-pass branch leads by 90 degrees, so its inputs are crossed here and Q lags I.
xra_q_p vdda amp_q_p vss rppd w=2u l=2.815u ; as xra_i_p
xra_q_n vdda amp_q_n vss rppd w=2u l=2.815u
xqa_q_p amp_q_n qb_n amp_q_tail vss npn13G2 Nx=1 ; as xqa_i_p
xqa_q_n amp_q_p qb_p amp_q_tail vss npn13G2 Nx=1
xma_q_tail amp_q_tail cml_bias vss vss sg13_hv_nmos w=72u l=1u ng=36 as=14.88p ad=13.68p ps=94.88u pd=85.68u ; as xma_i_tail

* Q channel, limiting stage
xrc_q_p vdda cml_q_p vss rppd w=2u l=3.74u ; as xrc_i_p
xrc_q_n vdda cml_q_n vss rppd w=2u l=3.74u
xqc_q_p cml_q_n amp_q_p cml_q_tail vss npn13G2 Nx=1 ; as xqc_i_p
xqc_q_n cml_q_p amp_q_n cml_q_tail vss npn13G2 Nx=1
xmc_q_tail cml_q_tail cml_bias vss vss sg13_hv_nmos w=80u l=1u ng=40 as=16.4p ad=15.2p ps=104.4u pd=95.2u ; as xmc_i_tail

* emitter followers
xq_ef_i_p vdda cml_i_p lobi_p vss npn13G2 Nx=2 ; 0.4 mA, from the quad's switching at slow
xq_ef_i_n vdda cml_i_n lobi_n vss npn13G2 Nx=2
xq_ef_q_p vdda cml_q_p lobq_p vss npn13G2 Nx=2
xq_ef_q_n vdda cml_q_n lobq_n vss npn13G2 Nx=2
xm_ef_i_p lobi_p ef_bias vss vss sg13_hv_nmos w=40u l=1u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u ; 1:8, 0.4 mA
xm_ef_i_n lobi_n ef_bias vss vss sg13_hv_nmos w=40u l=1u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
xm_ef_q_p lobq_p ef_bias vss vss sg13_hv_nmos w=40u l=1u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
xm_ef_q_n lobq_n ef_bias vss vss sg13_hv_nmos w=40u l=1u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u

* quad base pull-ups and keep-alive sinks
* As in lo_buffer, the pull-ups hold the quad bases near vdda while the followers are off,
* and the sinks drop them about 0.5 V while the bias core runs with the LO buffer off.
xr_up_i_p vdda lobi_p vss rppd w=1u l=77u ; 20 kohm, 0.15 V lag on a 40 ns ramp
xr_up_i_n vdda lobi_n vss rppd w=1u l=77u
xr_up_q_p vdda lobq_p vss rppd w=1u l=77u
xr_up_q_n vdda lobq_n vss rppd w=1u l=77u
xm_keep_i_p lobi_p leg_bias vss vss sg13_hv_nmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; 1:1.25, 25 uA
xm_keep_i_n lobi_n leg_bias vss vss sg13_hv_nmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xm_keep_q_p lobq_p leg_bias vss vss sg13_hv_nmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xm_keep_q_n lobq_n leg_bias vss vss sg13_hv_nmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
.ends lo_buffer_iq
