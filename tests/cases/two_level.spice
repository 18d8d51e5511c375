* two levels of cells for the npn probe walk
.subckt leaf a b vss
xq1 a b mid vss npn13G2 Nx=4 ; inner emitter
xr mid vss vss rppd w=1u l=1u
.ends leaf
.subckt mixer vdda vss out
xleft vdda out vss leaf
xright out vss vss leaf
.ends mixer
