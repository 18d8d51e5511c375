* Offset comparator: RC filter, hv folded preamp, StrongARM latch with SR hold
.subckt comparator in_p in_n strobe decision bias_in vdda vddl vss

* input filter
xr_filt1_p in_p mid_p vss rppd w=0.5u l=14.6u ; about 7.6 kohm, with 96 fF a pole near 220 MHz
xr_filt1_n in_n mid_n vss rppd w=0.5u l=14.6u ; matched to xr_filt1_p
xc_filt1_p mid_p vss cap_cmim w=8u l=8u ; 8 um square, the LO residue is 50 dB down after two poles
xc_filt1_n mid_n vss cap_cmim w=8u l=8u ; matched to xc_filt1_p
xr_filt2_p mid_p filt_p vss rppd w=0.5u l=14.6u ; second pole, same values
xr_filt2_n mid_n filt_n vss rppd w=0.5u l=14.6u ; matched to xr_filt2_p

* tail mirror
xm_bias bias_in bias_in vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u ; long channel for a 20 uA reference
xm_tail tail bias_in vss vss sg13_hv_nmos w=50u l=2u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u ; 5 times the reference, 100 uA

* input pair
xm_in_p drain_p filt_p tail vss sg13_hv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u ; large area, its mismatch adds to the trimmed offset
xm_in_n drain_n filt_n tail vss sg13_hv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u ; matched to xm_in_p

* folding mirrors and loads
xm_diode_p drain_p drain_p vdda vdda sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; long channel for matching, 50 uA
xm_diode_n drain_n drain_n vdda vdda sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; matched to xm_diode_p
xm_copy_p pre_p drain_p vdda vdda sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; 1:1 copy into the ground-referred load
xm_copy_n pre_n drain_n vdda vdda sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; matched to xm_copy_p
xr_load_p pre_p vss vss rppd w=1u l=25u ; about 6.5 kohm, puts 0.33 V under the PMOS latch inputs
xr_load_n pre_n vss vss rppd w=1u l=25u ; matched to xr_load_p

* strobe inverter
xm_strobe_n strobe_b strobe vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, drives only the latch tail and resets
xm_strobe_p strobe_b strobe vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for equal edges

* StrongARM latch
xm_latch_tail head strobe_b vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two fingers, fast enough for a 3-cycle bit
xm_latch_in_p node_down pre_p head vddl sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; long and wide, latch offset stays under 1 mV
xm_latch_in_n node_up pre_n head vddl sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; matched to xm_latch_in_p
xm_cross_p_down down up node_down vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum length for regeneration speed
xm_cross_p_up up down node_up vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to xm_cross_p_down
xm_cross_n_down down up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum length for regeneration speed
xm_cross_n_up up down vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xm_cross_n_down
xm_reset_down down strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, only clears the node between strobes
xm_reset_up up strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to xm_reset_down
xm_reset_node_down node_down strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, only clears the node between strobes
xm_reset_node_up node_up strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to xm_reset_node_down

* output inverters
xm_inv_up_n up_b up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, light load on the latch output
xm_inv_up_p up_b up vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
xm_inv_down_n down_b down vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to xm_inv_up_n
xm_inv_down_p down_b down vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xm_inv_up_p

* SR hold latch
xm_set_n1 set_mid up_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, holds the decision between strobes
xm_set_n2 decision decision_b set_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, weak feedback that the set path overrides
xm_set_p1 decision up_b vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, pulls the decision up on set
xm_set_p2 decision decision_b vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, keeper
xm_clr_n1 clr_mid down_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to xm_set_n1
xm_clr_n2 decision_b decision clr_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to xm_set_n2
xm_clr_p1 decision_b down_b vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to xm_set_p1
xm_clr_p2 decision_b decision vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to xm_set_p2
.ends comparator
