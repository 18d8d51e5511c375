* cells of a small pair for the mismatch decomposition rewrite
.subckt lo_buffer_iq in_p in_n out_p out_n bias vdda vss
xra_p vdda amp_n vss rppd w=2u l=8.98u ; load
xqa_p amp_n in_p tail vss npn13G2
+ Nx=1 ; first stage
xqa_n amp_p in_n tail vss npn13G2 Nx=1 mm_ok=1
xqc_p out_n amp_p tail2 vss npn13G2 Nx = 1
xq_ef_p vdda out_n lob vss npn13G2 Nx=2
xc_bias bias vss cap_cmim w=5u l=5u
xm_tail tail bias vss vss sg13_hv_nmos w=4u l=1u ng=2
.ends lo_buffer_iq

.subckt gilbert_core rf lob if vdda vss
xq_sw1 if lob col vss npn13g2 nx=4
xq_rf_p1 col rf em vss npn13g2 nx=1
xre_p1 em vss vss rppd l=0.8u w=2.5u b=0
xr_ptat em vss vss rsil w=1u l=49.6u
C0 if vss 1.5e-15
R0 col col_1 2.5
.ends gilbert_core

.subckt pair in_p in_n rf if vdda vss
xlo in_p in_n lob_p lob_n bias vdda vss lo_buffer_iq
xcore rf lob_p if vdda vss gilbert_core
xm_ref bias bias vss vss sg13_lv_nmos w=1u l=0.5u
xq_bias bias bias vss vss npn13G2 Nx=1
.ends pair
