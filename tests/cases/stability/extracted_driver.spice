* driver loop of one core node as Magic extracts it: flat, gate fingers apart, wiring capacitors
.subckt core vdd vss vbnl d1 s1
X0 vdd d1 e1 vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=4u pre_layout=0
X1 e1 vbnl vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=8u pre_layout=0
X2 vss vbnl e1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=8u pre_layout=0
X3 s1 e1 sa1 vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=10u pre_layout=0
X4 sa1 e1 vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=10u pre_layout=0
X5 d1 vss cap_cmim l=7u w=7u
Cw0 d1 e1 2.63128e-15
Cw1 e1 sa1 3.39015e-15
Cw2 e1 vss 1.49429e-14
Cw3 d1 vss 4.1f
.ends core
