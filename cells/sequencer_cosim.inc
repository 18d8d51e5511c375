* Calibration sequencer in Icarus through d_cosim, with its bridges

* bridges on vddl
.model seq_in_bridge adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
.model seq_out_bridge dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p

* The delay is about the clock-to-output delay of the kit's sg13g2_dfrbp_1 at
* typical. The sign-off tool replaces $ROOT and links the file into the run
* folder. A deck run by hand must give a path in lower case, because ngspice
* lowers the case of sim_args.
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sequencer.vvp"] delay=200p

aseq_in [clk_gated rst_n en decision_a]
+ [seq_clk_d seq_rst_n_d seq_en_d seq_decision_d] seq_in_bridge

aseq [seq_clk_d seq_rst_n_d seq_en_d seq_decision_d]
+ [seq_en_bias_d seq_en_bleed_d seq_en_tail_d seq_en_lo_d seq_strobe_d seq_ready_d seq_active_d
+ seq_trim5_d seq_trim4_d seq_trim3_d seq_trim2_d seq_trim1_d seq_trim0_d] seq_logic

aseq_out [seq_en_bias_d seq_en_bleed_d seq_en_tail_d seq_en_lo_d seq_strobe_d seq_ready_d seq_active_d
+ seq_trim5_d seq_trim4_d seq_trim3_d seq_trim2_d seq_trim1_d seq_trim0_d]
+ [seq_en_bias seq_en_bleed seq_en_tail seq_en_lo seq_strobe seq_ready seq_active
+ seq_trim5 seq_trim4 seq_trim3 seq_trim2 seq_trim1 seq_trim0] seq_out_bridge
