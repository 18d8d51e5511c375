* Level shifter from vddl to vdda, cross-coupled hv PMOS loads
.subckt level_up a y y_b vdda vddl vss

* input inverter
xm_inv_n a_b a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, drives only one pull-down
xm_inv_p a_b a vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges

* pull-downs
xm_pull_y_b y_b a vss vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u ; strong hv pull-down, wins against the PMOS with 1.08 V on its gate
xm_pull_y y a_b vss vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u ; matched to xm_pull_y_b

* cross-coupled loads
xm_load_y y y_b vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak and long so the pull-downs can flip it
xm_load_y_b y_b y vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xm_load_y
.ends level_up
