* two fingers of an inverter NMOS, the second turned, with unequal junctions
.subckt cell a y vss
X0 y a vss vss sg13_lv_nmos ad=0.3p pd=2.0u as=0.5p ps=3.0u w=2.1u l=0.26u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=0.9p pd=5.0u as=0.1p ps=1.0u w=2.1u l=0.26u pre_layout=0
Cw0 y vss 2.5e-16
.ends cell
