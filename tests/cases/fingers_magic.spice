* pair, extracted by Magic
.subckt pair a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=1u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=7p pd=12u as=11p ps=14u
+ w=2u l=1u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
C0 a vss 1.5f
.ends pair
