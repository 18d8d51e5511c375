core: Gilbert core with its RF input, LO buffer and bias, -30 dBm at 2.44 GHz, LO 0 dBm at 2.42 GHz
.include cells/ptat_bias.spice
.include cells/rf_input.spice
.include cells/lo_buffer.spice

* supply, the run starts from the operating point
vdda vdda 0 {vdd}

* static enables through 2 kohm
ven en_s 0 {vdd}
ven_b en_b_s 0 0
ren_bias en_s en_bias 2k
ren_tail en_s en_tail 2k
ren_lo en_s en_lo 2k
ren_bias_b en_b_s en_bias_b 2k
ren_tail_b en_b_s en_tail_b 2k
ren_lo_b en_b_s en_lo_b 2k

* drive blocks
xbias en_bias en_bias_b en_tail en_tail_b en_lo en_lo_b bias_tail bias_cml bias_ef bias_rfb
+ bias_lob bias_dac bias_bleed bias_cmp mirror_gate mirror_cascode vdda 0 ptat_bias
xrf rf_p rf_n rfb_p rfb_n bias_rfb en_bias vdda 0 rf_input
xlo lo_p lo_n lob_p lob_n bias_cml bias_ef bias_lob vdda 0 lo_buffer
xcore rfb_p rfb_n lob_p lob_n if_p if_n bias_tail vdda 0 gilbert_core

* the other bias outputs into their consumers' reference devices
xm_dac bias_dac bias_dac 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_bleed bias_bleed bias_bleed 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_cmp bias_cmp bias_cmp 0 0 sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* wires between the blocks, as in the macro
cw_rfb_p rfb_p 0 15f
cw_rfb_n rfb_n 0 15f
cw_lob_p lob_p 0 20f
cw_lob_n lob_n 0 20f
cw_tail bias_tail 0 20f

* RF, -30 dBm available from 100 ohm differential
vrf_p rf_s_p 0 sin(0 14.14m 2.44g)
vrf_n rf_s_n 0 sin(0 -14.14m 2.44g)
rrf_p rf_s_p rf_p 50
rrf_n rf_s_n rf_n 50

* LO, 0 dBm available from 100 ohm differential
vlo_p lo_s_p 0 sin(0 0.447 2.42g)
vlo_n lo_s_n 0 sin(0 -0.447 2.42g)
rlo_p lo_s_p lo_p 50
rlo_n lo_s_n lo_n 50

* IF load
cl_p if_p 0 1p
cl_n if_n 0 1p
rl_d if_p if_n 10k
cw_if_p if_p 0 40f
cw_if_n if_n 0 40f
cw_if_pn if_p if_n 5f

* reltol at 1e-4: with the default the bias core stalled on a too-small step at the fast corner
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(if_p) v(if_n) v(rf_p) v(rf_n)
tran 5p 150n 0 20p
wrdata core.dat v(if_p)-v(if_n) v(rf_p)-v(rf_n)
.endc
.end
