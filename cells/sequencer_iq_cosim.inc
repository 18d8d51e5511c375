* Calibration sequencer of the pair (CHANNELS = 2) in Icarus through d_cosim, with its bridges

* bridges on vddl
.model seqiq_in_bridge adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
.model seqiq_out_bridge dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p

* The delay is about the clock-to-output delay of the kit's sg13g2_dfrbp_1 at
* typical. The sign-off tool replaces $ROOT and links the file into the run
* folder. A deck run by hand must give a path in lower case, because ngspice
* lowers the case of sim_args.
.model seqiq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sequencer_iq.vvp"] delay=200p

aseqiq_in [clk_gated rst_n en decision_i_a decision_q_a]
+ [seqiq_clk_d seqiq_rst_n_d seqiq_en_d seqiq_decision_i_d seqiq_decision_q_d] seqiq_in_bridge

aseqiq [seqiq_clk_d seqiq_rst_n_d seqiq_en_d seqiq_decision_i_d seqiq_decision_q_d]
+ [seqiq_en_bias_d seqiq_en_bleed_d seqiq_en_tail_d seqiq_en_lo_d seqiq_strobe_d seqiq_ready_d seqiq_active_d
+ seqiq_trim_i5_d seqiq_trim_i4_d seqiq_trim_i3_d seqiq_trim_i2_d seqiq_trim_i1_d seqiq_trim_i0_d
+ seqiq_trim_q5_d seqiq_trim_q4_d seqiq_trim_q3_d seqiq_trim_q2_d seqiq_trim_q1_d seqiq_trim_q0_d] seqiq_logic

aseqiq_out [seqiq_en_bias_d seqiq_en_bleed_d seqiq_en_tail_d seqiq_en_lo_d seqiq_strobe_d seqiq_ready_d seqiq_active_d
+ seqiq_trim_i5_d seqiq_trim_i4_d seqiq_trim_i3_d seqiq_trim_i2_d seqiq_trim_i1_d seqiq_trim_i0_d
+ seqiq_trim_q5_d seqiq_trim_q4_d seqiq_trim_q3_d seqiq_trim_q2_d seqiq_trim_q1_d seqiq_trim_q0_d]
+ [seq_en_bias seq_en_bleed seq_en_tail seq_en_lo seq_strobe seq_ready seq_active
+ seq_trim_i5 seq_trim_i4 seq_trim_i3 seq_trim_i2 seq_trim_i1 seq_trim_i0
+ seq_trim_q5 seq_trim_q4 seq_trim_q3 seq_trim_q2 seq_trim_q1 seq_trim_q0] seqiq_out_bridge
