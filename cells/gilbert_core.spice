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

* RF pair, four unit devices a side, each on its own emitter resistor
* The kit draws each instance's area on its own, so four units halve a side's spread.
xq_rf_p1 col_p rfb_p em_p1 vss npn13G2 Nx=1 ; Nx=1 units keep the side at Nx=4 and its own RE near 7 ohm
xq_rf_p2 col_p rfb_p em_p2 vss npn13G2 Nx=1
xq_rf_p3 col_p rfb_p em_p3 vss npn13G2 Nx=1
xq_rf_p4 col_p rfb_p em_p4 vss npn13G2 Nx=1
xq_rf_n1 col_n rfb_n em_n1 vss npn13G2 Nx=1
xq_rf_n2 col_n rfb_n em_n2 vss npn13G2 Nx=1
xq_rf_n3 col_n rfb_n em_n3 vss npn13G2 Nx=1
xq_rf_n4 col_n rfb_n em_n4 vss npn13G2 Nx=1
xre_p1 em_p1 tail vss rppd w=2.5u l=0.8u ; 111 ohm a unit, 28 ohm a side, sets G_m and IIP3 with RE
xre_p2 em_p2 tail vss rppd w=2.5u l=0.8u
xre_p3 em_p3 tail vss rppd w=2.5u l=0.8u
xre_p4 em_p4 tail vss rppd w=2.5u l=0.8u
xre_n1 em_n1 tail vss rppd w=2.5u l=0.8u
xre_n2 em_n2 tail vss rppd w=2.5u l=0.8u
xre_n3 em_n3 tail vss rppd w=2.5u l=0.8u
xre_n4 em_n4 tail vss rppd w=2.5u l=0.8u

* tail mirror, 1:40 from 100 uA
xm_ref tail_bias tail_bias vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u ; reference, 2 fingers of 5 um, one in each tail row
xm_tail tail tail_bias vss vss sg13_hv_nmos w=400u l=1u ng=80 as=82p ad=76p ps=472.8u pd=430.4u ; 80 fingers, 4 mA with 0.3 V left at 3.0 V
.ends gilbert_core
