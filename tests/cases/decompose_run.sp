* run deck of the small pair
.option seed=3
.include cells.spice
xpair in_p in_n rf if vdda 0 pair
xm_load if if 0 0 sg13_hv_pmos w=2u l=1u
rload if vdda 10k
.control
set num_threads=1
tran 2p 70n 0 5p
.endc
.end
