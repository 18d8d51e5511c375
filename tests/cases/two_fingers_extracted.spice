* two fingers of one device, the second turned round, and a capacitor
.subckt core d g s
X0 d g s s sg13_hv_nmos w=5u l=1u as=1.7p ad=0.95p ps=11.4u pd=5.76u
X1 s g d s sg13_hv_nmos w=5u l=1u as=0.95p ad=1.7p ps=5.76u pd=11.4u
C0 d s 1.5e-15
.ends
