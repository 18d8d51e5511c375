* LO of the quadrature pair benches, 0 dBm available from 100 ohm differential with its third harmonic at -30 dBc

* lo_h3_phase is the harmonic's phase, in degrees, for the benches that run one phase. 330 moved the I/Q phase
* most at tt before the LO buffer was resized for matching; the nominal rows take the worst of three phases.
* A deck can lower lo_peak after this include for a weaker LO (0.316 V is -3 dBm).
.param lo_peak=0.447 lo_h3_phase=330

* fundamental and third harmonic in series, 50 ohm a side
vlo_p lo_h_p 0 sin(0 {lo_peak} 2.42g)
vlo3_p lo_s_p lo_h_p sin(0 {0.03162*lo_peak} 7.26g 0 0 {lo_h3_phase})
rlo_p lo_s_p lo_p 50
vlo_n lo_h_n 0 sin(0 {-lo_peak} 2.42g)
vlo3_n lo_s_n lo_h_n sin(0 {-0.03162*lo_peak} 7.26g 0 0 {lo_h3_phase})
rlo_n lo_s_n lo_n 50
