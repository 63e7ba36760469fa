* pair, extracted by Magic
.subckt pair a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=2p pd=10u as=3p ps=12u w=4u l=0.5u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=5p pd=20u as=7p ps=30u w=4u l=0.5u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=2p pd=10u as=3p ps=12u w=4u l=1u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=0.5n ps=3m w=4u l=0.5u pre_layout=0
X4 b vss vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X5 a vdd cap_cmim l=5u w=5u
X6 vss vss cap_cmim l=5u w=5u
X7 b g vss vdd sg13_lv_nmos ad=2p pd=10u as=3p ps=12u w=4u l=1u pre_layout=0
X8 a g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u m=2 pre_layout=0
Cw0 a b 1.5e-16
Cw1 a vss 2e-15
.ends pair
