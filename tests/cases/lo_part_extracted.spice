* lo_part, extracted by Magic
.subckt lo_part split_p i_p q_p ib_p lo_bias cml_i_p lobi_p ef_bias leg_bias vdda vss
X0 i_p split_p vss rppd l=7.575u w=4u b=0
X1 i_p ib_p vss rppd l=11.245u w=2u b=0
X2 ib_p i_p vss rppd l=11.245u w=2u b=0
X3 split_p lo_bias vss rppd l=1.185u w=4u b=0
X4 vss vss vss rppd l=7.575u w=4u b=0
X81 lo_bias lo_bias vss rppd l=11.245u w=4u b=0
X5 i_p lo_bias cap_cmim l=9.23u w=9.23u
X6 split_p q_p cap_cmim l=9.23u w=9.23u
X7 lo_bias vss cap_cmim l=20u w=20u
X8 lo_bias vss cap_cmim l=15u w=15u
X9 vss vss cap_cmim l=6.02u w=6.02u
X82 lo_bias lo_bias cap_cmim l=6.02u w=6.02u
Xq_ef_i_p vdda cml_i_p lobi_p vss npn13g2 nx=2
X11 vdda ib_p lobi_p vss npn13g2 nx=1
X12 vdda ib_p lobi_p vss npn13g2 nx=1
X13 lobi_p ef_bias vss vss sg13_hv_nmos ad=0.475p pd=2.88u as=1.075p ps=8.29u w=2.5u l=1u
X14 vss ef_bias lobi_p vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.7p ps=5.38u w=2.5u l=1u
X15 lobi_p ef_bias vss vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.7p ps=5.38u w=2.5u l=1u
X16 vss ef_bias lobi_p vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.7p ps=5.38u w=2.5u l=1u
X17 lobi_p ef_bias vss vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.7p ps=5.38u w=2.5u l=1u
X18 vss ef_bias lobi_p vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.7p ps=5.38u w=2.5u l=1u
X19 lobi_p ef_bias vss vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.7p ps=5.38u w=2.5u l=1u
X20 vss ef_bias lobi_p vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.7p ps=5.38u w=2.5u l=1u
X21 lobi_p ef_bias vss vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.7p ps=5.38u w=2.5u l=1u
X22 vss ef_bias lobi_p vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.7p ps=5.38u w=2.5u l=1u
X23 lobi_p ef_bias vss vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.7p ps=5.38u w=2.5u l=1u
X24 vss ef_bias lobi_p vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.7p ps=5.38u w=2.5u l=1u
X25 lobi_p ef_bias vss vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.7p ps=5.38u w=2.5u l=1u
X26 vss ef_bias lobi_p vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.7p ps=5.38u w=2.5u l=1u
X27 lobi_p ef_bias vss vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.7p ps=5.38u w=2.5u l=1u
X28 vss ef_bias lobi_p vss sg13_hv_nmos ad=0.475p pd=2.88u as=1.075p ps=8.29u w=2.5u l=1u
X29 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X30 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X31 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X32 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X33 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X34 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X35 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X36 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X37 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X38 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X39 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X40 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X41 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X42 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X43 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X44 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X45 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X46 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X47 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X48 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X49 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X50 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X51 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X52 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X53 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X54 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X55 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X56 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X57 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X58 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X59 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X60 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X61 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X62 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X63 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X64 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X65 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X66 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X67 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X68 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X69 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X70 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X71 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X72 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X73 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X74 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X75 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X76 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X77 lo_bias leg_bias vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X78 vss leg_bias lo_bias vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.408p ps=2.82u w=2u l=2u
X79 vss vss vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u
C0 i_p vss 2.1e-15
C1 q_p vss 2.0e-15
C2 split_p lo_bias 0.35e-15
.ends lo_part
