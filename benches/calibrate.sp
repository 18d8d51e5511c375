calibrate: enable and offset search of the wake run, stopped after its offset window
.include cells/mixer.spice
.include benches/macro_drive.inc

* en through 50 ohm with 100 ps edges
ven en_s 0 pwl(0 0 61n 0 61.1n {vddl})
ren en_s en 50

* RF idle
rrf_p rf_p 0 50
rrf_n rf_n 0 50

xdut vdda vddl 0 rf_p rf_n lo_p lo_n if_p if_n clk en rst_n ready trim0 trim1 trim2 trim3 trim4 trim5 mixer
cready ready 0 10f

* The offset window closes near 880 ns, 70 ns after ready
.options method=gear klu
.save v(if_p) v(if_n) v(en) v(ready) v(xdut.strobe) i(vdda)
.control
set num_threads=1
tran 5p 890n 0 20p
wrdata calibrate.dat v(if_p)-v(if_n) v(en) v(ready) v(xdut.strobe) i(vdda)
.endc
.end
