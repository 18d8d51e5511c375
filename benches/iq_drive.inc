* Supplies, clock, reset and both IF loads of the pair's whole-circuit benches, without the LO

* supplies rise with rst_n held low
vdda vdda 0 pwl(0 0 40n {vdd})
vddl vddl 0 pwl(0 0 40n {vddl})

* clock and reset through 50 ohm with 100 ps edges
vclk clk_s 0 pulse(0 {vddl} 10n 100p 100p 9.9n 20n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 50n 0 50.1n {vddl})
rrst rst_s rst_n 50

* IF loads, one per channel
cl_i_p ifi_p 0 1p
cl_i_n ifi_n 0 1p
rl_i_d ifi_p ifi_n 10k
cl_q_p ifq_p 0 1p
cl_q_n ifq_n 0 1p
rl_q_d ifq_p ifq_n 10k
