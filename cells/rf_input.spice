* RF input: coupling, 100 ohm differential termination, base bias leg
.subckt rf_input rf_p rf_n rfb_p rfb_n bias_in en_bias vdda vss

* coupling
xc_p rf_p rfb_p cap_cmim w=50u l=50u ; 3.7 pF, 17 ohm at 2.44 GHz
xc_n rf_n rfb_n cap_cmim w=50u l=50u

* termination to the bias node
xrt_p rfb_p rf_bias vss rppd w=4u l=0.75u ; 50 ohm with heads
xrt_n rfb_n rf_bias vss rppd w=4u l=0.75u

* bias leg: vdda - 0.6 V - Vbe
* The leg transistor is a follower, so the bias node and its 8 pF of coupling follow a supply
* ramp about one Vbe down while the 6 kohm charges only a base. The diode in its collector
* holds its Vce near 0.6 V once biased.
xr_leg vdda leg_top vss rppd w=1u l=23u ; 6 kohm, 0.6 V at 100 uA
xm_drop leg_top bias_in vss vss sg13_hv_nmos w=20u l=2u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; 1:5, 100 uA
xq_leg_diode vdda vdda leg_collector vss npn13G2 Nx=1 ; as xq_leg, so the two Vbe cancel
xq_leg leg_collector leg_top rf_bias vss npn13G2 Nx=1 ; tracks the RF pair's Vbe, 0.7 mA on a 40 ns ramp
xc_bias rf_bias vss cap_cmim w=25u l=25u ; common-mode decoupling
xm_ref bias_in bias_in vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 20 uA reference
xm_leg rf_bias bias_in vss vss sg13_hv_nmos w=20u l=2u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; 1:5, 100 uA

* power-down
* The bias node and its 8 pF of coupling are pulled to vdda when off. Charged only through the leg diode, they draw a current that falls as 1/t and still reads 2 uA after 300 ns.
xm_off rf_bias en_bias vdda vdda sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; charges 8 pF in about 10 ns
.ends rf_input
