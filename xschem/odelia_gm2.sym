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
L 4 60 -10 60 190 {}
L 4 60 190 -60 190 {}
L 4 -60 190 -60 -10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=ap dir=inout}
T {ap} -55 4 0 0 0.2 0.2 {}
B 5 -62.5 27.5 -57.5 32.5 {name=an dir=inout}
T {an} -55 24 0 0 0.2 0.2 {}
B 5 -62.5 47.5 -57.5 52.5 {name=bp dir=inout}
T {bp} -55 44 0 0 0.2 0.2 {}
B 5 -62.5 67.5 -57.5 72.5 {name=bn dir=inout}
T {bn} -55 64 0 0 0.2 0.2 {}
B 5 -62.5 87.5 -57.5 92.5 {name=c2p dir=inout}
T {c2p} -55 84 0 0 0.2 0.2 {}
B 5 -62.5 107.5 -57.5 112.5 {name=c2n dir=inout}
T {c2n} -55 104 0 0 0.2 0.2 {}
B 5 -62.5 127.5 -57.5 132.5 {name=ib dir=inout}
T {ib} -55 124 0 0 0.2 0.2 {}
B 5 -62.5 147.5 -57.5 152.5 {name=vdd dir=inout}
T {vdd} -55 144 0 0 0.2 0.2 {}
B 5 -62.5 167.5 -57.5 172.5 {name=vss dir=inout}
T {vss} -55 164 0 0 0.2 0.2 {}
T {@symname} -55 195 0 0 0.25 0.25 {}
T {@name} 65 -25 0 0 0.2 0.2 {}
