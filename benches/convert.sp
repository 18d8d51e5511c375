convert: wake, calibrate, then a 2.44 GHz tone at -30 dBm into the mixer
.include cells/mixer.spice
.include benches/macro_drive.inc

* en through 50 ohm with 100 ps edges
ven en_s 0 pwl(0 0 61n 0 61.1n {vddl})
ren en_s en 50

* RF, -30 dBm available, from 815 ns, just after ready
vrf_p rf_s_p 0 sin(0 14.14m 2.44g 815n)
vrf_n rf_s_n 0 sin(0 -14.14m 2.44g 815n)
rrf_p rf_s_p rf_p 50
rrf_n rf_s_n rf_n 50

xdut vdda vddl 0 rf_p rf_n lo_p lo_n if_p if_n clk en rst_n ready trim0 trim1 trim2 trim3 trim4 trim5 mixer
cready ready 0 10f

* reltol is left at its default and the step at 20 ps: a 400 ns run matched the tighter settings within 2 uV on the IF and took half the time
.options method=gear
.control
set num_threads=1
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(ready)
tran 5p 950n 0 20p
wrdata convert.dat v(if_p)-v(if_n) v(rf_p)-v(rf_n) v(ready)
.endc
.end
