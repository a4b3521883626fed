* two fingers of one device, one drawn source first, a dummy on vdd, a lone device, a wire capacitor
.subckt cell a b g vdd vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=5u l=0.45u pre_layout=0
X2 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
X3 a vss b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
Cw0 a b 1.5e-15
.ends
