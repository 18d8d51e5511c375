* Block fixture of lo_buffer_iq: bias, idle RF input and both Gilbert cores as the quad load
.include cells/ptat_bias.spice
.include cells/bias_q.spice
.include cells/rf_input.spice
.include cells/gilbert_core.spice
.include cells/lo_buffer_iq.spice
.include benches/lo_iq_drive.inc

* supply, the block through its own sense source
vdda vdda 0 {vdd}
vsense_lo vdda vdda_lo 0

* static enables through 2 kohm
ven en_s 0 {vdd}
ven_b en_b_s 0 0
ren_bias en_s en_bias 2k
ren_tail en_s en_tail 2k
ren_lo en_s en_lo 2k
ren_bias_b en_b_s en_bias_b 2k
ren_tail_b en_b_s en_tail_b 2k
ren_lo_b en_b_s en_lo_b 2k

* blocks
xbias en_bias en_bias_b en_tail en_tail_b en_lo en_lo_b bias_tail bias_cml bias_ef bias_rfb
+ bias_lob bias_dac bias_bleed bias_cmp mirror_gate mirror_cascode vdda 0 ptat_bias
xrf rf_p rf_n rfb_p rfb_n bias_rfb en_bias vdda 0 rf_input
xlo lo_p lo_n lobi_p lobi_n lobq_p lobq_n bias_cml bias_ef bias_lob vdda_lo 0 lo_buffer_iq
xcore_i rfb_p rfb_n lobi_p lobi_n ifi_p ifi_n bias_tail vdda 0 gilbert_core
xcore_q rfb_p rfb_n lobq_p lobq_n ifq_p ifq_n bias_tail_q vdda 0 gilbert_core

* Q channel's bias outputs, its DAC, bleed and comparator outputs unloaded
xbias_q en_bias_b en_tail en_tail_b bias_tail_q bias_dac_q bias_bleed_q bias_cmp_q
+ mirror_gate mirror_cascode vdda 0 bias_q

* the other bias outputs into their consumers' reference devices
xm_dac bias_dac bias_dac 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_bleed bias_bleed bias_bleed 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_cmp bias_cmp bias_cmp 0 0 sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* RF idle, 50 ohm a side
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* wires between the blocks
cw_rfb_p rfb_p 0 30f
cw_rfb_n rfb_n 0 30f
cw_lobi_p lobi_p 0 20f
cw_lobi_n lobi_n 0 20f
cw_lobq_p lobq_p 0 20f
cw_lobq_n lobq_n 0 20f

* mirror wires from ptat_bias to bias_q, as in mixer_iq
cw_mirror_gate mirror_gate 0 30f
cw_mirror_cascode mirror_cascode 0 30f
cw_mirror_gate_if mirror_gate ifq_p 2f
cw_mirror_cascode_if mirror_cascode ifq_n 2f
cw_mirror_gate_lobi_p mirror_gate lobi_p 0.5f
cw_mirror_gate_lobi_n mirror_gate lobi_n 0.5f
cw_mirror_gate_lobq_p mirror_gate lobq_p 0.5f
cw_mirror_gate_lobq_n mirror_gate lobq_n 0.5f
cw_mirror_cascode_lobi_p mirror_cascode lobi_p 0.5f
cw_mirror_cascode_lobi_n mirror_cascode lobi_n 0.5f
cw_mirror_cascode_lobq_p mirror_cascode lobq_p 0.5f
cw_mirror_cascode_lobq_n mirror_cascode lobq_n 0.5f

* IF loads
cl_i_p ifi_p 0 1p
cl_i_n ifi_n 0 1p
rl_i ifi_p ifi_n 10k
cl_q_p ifq_p 0 1p
cl_q_n ifq_n 0 1p
rl_q ifq_p ifq_n 10k

.options method=gear reltol=1e-4
