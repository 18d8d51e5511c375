two_tone_2p5ps: two tones into the macro's fixture with the extracted core, 2.5 ps step limit
.include cells/ptat_bias.spice
.include cells/gilbert_core.spice
.include cells/lo_buffer.spice
.include cells/rf_input.spice
.include cells/if_clamp.spice
.include cells/offset_dac.spice
.include cells/comparator.spice
.include cells/level_up.spice
.include benches/two_tone.inc

* each tone tone_dbm available from 100 ohm differential
.param tone_level = {tone_dbm}
.param tone_peak = {sqrt(0.8 * pwr(10, tone_level / 10)) / 2}

.control
set num_threads=1
tran 1p 1300n 0 2.5p uic
wrdata two_tone.dat v(if_p)-v(if_n)
.endc
.end
