wake: enable, calibration, offset window, 0 dBm RF burst, power-down
.include cells/mixer.spice
.include benches/macro_drive.inc
.include benches/vce_probes.inc

* en through 50 ohm with 100 ps edges
* The Vce phases of measure.wake start and end at these en and burst times.
ven en_s 0 pwl(0 0 61n 0 61.1n {vddl} 1010n {vddl} 1010.1n 0)
ren en_s en 50

* RF burst, 0 dBm available, 890 to 990 ns, after the offset window
* The second source starts exactly 244 periods later in antiphase, so the sum stops.
vrf_p rf_a_p 0 sin(0 0.447 2.44g 890n)
vrf_stop_p rf_s_p rf_a_p sin(0 -0.447 2.44g 990n)
vrf_n rf_a_n 0 sin(0 -0.447 2.44g 890n)
vrf_stop_n rf_s_n rf_a_n sin(0 0.447 2.44g 990n)
rrf_p rf_s_p rf_p 50
rrf_n rf_s_n rf_n 50

xdut vdda vddl 0 rf_p rf_n lo_p lo_n if_p if_n clk en rst_n ready trim0 trim1 trim2 trim3 trim4 trim5 mixer
cready ready 0 10f

* reltol is left at its default and the step at 20 ps: a 400 ns run matched the tighter settings within 2 uV on the IF and took half the time
.options method=gear
.save v(if_p) v(if_n) v(en) v(ready) v(xdut.strobe) i(vdda)
.control
set num_threads=1
tran 5p 1190n 0 20p
wrdata wake.dat v(if_p)-v(if_n) v(en) v(ready) v(xdut.strobe) i(vdda)
.endc
.end
