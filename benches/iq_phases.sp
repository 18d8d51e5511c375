iq_phases: the iq_core circuit three times, with the LO third harmonic at 0, 120 and 240 degrees
.include benches/iq_core_fixture.inc

* Each run is the iq_core run at one harmonic phase: alterparam and reset rebuild the circuit,
* and the transient starts again from its own operating point.
.control
set num_threads=1
save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(rf_p) v(rf_n) v(lo_s_p) v(lo_s_n)
foreach phase 0 120 240
  alterparam lo_h3_phase=$phase
  reset
  tran 2p 70n 0 10p
  wrdata iq_phases_{$phase}.dat v(ifi_p)-v(ifi_n) v(ifq_p)-v(ifq_n) v(rf_p)-v(rf_n) v(lo_s_p)-v(lo_s_n)
end
.endc
.end
