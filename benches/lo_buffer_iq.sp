lo_phase: lo_buffer_iq alone, quad loads on its followers, LO third harmonic at 0, 120 and 240 degrees
.include cells/lo_buffer_iq.spice
.include benches/lo_iq_drive.inc

vdda vdda 0 {vdd}

* bias into the reference diodes, as ptat_bias sets them
icml vdda cml_bias 25u
ief vdda ef_bias 50u
ileg vdda leg_bias 20u

xlo lo_p lo_n lobi_p lobi_n lobq_p lobq_n cml_bias ef_bias leg_bias vdda 0 lo_buffer_iq

* One quad's LO input a side, from the base currents of both extracted cores in lo_iq at tt
* (45 fF with 44 kohm at 2.42 GHz, 2.7 uA of base current at 2.35 V), and the 20 fF wire.
* The 44 kohm returns through 10 pF so that it draws no bias current.
.subckt quad_load lob vss
cwire lob vss 20f
cbase lob vss 45f
rbase lob ac 44k
cac ac vss 10p
ibase lob vss 2.7u
.ends quad_load

xload_i_p lobi_p 0 quad_load
xload_i_n lobi_n 0 quad_load
xload_q_p lobq_p 0 quad_load
xload_q_n lobq_n 0 quad_load

.options method=gear reltol=1e-4

* Each run starts again from its own operating point: alterparam and reset rebuild the circuit.
.control
set num_threads=1
save v(lo_s_p) v(lo_s_n) v(lobi_p) v(lobi_n) v(lobq_p) v(lobq_n)
foreach phase 0 120 240
  alterparam lo_h3_phase=$phase
  reset
  tran 2p 20.4n 0 5p
  wrdata lo_phase_{$phase}.dat v(lo_s_p)-v(lo_s_n) v(lobi_p)-v(lobi_n) v(lobq_p)-v(lobq_n)
end
.endc
.end
