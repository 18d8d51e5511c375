* lo_buffer_iq, extracted by Magic
.subckt lo_buffer_iq lo_p lo_n lobi_p lobi_n lobq_p lobq_n cml_bias ef_bias leg_bias vdda vss
X0 i_p lo_bias cap_cmim l=9.23u w=9.23u
X1 q_p split_p cap_cmim l=9.23u w=9.23u
X2 lo_bias lo_bias vss rppd l=7.575u w=4u b=0
Xqa_i_p amp_i_n ib_p amp_i_tail vss npn13g2 nx=1
Cw0 i_p vss 4.8e-15
Cw1 i_p q_p 2e-16
Cw2 i_p lo_bias 2e-15
Cw3 q_p vss 4.8e-15
Cw4 q_p split_p 1.9e-15
Cw5 i_n vss 5f
Cw6 q_n vss 5.25f
Cw7 ib_p vss 7.5e-15
Cw8 qb_p vss 7.5e-15
Cw9 ib_n vss
+ 7.6e-15
Cw10 qb_n vss 7.55e-15
Cw11 ib_n qb_n 0.1f
Cw12 amp_i_n ib_p 1e-16
Rfloat0 net_10_60_21 0 1e15
.ends
