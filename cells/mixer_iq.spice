* Quadrature pair top level: two Gilbert cores on one LO buffer, one RF input and one sequencer
.subckt mixer_iq vdda vddl vss rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n clk en rst_n ready
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5

* signal path
xrf rf_p rf_n rfb_p rfb_n bias_rfb en_bias vdda vss rf_input
xlo lo_p lo_n lob_i_p lob_i_n lob_q_p lob_q_n bias_cml bias_ef bias_lob vdda vss lo_buffer_iq
xcore_i rfb_p rfb_n lob_i_p lob_i_n ifi_p ifi_n bias_tail_i vdda vss gilbert_core
xcore_q rfb_p rfb_n lob_q_p lob_q_n ifq_p ifq_n bias_tail_q vdda vss gilbert_core
xclamp_i ifi_p ifi_n vss if_clamp
xclamp_q ifq_p ifq_n vss if_clamp

* bias, the Q channel's outputs mirrored from the same core
xbias en_bias en_bias_b en_tail en_tail_b en_lo en_lo_b bias_tail_i bias_cml bias_ef bias_rfb
+ bias_lob bias_dac_i bias_bleed_i bias_cmp_i mirror_gate mirror_cascode vdda vss ptat_bias
xbias_q en_bias_b en_tail en_tail_b bias_tail_q bias_dac_q bias_bleed_q bias_cmp_q
+ mirror_gate mirror_cascode vdda vss bias_q

* calibration, I
xdac_i trim_i_a0 trim_i_a1 trim_i_a2 trim_i_a3 trim_i_a4 trim_i_a5
+ trim_i_b0 trim_i_b1 trim_i_b2 trim_i_b3 trim_i_b4 trim_i_b5
+ en_bleed bias_dac_i bias_bleed_i ifi_p ifi_n vdda vss offset_dac
xcomp_i ifi_p ifi_n strobe decision_i bias_cmp_i vdda vddl vss comparator

* calibration, Q
xdac_q trim_q_a0 trim_q_a1 trim_q_a2 trim_q_a3 trim_q_a4 trim_q_a5
+ trim_q_b0 trim_q_b1 trim_q_b2 trim_q_b3 trim_q_b4 trim_q_b5
+ en_bleed bias_dac_q bias_bleed_q ifq_p ifq_n vdda vss offset_dac
xcomp_q ifq_p ifq_n strobe decision_q bias_cmp_q vdda vddl vss comparator

* clock gate, ahead of every clocked cell
xgate_or gate_open en active vddl vss sg13g2_or2_1
xgate_and clk_gated clk gate_open vddl vss sg13g2_and2_1

* sequencer, both channels searched at once on one strobe
.include sequencer_iq_cosim.inc
xbuf_decision_i decision_i_a decision_i vddl vss sg13g2_buf_1
xbuf_decision_q decision_q_a decision_q vddl vss sg13g2_buf_1
xbuf_strobe strobe seq_strobe vddl vss sg13g2_buf_1
xbuf_active active seq_active vddl vss sg13g2_buf_1
xbuf_ready ready seq_ready vddl vss sg13g2_buf_1
xbuf_bias en_bias_l seq_en_bias vddl vss sg13g2_buf_1
xbuf_bleed en_bleed_l seq_en_bleed vddl vss sg13g2_buf_1
xbuf_tail en_tail_l seq_en_tail vddl vss sg13g2_buf_1
xbuf_lo en_lo_l seq_en_lo vddl vss sg13g2_buf_1
xbuf_trim_i0 trim_i0 seq_trim_i0 vddl vss sg13g2_buf_1
xbuf_trim_i1 trim_i1 seq_trim_i1 vddl vss sg13g2_buf_1
xbuf_trim_i2 trim_i2 seq_trim_i2 vddl vss sg13g2_buf_1
xbuf_trim_i3 trim_i3 seq_trim_i3 vddl vss sg13g2_buf_1
xbuf_trim_i4 trim_i4 seq_trim_i4 vddl vss sg13g2_buf_1
xbuf_trim_i5 trim_i5 seq_trim_i5 vddl vss sg13g2_buf_1
xbuf_trim_q0 trim_q0 seq_trim_q0 vddl vss sg13g2_buf_1
xbuf_trim_q1 trim_q1 seq_trim_q1 vddl vss sg13g2_buf_1
xbuf_trim_q2 trim_q2 seq_trim_q2 vddl vss sg13g2_buf_1
xbuf_trim_q3 trim_q3 seq_trim_q3 vddl vss sg13g2_buf_1
xbuf_trim_q4 trim_q4 seq_trim_q4 vddl vss sg13g2_buf_1
xbuf_trim_q5 trim_q5 seq_trim_q5 vddl vss sg13g2_buf_1

