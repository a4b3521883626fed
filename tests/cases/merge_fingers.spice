* two fingers of one device, one drawn source first, a dummy on vdd, a lone device, a wire capacitor,
* an rppd whose body node r1 joins no device, and a tied node a2 that a device names
.subckt cell a b g vdd vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=5u l=0.45u pre_layout=0
X2 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
X3 a vss b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
Cw0 a b 1.5e-15
X4 a b vss rppd l=10u w=0.5u
Cw1 r1 vss 2e-15
Cw2 r1 a 1e-16
Cw3 a2 vss 1e-15
X5 a2 g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
Rfloat0 r1 0 1e15
Rfloat1 a2 0 1e15
.ends
