v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 130 {}
L 4 60 130 -60 130 {}
L 4 -60 130 -60 -10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=inp dir=inout}
T {inp} -55 4 0 0 0.2 0.2 {}
B 5 -62.5 27.5 -57.5 32.5 {name=inn dir=inout}
T {inn} -55 24 0 0 0.2 0.2 {}
B 5 -62.5 47.5 -57.5 52.5 {name=out dir=inout}
T {out} -55 44 0 0 0.2 0.2 {}
B 5 -62.5 67.5 -57.5 72.5 {name=ib dir=inout}
T {ib} -55 64 0 0 0.2 0.2 {}
B 5 -62.5 87.5 -57.5 92.5 {name=vdd dir=inout}
T {vdd} -55 84 0 0 0.2 0.2 {}
B 5 -62.5 107.5 -57.5 112.5 {name=vss dir=inout}
T {vss} -55 104 0 0 0.2 0.2 {}
T {@symname} -55 135 0 0 0.25 0.25 {}
T {@name} 65 -25 0 0 0.2 0.2 {}
