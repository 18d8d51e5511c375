* part of lo_buffer_iq: split, one channel's input filter, a follower, its sink and the leg
.subckt lo_part split_p i_p q_p ib_p lo_bias cml_i_p lobi_p ef_bias leg_bias vdda vss
xr_i_p split_p i_p vss rppd w=4u l=7.575u
xr_ib_p i_p ib_p vss rppd w=4u l=11.245u
xrt_p split_p lo_bias vss rppd w=4u l=1.185u
xc_i_p i_p lo_bias cap_cmim w=9.23u l=9.23u
xc_q_p q_p split_p cap_cmim w=9.23u l=9.23u
xc_bias lo_bias vss cap_cmim w=25u l=25u
xq_ef_i_p vdda cml_i_p lobi_p vss npn13G2 Nx=2
xq_ef_i_n vdda ib_p lobi_p vss npn13G2 Nx=2
xm_ef_i_p lobi_p ef_bias vss vss sg13_hv_nmos w=40u l=1u ng=16 as=8.35p ad=7.6p ps=51.7u pd=46.1u
xm_leg lo_bias leg_bias vss vss sg13_hv_nmos w=100u l=2u ng=50 as=20.4p ad=20p ps=141u pd=140u
.ends lo_part
