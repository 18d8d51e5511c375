iq_core: both Gilbert cores on the quadrature LO buffer, RF input and bias, -30 dBm at 2.44 GHz
.include benches/iq_core_fixture.inc

.control
set num_threads=1
save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(rf_p) v(rf_n)
tran 2p 70n 0 10p
wrdata iq_core.dat v(ifi_p)-v(ifi_n) v(ifq_p)-v(ifq_n) v(rf_p)-v(rf_n)
.endc
.end
