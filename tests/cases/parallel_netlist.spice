* three fingers, one turned, a dummy, two caps in parallel and a wire
.subckt cell a y vdd vss
X0 y a vss vss sg13_lv_nmos ad=0.4p pd=2.5u as=0.7p ps=4.9u w=2.1u l=0.26u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=0.4p pd=2.5u as=0.4p ps=2.5u w=2.1u l=0.26u pre_layout=0
X2 y a vss vss sg13_lv_nmos ad=0.4p pd=2.5u as=0.1p ps=1.0u w=2.1u l=0.26u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.4p pd=2.5u as=0.4p ps=2.5u w=2.1u l=0.26u pre_layout=0
X4 y vdd cap_cmim w=3.6u l=3.4u
X5 y vdd cap_cmim w=3.6u l=3.4u
X6 y a vdd vdd sg13_lv_pmos ad=0.8p pd=4.6u as=0.8p ps=4.6u w=4.2u l=0.26u pre_layout=0
Cw0 a vss 1.5e-16
Cw1 y vss 2.5e-16
.ends cell
