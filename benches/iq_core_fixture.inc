* Signal path of the pair for the iq_core decks: both Gilbert cores on the quadrature LO buffer,
* RF input and bias, -30 dBm at 2.44 GHz
.include cells/ptat_bias.spice
.include cells/bias_q.spice
.include cells/rf_input.spice
.include cells/lo_buffer_iq.spice
.include benches/lo_iq_drive.inc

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
xbias en_bias en_bias_b en_tail en_tail_b en_lo en_lo_b bias_tail_i bias_cml bias_ef bias_rfb
+ bias_lob bias_dac_i bias_bleed_i bias_cmp_i mirror_gate mirror_cascode vdda 0 ptat_bias
xbias_q en_bias_b en_tail en_tail_b bias_tail_q bias_dac_q bias_bleed_q bias_cmp_q
+ mirror_gate mirror_cascode vdda 0 bias_q
xrf rf_p rf_n rfb_p rfb_n bias_rfb en_bias vdda 0 rf_input
xlo lo_p lo_n lob_i_p lob_i_n lob_q_p lob_q_n bias_cml bias_ef bias_lob vdda 0 lo_buffer_iq
xcore_i rfb_p rfb_n lob_i_p lob_i_n ifi_p ifi_n bias_tail_i vdda 0 gilbert_core
xcore_q rfb_p rfb_n lob_q_p lob_q_n ifq_p ifq_n bias_tail_q vdda 0 gilbert_core

* the other bias outputs into their consumers' reference devices
xm_dac_i bias_dac_i bias_dac_i 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_bleed_i bias_bleed_i bias_bleed_i 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_cmp_i bias_cmp_i bias_cmp_i 0 0 sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm_dac_q bias_dac_q bias_dac_q 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_bleed_q bias_bleed_q bias_bleed_q 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_cmp_q bias_cmp_q bias_cmp_q 0 0 sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* wires between the blocks, as in mixer_iq
cw_rfb_p rfb_p 0 30f
cw_rfb_n rfb_n 0 30f
cw_lob_i_p lob_i_p 0 20f
cw_lob_i_n lob_i_n 0 20f
cw_lob_q_p lob_q_p 0 20f
cw_lob_q_n lob_q_n 0 20f
cw_tail_i bias_tail_i 0 20f
cw_tail_q bias_tail_q 0 20f

* mirror wires from ptat_bias to bias_q, as in mixer_iq
cw_mirror_gate mirror_gate 0 30f
cw_mirror_cascode mirror_cascode 0 30f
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

* RF, -30 dBm available from 100 ohm differential
vrf_p rf_s_p 0 sin(0 14.14m 2.44g)
vrf_n rf_s_n 0 sin(0 -14.14m 2.44g)
rrf_p rf_s_p rf_p 50
rrf_n rf_s_n rf_n 50

* IF loads, with the wires of mixer_iq
cl_i_p ifi_p 0 1p
cl_i_n ifi_n 0 1p
rl_i_d ifi_p ifi_n 10k
cw_ifi_p ifi_p 0 40f
cw_ifi_n ifi_n 0 40f
cw_ifi_pn ifi_p ifi_n 5f
cl_q_p ifq_p 0 1p
cl_q_n ifq_n 0 1p
rl_q_d ifq_p ifq_n 10k
cw_ifq_p ifq_p 0 40f
cw_ifq_n ifq_n 0 40f
cw_ifq_pn ifq_p ifq_n 5f

* reltol at 1e-4 as in the core bench, whose bias core stalled at the fast corner with the default
* Sparse, not KLU: KLU read the same figures at tt and slow but lost the operating point at fast.
* Decks on this fixture take the trapezoidal rule at a 10 ps step limit. Against gear at 2.5 ps it read
* the phase error within 0.04 degree and the imbalance within 0.001 dB at every corner and in two samples,
* as gear at 5 ps did within 0.03 degree in twice the time. Gear at 20 ps read the phase up to 0.95 degree off.
.options method=trap reltol=1e-4
