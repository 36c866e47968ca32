* pair, extracted by Magic
.subckt pair a b out bias vdd vss
X0 tail a out vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
X1 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=2u l=1u pre_layout=0
X2 out a tail vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
X3 tail b vdd vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
X4 tail bias vss vss sg13_hv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=2u pre_layout=0
X5 out vss cap_cmim l=5u w=5u
.ends pair
Cw0 out vss 1.5e-15
