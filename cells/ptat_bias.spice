* PTAT bias core with start-up, power-down and switched current outputs
.subckt ptat_bias en_bias en_bias_b en_tail en_tail_b en_lo en_lo_b out_tail out_cml out_ef out_rfb out_lob out_dac out_bleed out_cmp
+ pgate pcasc vdda vss

* PMOS mirror, 5 uA per 2 um finger
xm_p_left mid_left pgate vdda vdda sg13_hv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 8 fingers, 40 uA
xm_pc_left loop_break pcasc mid_left vdda sg13_hv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; cascode, 8 fingers of 2 um
xm_p_right mid_right pgate vdda vdda sg13_hv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; matched to xm_p_left
xm_pc_right pgate pcasc mid_right vdda sg13_hv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; matched to xm_pc_left

* The testbench breaks the loop across this link. 165 ohm in series with a cascode drain changes nothing else.
xr_link loop_break ncasc vss rppd w=2u l=1u ; 165 ohm, 7 mV at 40 uA

* cascode bias
xm_bias pcasc pcasc vdda vdda sg13_hv_pmos w=6u l=2.5u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u ; 1.7 V at 40 uA leaves the mirror at least 0.5 V
xm_n_left ncasc ncasc base vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 0.9 V at 40 uA keeps ncasc below 1.95 V
xm_n_right pgate ncasc q2c vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matched, holds Q2 Vce near one Vbe
xm_n_bias pcasc ncasc q3c vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matched, holds Q3 Vce near one Vbe

* delta-Vbe core
* Q2 is eight unit devices rather than Nx=8, so that they can surround xq1 in a 3 x 3 common centroid.
xq1 base base vss vss npn13G2 Nx=1 ; unit device, 40 uA
xq2a q2c base emitter vss npn13G2 Nx=1 ; unit, as xq1
xq2b q2c base emitter vss npn13G2 Nx=1 ; unit, as xq1
xq2c q2c base emitter vss npn13G2 Nx=1 ; unit, as xq1
xq2d q2c base emitter vss npn13G2 Nx=1 ; unit, as xq1
xq2e q2c base emitter vss npn13G2 Nx=1 ; unit, as xq1
xq2f q2c base emitter vss npn13G2 Nx=1 ; unit, as xq1
xq2g q2c base emitter vss npn13G2 Nx=1 ; unit, as xq1
xq2h q2c base emitter vss npn13G2 Nx=1 ; unit, as xq1
xq3 q3c base vss vss npn13G2 Nx=1 ; copies xq1 into the cascode bias

* rsil rises by 3100 ppm/K and cancels most of the PTAT slope of delta-Vbe, so every output stays within 3 % from -40 to 85 C.
xr_ptat0 emitter ptat_mid0 vss rsil w=1u l=49.6u ; four 350 ohm segments, 1.40 kohm sets 40 uA at 27 C
xr_ptat1 ptat_mid0 ptat_mid1 vss rsil w=1u l=49.6u ; segment, as xr_ptat0
xr_ptat2 ptat_mid1 ptat_mid2 vss rsil w=1u l=49.6u ; segment, as xr_ptat0
xr_ptat3 ptat_mid2 vss vss rsil w=1u l=49.6u ; segment, as xr_ptat0

* start-up
* The leak pair pulls start_b low until the core's copy in xm_sense lifts it, so xm_start feeds ncasc only while the core is off.
xm_start ncasc start_b vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 37 to 48 uA when on
xm_sense start_b pgate vdda vdda sg13_hv_pmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u ; 15 uA, three times the leak
xm_leak_top start_b en_bias leak_mid vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two in series sink 5 uA
xm_leak_bottom leak_mid en_bias vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xm_leak_top

* power-down
xm_off_pgate pgate en_bias vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_off_pcasc pcasc en_bias vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_off_start start_b en_bias vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_off_ncasc ncasc en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_off_base base en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; base node only

* outputs
* A disabled output has its cascode gate at vdda and its pin clamped to vss. The clamp keeps the consumer's wide mirror from leaking.
xm_tail mid_tail pgate vdda vdda sg13_hv_pmos w=40u l=1u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; 20 fingers, 100 uA
xm_tail_casc out_tail gate_tail mid_tail vdda sg13_hv_pmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; 20 fingers
xm_tail_on_n gate_tail en_tail pcasc vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_tail_on_p gate_tail en_tail_b pcasc vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_tail_off gate_tail en_tail vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_tail_clamp out_tail en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only
xm_tail_clamp_tail out_tail en_tail_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only

xm_cml mid_cml pgate vdda vdda sg13_hv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u ; 5 fingers, 25 uA
xm_cml_casc out_cml gate_cml mid_cml vdda sg13_hv_pmos w=10u l=0.5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u ; 5 fingers
xm_cml_on_n gate_cml en_lo pcasc vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_cml_on_p gate_cml en_lo_b pcasc vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_cml_off gate_cml en_lo vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_cml_clamp out_cml en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only
xm_cml_clamp_lo out_cml en_lo_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only

xm_ef mid_ef pgate vdda vdda sg13_hv_pmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; 10 fingers, 50 uA
xm_ef_casc out_ef gate_ef mid_ef vdda sg13_hv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; 10 fingers
xm_ef_on_n gate_ef en_lo pcasc vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_ef_on_p gate_ef en_lo_b pcasc vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_ef_off gate_ef en_lo vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_ef_clamp out_ef en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only
xm_ef_clamp_lo out_ef en_lo_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only

xm_rfb mid_rfb pgate vdda vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 fingers, 20 uA
xm_rfb_casc out_rfb pcasc mid_rfb vdda sg13_hv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 fingers
xm_rfb_clamp out_rfb en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only

xm_lob mid_lob pgate vdda vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 fingers, 20 uA
xm_lob_casc out_lob pcasc mid_lob vdda sg13_hv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 fingers
xm_lob_clamp out_lob en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only

xm_dac mid_dac pgate vdda vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 fingers, 20 uA
xm_dac_casc out_dac pcasc mid_dac vdda sg13_hv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 fingers
xm_dac_clamp out_dac en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only

xm_bleed mid_bleed pgate vdda vdda sg13_hv_pmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; 10 fingers, 50 uA
xm_bleed_casc out_bleed pcasc mid_bleed vdda sg13_hv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; 10 fingers
xm_bleed_clamp out_bleed en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only

xm_cmp mid_cmp pgate vdda vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 fingers, 20 uA
xm_cmp_casc out_cmp pcasc mid_cmp vdda sg13_hv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 fingers
xm_cmp_clamp out_cmp en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only
.ends ptat_bias
