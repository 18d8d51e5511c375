dac: offset DAC half-ranges about mid-scale, codes through kit buffers and level shifters
.include cells/ptat_bias.spice
.include cells/gilbert_core.spice
.include cells/lo_buffer.spice
.include cells/rf_input.spice
.include cells/if_clamp.spice
.include cells/offset_dac.spice
.include cells/level_up.spice

.include benches/trim_fixture.inc

* RF and LO idle
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* comparator bias load
xm_cmp bias_cmp bias_cmp 0 0 sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* codes: 32 until 300 ns, 0 until 500 ns, 63 until 700 ns
vt5 t5_s 0 pwl(0 {vddl} 300n {vddl} 300.1n 0 500n 0 500.1n {vddl})
vt4 t4_s 0 pwl(0 0 500n 0 500.1n {vddl})
vt3 t3_s 0 pwl(0 0 500n 0 500.1n {vddl})
vt2 t2_s 0 pwl(0 0 500n 0 500.1n {vddl})
vt1 t1_s 0 pwl(0 0 500n 0 500.1n {vddl})
vt0 t0_s 0 pwl(0 0 500n 0 500.1n {vddl})
rt5 t5_s t5 50
rt4 t4_s t4 50
rt3 t3_s t3 50
rt2 t2_s t2 50
rt1 t1_s t1 50
rt0 t0_s t0 50
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(if_p) v(if_n)
* The operating point of the powered circuit does not converge, so the run starts from a dead supply.
tran 100p 700n 0 1n uic
wrdata dac.dat v(if_p)-v(if_n)
.endc
.end
