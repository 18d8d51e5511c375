powerdown: wake, enable dropped during the search, then leakage with clock and LO running
.include cells/mixer.spice
.include benches/macro_drive.inc

* en through 50 ohm with 100 ps edges
ven en_s 0 pwl(0 0 61n 0 61.1n {vddl} 400n {vddl} 400.1n 0)
ren en_s en 50

* RF idle
rrf_p rf_p 0 50
rrf_n rf_n 0 50

xdut vdda vddl 0 rf_p rf_n lo_p lo_n if_p if_n clk en rst_n ready trim0 trim1 trim2 trim3 trim4 trim5 mixer
cready ready 0 10f

* reltol is left at its default and the step at 20 ps: a 400 ns run matched the tighter settings within 2 uV on the IF and took half the time
.options method=gear klu
.control
set num_threads=1
save v(en) i(vdda) i(vddl)
tran 5p 1000n 0 20p
wrdata powerdown.dat v(en) i(vdda) i(vddl)
.endc
.end
