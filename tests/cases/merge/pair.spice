* pair, extracted by Magic
.subckt pair a b vdd vss
X0 b a vss vss sg13_lv_nmos ad=0.5p pd=2u as=0.3p ps=1.6u w=1u l=0.5u pre_layout=0
X1 b a vss vss sg13_lv_nmos ad=0.6p pd=2.2u as=0.3p ps=1.6u w=1u l=0.5u pre_layout=0
X2 b a vdd vdd sg13_lv_pmos ad=0.9p pd=3.6u as=0.9p ps=3.6u w=3u l=0.5u pre_layout=0
X3 b a vss vss sg13_lv_nmos ad=0.5p pd=2u as=0.3p ps=1.6u w=1u l=0.5u pre_layout=0
X4 b a vdd vdd sg13_lv_pmos ad=0.9p pd=3.6u as=0.9p ps=3.6u w=3u l=0.5u pre_layout=0
X5 b a vss vss sg13_lv_nmos ad=0.6p pd=2.2u as=0.3p ps=1.6u w=1u l=0.5u pre_layout=0
X6 b a vdd vdd sg13_lv_pmos ad=0.9p pd=3.6u as=0.9p ps=3.6u w=3u l=0.5u pre_layout=0
X7 b a vdd vdd sg13_lv_pmos ad=0.9p pd=3.6u as=0.9p ps=3.6u w=3u l=0.5u pre_layout=0
X8 b a vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.8p ps=4.8u w=2u l=0.5u pre_layout=0
X9 vss a b vss sg13_lv_nmos ad=0.8p pd=4.8u as=0.4p ps=2.4u w=2u l=0.5u pre_layout=0
X10 vss vss vss vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.2p ps=1.2u w=1u l=0.5u pre_layout=0
X11 a vss cap_cmim l=10u w=10u
Cw0 a b 1.5f
Cw1 a vss 2e-15
Rfloat0 net_1_2 0 1e15
Cw2 net_1_2 vss 0.3f
.ends pair
