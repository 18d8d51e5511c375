lo_iq: quadrature LO buffer with both quads as its load, 0 dBm LO with its third harmonic at -30 dBc
.include benches/lo_iq_fixture.inc

.control
set num_threads=1
save v(lo_s_p) v(lo_s_n) v(lo_p) v(lo_n) v(xlo.split_p) v(xlo.split_n) v(lobi_p) v(lobi_n) v(lobq_p) v(lobq_n)
+ i(vsense_lo) v(vdda_lo) v(xlo.amp_i_p) v(xlo.amp_i_n) v(xlo.amp_q_p) v(xlo.amp_q_n) v(xlo.cml_i_p) v(xlo.cml_i_n)
+ v(xlo.cml_q_p) v(xlo.cml_q_n) v(xlo.amp_i_tail) v(xlo.amp_q_tail) v(xlo.cml_i_tail) v(xlo.cml_q_tail)
+ v(xlo.ib_p) v(xlo.ib_n) v(xlo.qb_p) v(xlo.qb_n)
tran 2p 20.4n 0 5p
wrdata lo_iq.dat v(lo_s_p)-v(lo_s_n) v(lo_p)-v(lo_n) v(xlo.split_p)-v(xlo.split_n) v(lobi_p)-v(lobi_n) v(lobq_p)-v(lobq_n) i(vsense_lo)
+ v(xlo.ib_p)-v(xlo.ib_n) v(xlo.qb_p)-v(xlo.qb_n)
wrdata lo_iq_vce.dat v(xlo.amp_i_n)-v(xlo.amp_i_tail) v(xlo.amp_i_p)-v(xlo.amp_i_tail) v(xlo.cml_i_n)-v(xlo.cml_i_tail) v(xlo.cml_i_p)-v(xlo.cml_i_tail)
+ v(xlo.amp_q_n)-v(xlo.amp_q_tail) v(xlo.amp_q_p)-v(xlo.amp_q_tail) v(xlo.cml_q_n)-v(xlo.cml_q_tail) v(xlo.cml_q_p)-v(xlo.cml_q_tail)
+ v(vdda_lo)-v(lobi_p) v(vdda_lo)-v(lobi_n) v(vdda_lo)-v(lobq_p) v(vdda_lo)-v(lobq_n)
.endc
.end
