v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -300 -230 0 0 {name=p2 lab=ib_gm1}
C {devices/iopin.sym} -300 -200 0 0 {name=p3 lab=ib_gm2}
C {devices/iopin.sym} -300 -170 0 0 {name=p4 lab=ib_bufp}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=ib_bufn}
C {devices/iopin.sym} -300 -110 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 1 {name=MND w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -120 1 0 {name=l1 sig_type=std_logic lab=ibias}
N -20 -30 -20 -60 {lab=ibias}
N -20 -60 -20 -120 {lab=ibias}
N -20 -60 40 -60 {lab=ibias}
N 40 -60 40 0 {lab=ibias}
N 40 0 20 0 {lab=ibias}
N 40 0 40 50 {lab=ibias}
C {devices/gnd.sym} -20 30 0 0 {name=l2 lab=vss global=false}
N -20 0 -40 0 {lab=vss}
C {devices/gnd.sym} -40 0 0 0 {name=l3 lab=vss global=false}
T {input diode: 2/8 um,
Vov ~0.2 V at 1 uA} -200 20 0 0 0.2 0.2 {}
N 40 50 160 50 {lab=ibias}
N 160 50 300 50 {lab=ibias}
N 300 50 440 50 {lab=ibias}
N 440 50 580 50 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 0 0 0 {name=MGM1 w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 160 0 160 50 {lab=ibias}
N 200 -30 200 -120 {lab=ib_gm1}
C {devices/lab_pin.sym} 200 -120 3 0 {name=l4 sig_type=std_logic lab=ib_gm1}
C {devices/gnd.sym} 200 30 0 0 {name=l5 lab=vss global=false}
N 200 0 220 0 {lab=vss}
C {devices/gnd.sym} 220 0 0 0 {name=l6 lab=vss global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MGM2 w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 300 0 300 50 {lab=ibias}
N 340 -30 340 -120 {lab=ib_gm2}
C {devices/lab_pin.sym} 340 -120 3 0 {name=l7 sig_type=std_logic lab=ib_gm2}
C {devices/gnd.sym} 340 30 0 0 {name=l8 lab=vss global=false}
N 340 0 360 0 {lab=vss}
C {devices/gnd.sym} 360 0 0 0 {name=l9 lab=vss global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=MBUFP w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 440 0 440 50 {lab=ibias}
N 480 -30 480 -120 {lab=ib_bufp}
C {devices/lab_pin.sym} 480 -120 3 0 {name=l10 sig_type=std_logic lab=ib_bufp}
C {devices/gnd.sym} 480 30 0 0 {name=l11 lab=vss global=false}
N 480 0 500 0 {lab=vss}
C {devices/gnd.sym} 500 0 0 0 {name=l12 lab=vss global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MBUFN w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 0 580 50 {lab=ibias}
N 620 -30 620 -120 {lab=ib_bufn}
C {devices/lab_pin.sym} 620 -120 3 0 {name=l13 sig_type=std_logic lab=ib_bufn}
C {devices/gnd.sym} 620 30 0 0 {name=l14 lab=vss global=false}
N 620 0 640 0 {lab=vss}
C {devices/gnd.sym} 640 0 0 0 {name=l15 lab=vss global=false}
T {1:1 copies, one a block, each its own mismatch draw;
every block sinks its 1 uA into a PMOS diode of its own} 160 90 0 0 0.2 0.2 {}
