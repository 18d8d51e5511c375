.subckt core d g s
xm_pair d g s s sg13_hv_nmos w=10u l=1u ng=2
.ends core
