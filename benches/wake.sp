wake: enable, calibration, offset window, -30 dBm tone, 0 dBm RF burst, power-down
.include cells/mixer.spice
.include benches/macro_drive.inc
.include benches/vce_probes.inc

* en through 50 ohm with 100 ps edges
* The windows of measure.wake start and end at these en and RF times.
ven en_s 0 pwl(0 0 61n 0 61.1n {vddl} 1140n {vddl} 1140.1n 0)
ren en_s en 50

* RF: -30 dBm available from 885 ns, after the offset window, then 0 dBm from 1020 to 1120 ns
* The burst's second source starts exactly 244 periods later in antiphase, so the sum stops.
vrf_p rf_a_p 0 sin(0 14.14m 2.44g 885n)
vburst_p rf_b_p rf_a_p sin(0 0.447 2.44g 1020n)
vburst_stop_p rf_s_p rf_b_p sin(0 -0.447 2.44g 1120n)
vrf_n rf_a_n 0 sin(0 -14.14m 2.44g 885n)
vburst_n rf_b_n rf_a_n sin(0 -0.447 2.44g 1020n)
vburst_stop_n rf_s_n rf_b_n sin(0 0.447 2.44g 1120n)
rrf_p rf_s_p rf_p 50
rrf_n rf_s_n rf_n 50

xdut vdda vddl 0 rf_p rf_n lo_p lo_n if_p if_n clk en rst_n ready trim0 trim1 trim2 trim3 trim4 trim5 mixer
cready ready 0 10f

* reltol is left at its default and the step at 20 ps: a 400 ns run matched the tighter settings within 2 uV on the IF and took half the time
.options method=gear klu
.save v(if_p) v(if_n) v(rf_p) v(rf_n) v(en) v(ready) v(xdut.strobe) i(vdda)
.control
set num_threads=1
tran 5p 1320n 0 20p
wrdata wake.dat v(if_p)-v(if_n) v(rf_p)-v(rf_n) v(en) v(ready) v(xdut.strobe) i(vdda)
.endc
.end
