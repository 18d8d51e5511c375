* Mixer macro top level: wiring, logic interface cells and wire loads
.subckt mixer vdda vddl vss rf_p rf_n lo_p lo_n if_p if_n clk en rst_n ready
+ trim0 trim1 trim2 trim3 trim4 trim5

* signal path
xrf rf_p rf_n rfb_p rfb_n bias_rfb en_bias vdda vss rf_input
xlo lo_p lo_n lob_p lob_n bias_cml bias_ef bias_lob vdda vss lo_buffer
xcore rfb_p rfb_n lob_p lob_n if_p if_n bias_tail vdda vss gilbert_core
xclamp if_p if_n vss if_clamp

* bias
xbias en_bias en_bias_b en_tail en_tail_b en_lo en_lo_b bias_tail bias_cml bias_ef bias_rfb
+ bias_lob bias_dac bias_bleed bias_cmp mirror_gate mirror_cascode vdda vss ptat_bias

* calibration
xdac trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
+ en_bleed bias_dac bias_bleed if_p if_n vdda vss offset_dac
xcomp if_p if_n strobe decision bias_cmp vdda vddl vss comparator

* clock gate, ahead of every clocked cell
xgate_or gate_open en active vddl vss sg13g2_or2_1
xgate_and clk_gated clk gate_open vddl vss sg13g2_and2_1

* sequencer
.include sequencer_cosim.inc
xbuf_decision decision_a decision vddl vss sg13g2_buf_1
xbuf_strobe strobe seq_strobe vddl vss sg13g2_buf_1
xbuf_active active seq_active vddl vss sg13g2_buf_1
xbuf_ready ready seq_ready vddl vss sg13g2_buf_1
xbuf_bias en_bias_l seq_en_bias vddl vss sg13g2_buf_1
xbuf_bleed en_bleed_l seq_en_bleed vddl vss sg13g2_buf_1
xbuf_tail en_tail_l seq_en_tail vddl vss sg13g2_buf_1
xbuf_lo en_lo_l seq_en_lo vddl vss sg13g2_buf_1
xbuf_trim0 trim0 seq_trim0 vddl vss sg13g2_buf_1
xbuf_trim1 trim1 seq_trim1 vddl vss sg13g2_buf_1
xbuf_trim2 trim2 seq_trim2 vddl vss sg13g2_buf_1
xbuf_trim3 trim3 seq_trim3 vddl vss sg13g2_buf_1
xbuf_trim4 trim4 seq_trim4 vddl vss sg13g2_buf_1
xbuf_trim5 trim5 seq_trim5 vddl vss sg13g2_buf_1

* level shifters to vdda
xup_bias en_bias_l en_bias en_bias_b vdda vddl vss level_up
xup_bleed en_bleed_l en_bleed en_bleed_b vdda vddl vss level_up
xup_tail en_tail_l en_tail en_tail_b vdda vddl vss level_up
xup_lo en_lo_l en_lo en_lo_b vdda vddl vss level_up
xup_trim0 trim0 trim_a0 trim_b0 vdda vddl vss level_up
xup_trim1 trim1 trim_a1 trim_b1 vdda vddl vss level_up
xup_trim2 trim2 trim_a2 trim_b2 vdda vddl vss level_up
xup_trim3 trim3 trim_a3 trim_b3 vdda vddl vss level_up
xup_trim4 trim4 trim_a4 trim_b4 vdda vddl vss level_up
xup_trim5 trim5 trim_a5 trim_b5 vdda vddl vss level_up

* estimated wire loads
cw_rfb_p rfb_p vss 15f
cw_rfb_n rfb_n vss 15f
cw_lob_p lob_p vss 20f
cw_lob_n lob_n vss 20f
cw_if_p if_p vss 40f
cw_if_n if_n vss 40f
cw_if_pn if_p if_n 5f
cw_tail bias_tail vss 20f
cw_strobe strobe vss 10f
cw_decision decision vss 10f
cw_clk clk_gated vss 10f
cw_en_bias en_bias vss 30f
cw_en_tail en_tail vss 30f
cw_en_lo en_lo vss 30f
cw_en_bleed en_bleed vss 30f
.ends mixer
