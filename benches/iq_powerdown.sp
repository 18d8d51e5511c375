iq_powerdown: quadrature pair, wake, enable dropped during the search, then leakage with clock and LO running
.include cells/mixer_iq.spice
.include benches/iq_drive.inc
.include benches/lo_iq_drive.inc

* en through 50 ohm with 100 ps edges
ven en_s 0 pwl(0 0 61n 0 61.1n {vddl} 400n {vddl} 400.1n 0)
ren en_s en 50

* RF idle
rrf_p rf_p 0 50
rrf_n rf_n 0 50

xdut vdda vddl 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n clk en rst_n ready
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 mixer_iq
cready ready 0 10f

* The record keeps the single mixer's file name, so measure.powerdown reads it unchanged.
* KLU: the first 300 ns, the same as in iq_wake, matched Sparse at slow within 8 uV on the IF and 1 uA on the supply.
* reltol 2e-3 as in iq_wake
.options method=gear klu reltol=2e-3
.control
set num_threads=1
save v(en) i(vdda) i(vddl)
tran 5p 1000n 0 20p
wrdata powerdown.dat v(en) i(vdda) i(vddl)
.endc
.end
