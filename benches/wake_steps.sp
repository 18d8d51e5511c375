wake_steps: supply ramp, wake steps, en dropped after the first trial, shutdown
.include cells/mixer.spice
.include benches/macro_drive.inc
.include benches/vce_probes_steps.inc

* en through 50 ohm with 100 ps edges
* The Vce phases of measure.wake.STEPS_PHASES start and end at these en times.
ven en_s 0 pwl(0 0 61n 0 61.1n {vddl} 460n {vddl} 460.1n 0)
ren en_s en 50

* RF idle
rrf_p rf_p 0 50
rrf_n rf_n 0 50

xdut vdda vddl 0 rf_p rf_n lo_p lo_n if_p if_n clk en rst_n ready trim0 trim1 trim2 trim3 trim4 trim5 mixer
cready ready 0 10f

* The last enable falls about 130 ns after en; the run stops 70 ns later.
.options method=gear klu
.save v(en) v(xdut.en_lo) v(xdut.en_bias)
.control
set num_threads=1
tran 5p 660n 0 20p
.endc
.end
