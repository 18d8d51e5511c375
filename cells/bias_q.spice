* Q channel bias outputs, mirrored from the PTAT core of ptat_bias
.subckt bias_q en_bias_b en_tail en_tail_b out_tail out_dac out_bleed out_cmp pgate pcasc vdda vss

* The mirrors take ptat_bias's own gate and cascode nodes, which it pulls to vdda in power-down,
* so every output here is off with the core. The clamps then hold each pin at vss as in ptat_bias.

* decoupling of the mirror wires' far end
* The gates cross the macro beside LO and IF lines, so this end is held to vdda, the mirrors' source,
* with the bottom plates on vdda. More capacitance slows the bias core's wake: 1 pF took 119 ns at slow.
xc_gate pgate vdda cap_cmim w=18.2u l=18.2u ; 0.5 pF, Q tail within 1 % 87 ns after a wake at slow
xc_casc pcasc vdda cap_cmim w=18.2u l=18.2u ; as xc_gate

* switched tail
xm_tail mid_tail pgate vdda vdda sg13_hv_pmos w=40u l=1u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; 20 fingers, 100 uA as ptat_bias's tail
xm_tail_casc out_tail gate_tail mid_tail vdda sg13_hv_pmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; 20 fingers
xm_tail_on_n gate_tail en_tail pcasc vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_tail_on_p gate_tail en_tail_b pcasc vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_tail_off gate_tail en_tail vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node only
xm_tail_clamp out_tail en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only
xm_tail_clamp_tail out_tail en_tail_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only

* offset DAC
xm_dac mid_dac pgate vdda vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 fingers, 20 uA
xm_dac_casc out_dac pcasc mid_dac vdda sg13_hv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 fingers
xm_dac_clamp out_dac en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only

* wake bleed
xm_bleed mid_bleed pgate vdda vdda sg13_hv_pmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; 10 fingers, 50 uA
xm_bleed_casc out_bleed pcasc mid_bleed vdda sg13_hv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; 10 fingers
xm_bleed_clamp out_bleed en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only

* comparator
xm_cmp mid_cmp pgate vdda vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 fingers, 20 uA
xm_cmp_casc out_cmp pcasc mid_cmp vdda sg13_hv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 fingers
xm_cmp_clamp out_cmp en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode node only
.ends bias_q
