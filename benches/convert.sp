convert: wake, calibrate, then a 2.44 GHz tone at -30 dBm into the mixer
.include cells/mixer.spice

* supplies rise with rst_n held low
vdda vdda 0 pwl(0 0 40n {vdd})
vddl vddl 0 pwl(0 0 40n {vddl})

* digital inputs through 50 ohm with 100 ps edges
vclk clk_s 0 pulse(0 {vddl} 10n 100p 100p 9.9n 20n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 50n 0 50.1n {vddl})
rrst rst_s rst_n 50
ven en_s 0 pwl(0 0 61n 0 61.1n {vddl})
ren en_s en 50

* LO, 0 dBm available from 100 ohm differential
vlo_p lo_s_p 0 sin(0 0.447 2.42g)
vlo_n lo_s_n 0 sin(0 -0.447 2.42g)
rlo_p lo_s_p lo_p 50
rlo_n lo_s_n lo_n 50

* RF, -30 dBm available, from 880 ns
vrf_p rf_s_p 0 sin(0 14.14m 2.44g 880n)
vrf_n rf_s_n 0 sin(0 -14.14m 2.44g 880n)
rrf_p rf_s_p rf_p 50
rrf_n rf_s_n rf_n 50

* IF load
cl_p if_p 0 1p
cl_n if_n 0 1p
rl_d if_p if_n 10k

xdut vdda vddl 0 rf_p rf_n lo_p lo_n if_p if_n clk en rst_n ready trim0 trim1 trim2 trim3 trim4 trim5 mixer
cready ready 0 10f

* reltol is left at its default and the step at 20 ps: a 400 ns run matched the tighter settings within 2 uV on the IF and took half the time
.options method=gear
.control
set num_threads=1
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(ready)
tran 5p 1150n 0 20p
wrdata convert.dat v(if_p)-v(if_n) v(rf_p)-v(rf_n) v(ready)
.endc
.end
