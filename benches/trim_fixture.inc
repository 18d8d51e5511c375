* Core, bias and DAC; trim inputs t0..t5 on vddl, RF and LO ports left to the deck
* supplies rise first, enables follow
vdda vdda 0 pwl(0 0 40n {vdd})
vddl vddl 0 pwl(0 0 40n {vddl})

* enables high, bleed low
ven en_s 0 pwl(0 0 50n 0 50.1n {vddl})
ren en_s en 50
vbleed bleed_s 0 0
rbleed bleed_s bleed_l 50
xbuf_en en_l en vddl 0 sg13g2_buf_1
xbuf_bleed bleed_k bleed_l vddl 0 sg13g2_buf_1
xup_bias en_l en_bias en_bias_b vdda vddl 0 level_up
xup_tail en_l en_tail en_tail_b vdda vddl 0 level_up
xup_lo en_l en_lo en_lo_b vdda vddl 0 level_up
xup_bleed bleed_k en_bleed en_bleed_b vdda vddl 0 level_up

xbuf5 k5 t5 vddl 0 sg13g2_buf_1
xbuf4 k4 t4 vddl 0 sg13g2_buf_1
xbuf3 k3 t3 vddl 0 sg13g2_buf_1
xbuf2 k2 t2 vddl 0 sg13g2_buf_1
xbuf1 k1 t1 vddl 0 sg13g2_buf_1
xbuf0 k0 t0 vddl 0 sg13g2_buf_1
xup5 k5 trim5 trim5_b vdda vddl 0 level_up
xup4 k4 trim4 trim4_b vdda vddl 0 level_up
xup3 k3 trim3 trim3_b vdda vddl 0 level_up
xup2 k2 trim2 trim2_b vdda vddl 0 level_up
xup1 k1 trim1 trim1_b vdda vddl 0 level_up
xup0 k0 trim0 trim0_b vdda vddl 0 level_up

* core
xbias en_bias en_bias_b en_tail en_tail_b en_lo en_lo_b bias_tail bias_cml bias_ef bias_rfb
+ bias_lob bias_dac bias_bleed bias_cmp mirror_gate mirror_cascode vdda 0 ptat_bias
xrf rf_p rf_n rfb_p rfb_n bias_rfb en_bias vdda 0 rf_input
xlo lo_p lo_n lob_p lob_n bias_cml bias_ef bias_lob vdda 0 lo_buffer
xcore rfb_p rfb_n lob_p lob_n if_p if_n bias_tail vdda 0 gilbert_core
xclamp if_p if_n 0 if_clamp
xdac trim0 trim1 trim2 trim3 trim4 trim5 trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b
+ en_bleed bias_dac bias_bleed if_p if_n vdda 0 offset_dac

* IF load
cl_p if_p 0 1p
cl_n if_n 0 1p
rl_d if_p if_n 10k

