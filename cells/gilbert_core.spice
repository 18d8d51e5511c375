* Gilbert core: degenerated RF pair, switching quad, hv tail, rppd IF loads
.subckt gilbert_core rfb_p rfb_n lob_p lob_n if_p if_n tail_bias vdda vss

* IF loads
xrl_p vdda if_p vss rppd w=4u l=8.2u ; 540 ohm, V_L of 1 V at slow keeps the clamped quad under 1.5 V
xrl_n vdda if_n vss rppd w=4u l=8.2u ; matched to xrl_p

* switching quad
xq_sw1 if_p lob_p col_p vss npn13G2 Nx=4 ; Nx=4 holds Vbe and Vce low at 2 mA
xq_sw2 if_n lob_n col_p vss npn13G2 Nx=4
xq_sw3 if_n lob_p col_n vss npn13G2 Nx=4
xq_sw4 if_p lob_n col_n vss npn13G2 Nx=4

* RF pair
xq_rf_p col_p rfb_p em_p vss npn13G2 Nx=4 ; Nx=4 keeps the own RE near 7 ohm
xq_rf_n col_n rfb_n em_n vss npn13G2 Nx=4
xre_p em_p tail vss rppd w=10u l=0.8u ; about 30 ohm, sets G_m and IIP3 with RE
xre_n em_n tail vss rppd w=10u l=0.8u

* tail mirror, 1:40 from 100 uA
xm_ref tail_bias tail_bias vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u ; reference, 2 fingers of 5 um, one in each tail row
xm_tail tail tail_bias vss vss sg13_hv_nmos w=400u l=1u ng=80 as=82p ad=76p ps=472.8u pd=430.4u ; 80 fingers, 4 mA with 0.3 V left at 3.0 V
.ends gilbert_core
