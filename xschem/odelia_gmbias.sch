v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -20 0 1 {name=p1 lab=ibias}
C {devices/iopin.sym} 1380 -320 0 0 {name=p2 lab=ib_pre}
C {devices/iopin.sym} -100 -800 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -100 -770 0 1 {name=p4 lab=vss}
T {The cell has a zero-current state; the kick pulls it out whenever ibias is present.} -100 -900 0 0 0.3 0.3 {}
T {start-up} 0 -760 0 0 0.3 0.3 {}
T {core: I_u = n UT ln(8) / Rb} 560 -760 0 0 0.3 0.3 {}
T {output} 1200 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -600 0 1 {name=MPD w=25u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 80 -630 0 0 {name=l1 lab=vdd global=false}
T {detector: copy of MP1} 110 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -160 0 0 {name=MND w=1u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 80 -130 0 0 {name=l2 lab=vss global=false}
T {0.1 uA sink} 100 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -60 -270 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/gnd.sym} -60 -240 0 0 {name=l3 lab=vss global=false}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l4 lab=detect}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -380 0 0 {name=MPS w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 400 -380 0 0 {name=l5 lab=vdd global=false}
T {kick switch, small} 380 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -160 0 0 {name=MNK w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 360 -130 0 0 {name=l6 lab=vss global=false}
T {1 uA kick} 380 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 -230 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/gnd.sym} 440 -200 0 0 {name=l7 lab=vss global=false}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l8 lab=kick}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -600 0 0 {name=MP1 w=25u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 640 -630 0 0 {name=l9 lab=vdd global=false}
T {unit at preamp density} 650 -700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -520 0 1 {name=l10 lab=pgate}
C {sg13g2_pr/cap_cpara.sym} 780 -490 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/gnd.sym} 780 -460 0 0 {name=l11 lab=vss global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -160 0 1 {name=MN1 w=2u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 640 -130 0 0 {name=l12 lab=vss global=false}
T {strong inversion, long} 560 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 -600 0 0 {name=RB w=0.5e-6 l=47e-6 b=9 m=1 model=rppd body=vss spiceprefix=X}
C {devices/vdd.sym} 960 -630 0 0 {name=l13 lab=vdd global=false}
T {Rb ~241 kOhm, 10 x 0.5/47 um: retune l to centre A} 900 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1060 -490 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/gnd.sym} 1060 -460 0 0 {name=l14 lab=vss global=false}
C {devices/lab_pin.sym} 1160 -520 0 1 {name=l15 lab=source2}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -450 0 0 {name=MP2 w=200u l=2u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {K = 8 units, own well} 975 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -160 0 0 {name=MN2 w=2u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 960 -130 0 0 {name=l16 lab=vss global=false}
T {matched to MN1} 960 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -220 0 1 {name=l17 lab=ngate}
C {sg13g2_pr/cap_cpara.sym} 1080 -190 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/gnd.sym} 1080 -160 0 0 {name=l18 lab=vss global=false}
T {wire loads} 1120 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -160 0 0 {name=MN3 w=2u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 1260 -130 0 0 {name=l19 lab=vss global=false}
T {output copy 1:1} 1280 -100 0 0 0.2 0.2 {}
N 80 -600 40 -600 {}
N 40 -600 40 -630 {}
N 40 -630 80 -630 {}
N 80 -160 120 -160 {}
N 120 -160 120 -130 {}
N 120 -130 80 -130 {}
N 80 -570 80 -380 {lab=detect}
N 80 -380 80 -300 {lab=detect}
N 80 -300 80 -190 {lab=detect}
N 80 -300 -60 -300 {lab=detect}
N 80 -380 320 -380 {lab=detect}
N 360 -380 400 -380 {}
N 360 -160 400 -160 {}
N 400 -160 400 -130 {}
N 400 -130 360 -130 {}
N 360 -350 360 -260 {lab=kick}
N 360 -260 360 -190 {lab=kick}
N 360 -260 440 -260 {lab=kick}
N 440 -260 520 -260 {lab=kick}
N -100 -20 40 -20 {lab=ibias}
N 40 -20 320 -20 {lab=ibias}
N 40 -160 40 -20 {lab=ibias}
N 320 -160 320 -20 {lab=ibias}
N 640 -600 680 -600 {}
N 680 -600 680 -630 {}
N 680 -630 640 -630 {}
N 120 -600 160 -600 {lab=pgate}
N 160 -600 160 -520 {lab=pgate}
N 160 -520 360 -520 {lab=pgate}
N 360 -520 500 -520 {lab=pgate}
N 500 -520 600 -520 {lab=pgate}
N 600 -520 640 -520 {lab=pgate}
N 640 -520 780 -520 {lab=pgate}
N 780 -520 880 -520 {lab=pgate}
N 360 -520 360 -410 {lab=pgate}
N 600 -600 600 -520 {lab=pgate}
N 640 -570 640 -520 {lab=pgate}
N 640 -520 640 -190 {lab=pgate}
N 880 -520 880 -450 {lab=pgate}
N 880 -450 920 -450 {lab=pgate}
N 640 -160 600 -160 {}
N 600 -160 600 -130 {}
N 600 -130 640 -130 {}
N 960 -570 960 -520 {lab=source2}
N 960 -520 960 -480 {lab=source2}
N 960 -520 1060 -520 {lab=source2}
N 1060 -520 1160 -520 {lab=source2}
N 960 -450 1000 -450 {lab=source2}
N 1000 -450 1000 -480 {lab=source2}
N 1000 -480 960 -480 {lab=source2}
N 960 -420 960 -220 {lab=ngate}
N 960 -220 960 -190 {lab=ngate}
N 960 -160 1000 -160 {}
N 1000 -160 1000 -130 {}
N 1000 -130 960 -130 {}
N 680 -160 680 -220 {lab=ngate}
N 680 -220 800 -220 {lab=ngate}
N 800 -220 920 -220 {lab=ngate}
N 920 -220 960 -220 {lab=ngate}
N 960 -220 1080 -220 {lab=ngate}
N 1080 -220 1220 -220 {lab=ngate}
N 920 -160 920 -220 {lab=ngate}
N 1220 -160 1220 -220 {lab=ngate}
N 1260 -160 1300 -160 {}
N 1300 -160 1300 -130 {}
N 1300 -130 1260 -130 {}
N 1260 -190 1260 -320 {lab=ib_pre}
N 1260 -320 1380 -320 {lab=ib_pre}
