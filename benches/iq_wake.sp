iq_wake: quadrature pair, enable, both searches, offset window, -30 dBm tone, 0 dBm burst, power-down
.include cells/mixer_iq.spice
.include benches/iq_drive.inc
.include benches/lo_iq_drive.inc
.include benches/vce_probes_iq.inc

* en through 50 ohm with 100 ps edges
* The windows of measure.wake and measure.convert start and end at these en and RF times.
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

xdut vdda vddl 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n clk en rst_n ready
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 mixer_iq
cready ready 0 10f

* KLU: a 300 ns cut at slow matched Sparse within 8 uV on the IF and 1 uA on the supply in 141 s against 236 s.
* The phase error and imbalance printed from this run are rough. With a 20 ps step limit iq_core read them
* up to 0.95 degree and 0.04 dB off, so the rows take them from the iq_core circuit, stepped at 10 ps with the trapezoidal rule.
* reltol 2e-3: against the default, whole runs read the offsets within 0.003 mV, ready within 0.005 ns,
* the current within 0.002 mA, the Vce within 0.003 V and the gain within 0.06 dB at every corner,
* in a quarter less time at fast.
.options method=gear klu reltol=2e-3
.save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(rf_p) v(rf_n) v(en) v(ready) v(xdut.strobe) i(vdda)
.control
set num_threads=1
tran 5p 1320n 0 20p
wrdata iq_wake.dat v(ifi_p)-v(ifi_n) v(ifq_p)-v(ifq_n) v(rf_p)-v(rf_n) v(en) v(ready) v(xdut.strobe) i(vdda)
.endc
.end
