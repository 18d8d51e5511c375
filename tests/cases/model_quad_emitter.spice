* quad emitter nets of a small extracted core
.subckt gilbert_core rfb_p rfb_n lob_p lob_n if_p if_n tail_bias vdda vss
xq_sw1 if_p lob_p col_p vss npn13G2 nx=4
xq_rf_p col_p rfb_p em_p vss npn13g2 nx=4
xre_p em_p tail vss rppd l=0.8u w=10u b=0
Cw0 col_p vss 4f
Cw1 col_p if_p 1e-15
Cw2 col_p col_n 0.5f
Cw3 col_n vss 2f
Cw4 if_p vss 6f
.ends gilbert_core

.subckt other col_p col_n vss
C1 col_p vss 1p
.ends other
