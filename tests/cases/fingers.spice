* two stacked pairs in Magic's form, one device a finger
.subckt pair in out bias vdd vss
X0 out in tail vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 tail in out vss sg13_hv_nmos ad=3p pd=7u as=5p ps=9u w=2u l=0.5u pre_layout=0
X2 out in tail vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=2u l=0.5u pre_layout=0
X3 tail in out vss sg13_hv_nmos ad=3p pd=7u as=5p
+ ps=9u w=2u l=0.5u pre_layout=0
X4 tail bias mid vss sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=2u pre_layout=0
X5 mid bias vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=2u pre_layout=0
X6 out in tail vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=2u l=1u pre_layout=0
X7 vdd bias out vdd sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=1u pre_layout=0
X8 out bias vdd vdd sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=1u pre_layout=0
X9 in out cap_cmim l=10u w=10u
Cw0 in out 1.5e-15
Cw1 tail vss 2.25e-16
Cw2 mid vss 3e-17
Cw3 out vss 4.5f
.ends pair
