* lo_part with a diode line, which the merge cannot read
.subckt lo_part split_p i_p q_p ib_p lo_bias cml_i_p lobi_p ef_bias leg_bias vdda vss
X0 i_p split_p vss rppd l=7.575u w=4u b=0
D0 vss lobi_p dantenna l=0.78u w=0.78u
.ends lo_part
