* Supplies, clock, reset, LO and IF load of the whole-macro benches (wake, wake_steps, calibrate, powerdown).
* Each deck adds its own en, RF and analysis around this.

* supplies rise with rst_n held low
vdda vdda 0 pwl(0 0 40n {vdd})
vddl vddl 0 pwl(0 0 40n {vddl})

* clock and reset through 50 ohm with 100 ps edges
vclk clk_s 0 pulse(0 {vddl} 10n 100p 100p 9.9n 20n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 50n 0 50.1n {vddl})
rrst rst_s rst_n 50

* LO, 0 dBm available from 100 ohm differential
vlo_p lo_s_p 0 sin(0 0.447 2.42g)
vlo_n lo_s_n 0 sin(0 -0.447 2.42g)
rlo_p lo_s_p lo_p 50
rlo_n lo_s_n lo_n 50

* IF load
cl_p if_p 0 1p
cl_n if_n 0 1p
rl_d if_p if_n 10k
