* lo_part with a MIM capacitor of one plate
.subckt lo_part split_p i_p q_p ib_p lo_bias cml_i_p lobi_p ef_bias leg_bias vdda vss
X0 i_p cap_cmim l=9.23u w=9.23u
.ends lo_part
