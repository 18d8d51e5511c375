* IF clamp: back-to-back npn13G2 diodes across the IF outputs
.subckt if_clamp if_p if_n vss
xq_up1 if_p if_p if_n vss npn13G2 Nx=10 ; two Nx=10 a side, 30 mV less clamp voltage than one Nx=4
xq_up2 if_p if_p if_n vss npn13G2 Nx=10
xq_down1 if_n if_n if_p vss npn13G2 Nx=10
xq_down2 if_n if_n if_p vss npn13G2 Nx=10
.ends if_clamp
