* Two tones into the core, bias, DAC and comparator of the macro, trim at mid-scale
* The deck sets the tone's peak (param tone_peak) and its own step limit.
.include benches/trim_fixture.inc

* trim 32, strobe held low
vt5 t5_s 0 {vddl}
vt4 t4_s 0 0
vt3 t3_s 0 0
vt2 t2_s 0 0
vt1 t1_s 0 0
vt0 t0_s 0 0
rt5 t5_s t5 50
rt4 t4_s t4 50
rt3 t3_s t3 50
rt2 t2_s t2 50
rt1 t1_s t1 50
rt0 t0_s t0 50
vstrobe strobe_s 0 0
rstrobe strobe_s strobe_l 50
xbuf_strobe strobe strobe_l vddl 0 sg13g2_buf_1

* comparator and the buffer its decision drives
xcomp if_p if_n strobe decision bias_cmp vdda vddl 0 comparator
xbuf_decision decision_a decision vddl 0 sg13g2_buf_1

* wire loads of the macro between blocks
cw_rfb_p rfb_p 0 15f
cw_rfb_n rfb_n 0 15f
cw_lob_p lob_p 0 20f
cw_lob_n lob_n 0 20f
cw_if_p if_p 0 40f
cw_if_n if_n 0 40f
cw_if_pn if_p if_n 5f
cw_tail bias_tail 0 20f
cw_strobe strobe 0 10f
cw_decision decision 0 10f

* LO, 0 dBm available from 100 ohm differential
vlo_p lo_s_p 0 sin(0 0.447 2.42g)
vlo_n lo_s_n 0 sin(0 -0.447 2.42g)
rlo_p lo_s_p lo_p 50
rlo_n lo_s_n lo_n 50

* two tones at 2.440 and 2.441 GHz from 250 ns
vrf1_p rf_t_p 0 sin(0 {tone_peak} 2.44g 250n)
vrf2_p rf_s_p rf_t_p sin(0 {tone_peak} 2.441g 250n)
vrf1_n rf_t_n 0 sin(0 {-tone_peak} 2.44g 250n)
vrf2_n rf_s_n rf_t_n sin(0 {-tone_peak} 2.441g 250n)
rrf_p rf_s_p rf_p 50
rrf_n rf_s_n rf_n 50

* IF record, 1 us from 300 ns, coherent for both tones and their third-order products
.options method=gear reltol=1e-4
.save v(if_p) v(if_n)