* level shifters to vdda
xup_bias en_bias_l en_bias en_bias_b vdda vddl vss level_up
xup_bleed en_bleed_l en_bleed en_bleed_b vdda vddl vss level_up
xup_tail en_tail_l en_tail en_tail_b vdda vddl vss level_up
xup_lo en_lo_l en_lo en_lo_b vdda vddl vss level_up
xup_trim_i0 trim_i0 trim_i_a0 trim_i_b0 vdda vddl vss level_up
xup_trim_i1 trim_i1 trim_i_a1 trim_i_b1 vdda vddl vss level_up
xup_trim_i2 trim_i2 trim_i_a2 trim_i_b2 vdda vddl vss level_up
xup_trim_i3 trim_i3 trim_i_a3 trim_i_b3 vdda vddl vss level_up
xup_trim_i4 trim_i4 trim_i_a4 trim_i_b4 vdda vddl vss level_up
xup_trim_i5 trim_i5 trim_i_a5 trim_i_b5 vdda vddl vss level_up
xup_trim_q0 trim_q0 trim_q_a0 trim_q_b0 vdda vddl vss level_up
xup_trim_q1 trim_q1 trim_q_a1 trim_q_b1 vdda vddl vss level_up
xup_trim_q2 trim_q2 trim_q_a2 trim_q_b2 vdda vddl vss level_up
xup_trim_q3 trim_q3 trim_q_a3 trim_q_b3 vdda vddl vss level_up
xup_trim_q4 trim_q4 trim_q_a4 trim_q_b4 vdda vddl vss level_up
xup_trim_q5 trim_q5 trim_q_a5 trim_q_b5 vdda vddl vss level_up

* estimated wire loads, equal for I and Q
* The RF base wires reach both RF pairs, so they are twice those of the single mixer.
cw_rfb_p rfb_p vss 30f
cw_rfb_n rfb_n vss 30f
cw_lob_i_p lob_i_p vss 20f
cw_lob_i_n lob_i_n vss 20f
cw_lob_q_p lob_q_p vss 20f
cw_lob_q_n lob_q_n vss 20f
cw_ifi_p ifi_p vss 40f
cw_ifi_n ifi_n vss 40f
cw_ifi_pn ifi_p ifi_n 5f
cw_ifq_p ifq_p vss 40f
cw_ifq_n ifq_n vss 40f
cw_ifq_pn ifq_p ifq_n 5f
cw_tail_i bias_tail_i vss 20f
cw_tail_q bias_tail_q vss 20f
cw_strobe strobe vss 20f
cw_decision_i decision_i vss 10f
cw_decision_q decision_q vss 10f
cw_clk clk_gated vss 10f
cw_en_bias en_bias vss 40f
cw_en_tail en_tail vss 40f
cw_en_lo en_lo vss 30f
cw_en_bleed en_bleed vss 40f

* mirror wires from ptat_bias to bias_q
* About 400 um of Metal2 at 0.08 fF/um each, with 2 fF to a Q IF line run beside for 50 um.
* They must cross the LO lines at right angles, all four alike (0.5 fF a crossing): 2 fF beside one
* Q LO line alone loads it unequally and moved the I/Q phase by 0.17 degree at fast.
cw_mirror_gate mirror_gate vss 30f
cw_mirror_cascode mirror_cascode vss 30f
cw_mirror_gate_if mirror_gate ifq_p 2f
cw_mirror_cascode_if mirror_cascode ifq_n 2f
cw_mirror_gate_lob_i_p mirror_gate lob_i_p 0.5f
cw_mirror_gate_lob_i_n mirror_gate lob_i_n 0.5f
cw_mirror_gate_lob_q_p mirror_gate lob_q_p 0.5f
cw_mirror_gate_lob_q_n mirror_gate lob_q_n 0.5f
cw_mirror_cascode_lob_i_p mirror_cascode lob_i_p 0.5f
cw_mirror_cascode_lob_i_n mirror_cascode lob_i_n 0.5f
cw_mirror_cascode_lob_q_p mirror_cascode lob_q_p 0.5f
cw_mirror_cascode_lob_q_n mirror_cascode lob_q_n 0.5f
.ends mixer_iq
