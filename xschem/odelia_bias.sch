v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {odelia_bias: the 1 uA from the ibias pin into an NMOS diode, copied 1:1 to each block's ib pin.
Every current in the amplifier is mirrored from ibias; nothing is self-biased, so there is no start-up state.
Each block takes its ib into a PMOS diode of its own, so ib sits 0.9-1.2 V below vdd, far above
the 0.3 V these outputs need.} -200 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=ib_pre}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=ib_gm1}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=ib_gm2}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=ib_bufp}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=ib_bufn}
C {devices/iopin.sym} -200 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MND w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
T {input diode: W/L = 2/8, Vov ~0.2 V at 1 uA in strong inversion, so the
copies follow it closely; L = 8 um for output resistance} 60 -330 0 0 0.2 0.2 {}
T {outputs: each the same 2/8 device, one instance per block so each draws its own mismatch} 0 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -100 0 0 {name=MO1 w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -130 0 0 {name=lo1d lab=ib_pre}
C {devices/lab_pin.sym} 100 -100 0 0 {name=lo1g lab=ibias}
C {devices/lab_pin.sym} 140 -70 0 0 {name=lo1s lab=vss}
C {devices/lab_pin.sym} 140 -100 0 0 {name=lo1b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -100 0 0 {name=MO2 w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -130 0 0 {name=lo2d lab=ib_gm1}
C {devices/lab_pin.sym} 220 -100 0 0 {name=lo2g lab=ibias}
C {devices/lab_pin.sym} 260 -70 0 0 {name=lo2s lab=vss}
C {devices/lab_pin.sym} 260 -100 0 0 {name=lo2b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -100 0 0 {name=MO3 w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -130 0 0 {name=lo3d lab=ib_gm2}
C {devices/lab_pin.sym} 340 -100 0 0 {name=lo3g lab=ibias}
C {devices/lab_pin.sym} 380 -70 0 0 {name=lo3s lab=vss}
C {devices/lab_pin.sym} 380 -100 0 0 {name=lo3b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -100 0 0 {name=MO4 w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 0 {name=lo4d lab=ib_bufp}
C {devices/lab_pin.sym} 460 -100 0 0 {name=lo4g lab=ibias}
C {devices/lab_pin.sym} 500 -70 0 0 {name=lo4s lab=vss}
C {devices/lab_pin.sym} 500 -100 0 0 {name=lo4b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MO5 w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=lo5d lab=ib_bufn}
C {devices/lab_pin.sym} 580 -100 0 0 {name=lo5g lab=ibias}
C {devices/lab_pin.sym} 620 -70 0 0 {name=lo5s lab=vss}
C {devices/lab_pin.sym} 620 -100 0 0 {name=lo5b lab=vss}
