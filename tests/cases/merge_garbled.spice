.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=1q pd=4u as=2p ps=6u w=5u l=0.45u
.ends
