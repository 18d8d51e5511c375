* Offset DAC: 6-bit binary current steering into the IF loads, with wake bleed
.subckt offset_dac trim0 trim1 trim2 trim3 trim4 trim5 trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b
+ bleed bias_in bleed_in if_p if_n vdda vss

* reference, 20 uA into 12 units
xm_ref bias_in bias_in vss vss sg13_hv_nmos w=48u l=4u ng=12 as=10.3p ad=9.12p ps=61.2u pd=52.6u ; unit 4/4 um, 1.67 uA, 3 % matching a unit

* binary sources
xm_src0 src0 bias_in vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 unit
xm_src1 src1 bias_in vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; 2 units
xm_src2 src2 bias_in vss vss sg13_hv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; 4 units
xm_src3 src3 bias_in vss vss sg13_hv_nmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u ; 8 units
xm_src4 src4 bias_in vss vss sg13_hv_nmos w=64u l=4u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u ; 16 units
xm_src5 src5 bias_in vss vss sg13_hv_nmos w=128u l=4u ng=32 as=25.5p ad=24.3p ps=149u pd=140u ; 32 units

* steering, set bit sinks from if_p
xm_p0 if_p trim0 src0 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; switches only, 50 uA at most
xm_n0 if_n trim0_b src0 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_p1 if_p trim1 src1 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_n1 if_n trim1_b src1 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_p2 if_p trim2 src2 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_n2 if_n trim2_b src2 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_p3 if_p trim3 src3 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_n3 if_n trim3_b src3 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_p4 if_p trim4 src4 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_n4 if_n trim4_b src4 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_p5 if_p trim5 src5 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_n5 if_n trim5_b src5 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wake bleed, 1 mA from each IF node
xm_bleed_ref bleed_in bleed_in vss vss sg13_hv_nmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u ; 50 uA reference
xm_bleed_src_p bleed_p bleed_in vss vss sg13_hv_nmos w=100u l=1u ng=40 as=19.8p ad=19p ps=121u pd=115u ; 1:20, 1 mA
xm_bleed_src_n bleed_n bleed_in vss vss sg13_hv_nmos w=100u l=1u ng=40 as=19.8p ad=19p ps=121u pd=115u
xm_bleed_sw_p if_p bleed bleed_p vss sg13_hv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u ; 0.1 V at 1 mA
xm_bleed_sw_n if_n bleed bleed_n vss sg13_hv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
.ends offset_dac
