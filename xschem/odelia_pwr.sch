v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -60 0 0 {name=MPI0 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 120 -90 0 0 {name=l1 lab=vddc global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 60 0 0 {name=MNI0 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 120 90 0 0 {name=l2 lab=vss global=false}
C {sg13g2_pr/cap_cpara.sym} 180 30 0 0 {name=CI0 model=cparasitic C=2f spiceprefix=X}
C {devices/gnd.sym} 180 60 0 0 {name=l3 lab=vss global=false}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 lab=inverted0}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MPL0 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 320 -130 0 0 {name=l5 lab=vdd global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MKL0 w=0.3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 320 130 0 0 {name=l6 lab=vss global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 100 0 1 {name=MNL0 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 520 130 0 0 {name=l7 lab=vss global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 100 0 0 {name=MNR0 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 660 130 0 0 {name=l8 lab=vss global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 100 0 1 {name=MKR0 w=0.3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 860 130 0 0 {name=l9 lab=vss global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -100 0 1 {name=MPR0 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 860 -130 0 0 {name=l10 lab=vdd global=false}
C {sg13g2_pr/cap_cpara.sym} 420 50 0 0 {name=CR0 model=cparasitic C=2f spiceprefix=X}
C {devices/gnd.sym} 420 80 0 0 {name=l11 lab=vss global=false}
C {devices/lab_pin.sym} 420 20 0 0 {name=l12 lab=shiftedb0}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l13 lab=shifted0}
C {sg13g2_pr/cap_cpara.sym} 980 30 0 0 {name=CL0 model=cparasitic C=2f spiceprefix=X}
C {devices/gnd.sym} 980 60 0 0 {name=l14 lab=vss global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -60 0 0 {name=MPA0 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 1100 -90 0 0 {name=l15 lab=vdd global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 60 0 0 {name=MNA0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 1100 90 0 0 {name=l16 lab=vss global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -60 0 0 {name=MPB0 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 1300 -90 0 0 {name=l17 lab=vdd global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 60 0 0 {name=MNB0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 1300 90 0 0 {name=l18 lab=vss global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 440 0 0 {name=MPI1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 120 410 0 0 {name=l19 lab=vddc global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 560 0 0 {name=MNI1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 120 590 0 0 {name=l20 lab=vss global=false}
C {sg13g2_pr/cap_cpara.sym} 180 530 0 0 {name=CI1 model=cparasitic C=2f spiceprefix=X}
C {devices/gnd.sym} 180 560 0 0 {name=l21 lab=vss global=false}
C {devices/lab_pin.sym} 180 500 0 0 {name=l22 lab=inverted1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MPL1 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 320 370 0 0 {name=l23 lab=vdd global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MKL1 w=0.3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 320 630 0 0 {name=l24 lab=vss global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 600 0 1 {name=MNL1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 520 630 0 0 {name=l25 lab=vss global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 600 0 0 {name=MNR1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 660 630 0 0 {name=l26 lab=vss global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 600 0 1 {name=MKR1 w=0.3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 860 630 0 0 {name=l27 lab=vss global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 400 0 1 {name=MPR1 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 860 370 0 0 {name=l28 lab=vdd global=false}
C {sg13g2_pr/cap_cpara.sym} 420 550 0 0 {name=CR1 model=cparasitic C=2f spiceprefix=X}
C {devices/gnd.sym} 420 580 0 0 {name=l29 lab=vss global=false}
C {devices/lab_pin.sym} 420 520 0 0 {name=l30 lab=shiftedb1}
C {devices/lab_pin.sym} 320 480 0 0 {name=l31 lab=shifted1}
C {sg13g2_pr/cap_cpara.sym} 980 530 0 0 {name=CL1 model=cparasitic C=2f spiceprefix=X}
C {devices/gnd.sym} 980 560 0 0 {name=l32 lab=vss global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 440 0 0 {name=MPA1 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 1100 410 0 0 {name=l33 lab=vdd global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 560 0 0 {name=MNA1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 1100 590 0 0 {name=l34 lab=vss global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 440 0 0 {name=MPB1 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 1300 410 0 0 {name=l35 lab=vdd global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 560 0 0 {name=MNB1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 1300 590 0 0 {name=l36 lab=vss global=false}
C {devices/iopin.sym} -40 0 0 1 {name=p1 lab=pwr0}
C {devices/iopin.sym} -40 500 0 1 {name=p2 lab=pwr1}
C {devices/iopin.sym} 1380 130 0 0 {name=p3 lab=en1}
C {devices/iopin.sym} 1380 0 0 0 {name=p4 lab=en1b}
C {devices/iopin.sym} 1380 500 0 0 {name=p5 lab=en2}
C {devices/iopin.sym} 1380 630 0 0 {name=p6 lab=en2b}
C {devices/iopin.sym} -40 940 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -40 970 0 1 {name=p8 lab=vddc}
C {devices/iopin.sym} -40 1000 0 1 {name=p9 lab=vss}
T {pwr0 to en1 = not pwr0, en1b} -40 -250 0 0 0.3 0.3 {}
T {vddc inverter,
one gate load} 40 -190 0 0 0.2 0.2 {}
T {weak loads, ~19 uA} 480 -140 0 0 0.2 0.2 {}
T {keepers, as weak as the loads} 260 220 0 0 0.2 0.2 {}
T {pull-downs, 4x the loads:
flip from vddc 0.87 V} 620 220 0 0 0.2 0.2 {}
T {drivers: 0.3 pF in ~3 ns,
p twice n} 1060 -190 0 0 0.2 0.2 {}
T {pwr1 to en2 = pwr1, en2b} -40 250 0 0 0.3 0.3 {}
T {vddc inverter,
one gate load} 40 310 0 0 0.2 0.2 {}
T {weak loads, ~19 uA} 480 360 0 0 0.2 0.2 {}
T {keepers, as weak as the loads} 260 720 0 0 0.2 0.2 {}
T {pull-downs, 4x the loads:
flip from vddc 0.87 V} 620 720 0 0 0.2 0.2 {}
T {drivers: 0.3 pF in ~3 ns,
p twice n} 1060 310 0 0 0.2 0.2 {}
T {Keepers hold the low node while vddc is absent: without them PMOS leakage lifts it
(1.1 V within 2 s at ff, 0 C) and the drivers draw ~130 uA from vdd.} 250 1020 0 0 0.25 0.25 {}
N -40 0 60 0 {}
N 60 0 60 -60 {}
N 60 -60 80 -60 {}
N 60 0 60 60 {}
N 60 60 80 60 {}
N 120 -60 140 -60 {}
N 140 -60 140 -90 {}
N 140 -90 120 -90 {}
N 120 60 140 60 {}
N 140 60 140 90 {}
N 140 90 120 90 {}
N 120 -30 120 0 {}
N 120 0 120 30 {}
N 120 0 180 0 {}
N 180 0 220 0 {}
N 220 0 220 170 {}
N 220 170 580 170 {}
N 580 170 580 100 {}
N 580 100 560 100 {}
N 60 60 60 200 {}
N 60 200 600 200 {}
N 600 200 600 100 {}
N 600 100 620 100 {}
N 320 -100 340 -100 {}
N 340 -100 340 -130 {}
N 340 -130 320 -130 {}
N 320 100 340 100 {}
N 340 100 340 130 {}
N 340 130 320 130 {}
N 520 100 500 100 {}
N 500 100 500 130 {}
N 500 130 520 130 {}
N 660 100 680 100 {}
N 680 100 680 130 {}
N 680 130 660 130 {}
N 860 100 840 100 {}
N 840 100 840 130 {}
N 840 130 860 130 {}
N 860 -100 840 -100 {}
N 840 -100 840 -130 {}
N 840 -130 860 -130 {}
N 280 -100 260 -100 {}
N 260 -100 260 20 {}
N 260 20 260 100 {}
N 260 100 280 100 {}
N 320 -70 320 -20 {}
N 320 -20 320 70 {}
N 320 70 520 70 {}
N 900 -100 920 -100 {}
N 920 -100 920 -20 {}
N 920 -20 920 0 {}
N 920 0 920 100 {}
N 920 100 900 100 {}
N 860 -70 860 20 {}
N 860 20 860 70 {}
N 860 70 660 70 {}
N 320 -20 920 -20 {}
N 260 20 420 20 {}
N 420 20 860 20 {}
N 920 0 980 0 {}
N 980 0 1040 0 {}
N 1040 0 1040 -60 {}
N 1040 -60 1060 -60 {}
N 1040 0 1040 60 {}
N 1040 60 1060 60 {}
N 1100 -60 1120 -60 {}
N 1120 -60 1120 -90 {}
N 1120 -90 1100 -90 {}
N 1100 60 1120 60 {}
N 1120 60 1120 90 {}
N 1120 90 1100 90 {}
N 1100 -30 1100 0 {}
N 1100 0 1100 30 {}
N 1100 0 1240 0 {}
N 1240 0 1240 -60 {}
N 1240 -60 1260 -60 {}
N 1240 0 1240 60 {}
N 1240 60 1260 60 {}
N 1240 60 1240 130 {}
N 1240 130 1380 130 {}
N 1300 -60 1320 -60 {}
N 1320 -60 1320 -90 {}
N 1320 -90 1300 -90 {}
N 1300 60 1320 60 {}
N 1320 60 1320 90 {}
N 1320 90 1300 90 {}
N 1300 -30 1300 0 {}
N 1300 0 1300 30 {}
N 1300 0 1380 0 {}
N -40 500 60 500 {}
N 60 500 60 440 {}
N 60 440 80 440 {}
N 60 500 60 560 {}
N 60 560 80 560 {}
N 120 440 140 440 {}
N 140 440 140 410 {}
N 140 410 120 410 {}
N 120 560 140 560 {}
N 140 560 140 590 {}
N 140 590 120 590 {}
N 120 470 120 500 {}
N 120 500 120 530 {}
N 120 500 180 500 {}
N 180 500 220 500 {}
N 220 500 220 670 {}
N 220 670 580 670 {}
N 580 670 580 600 {}
N 580 600 560 600 {}
N 60 560 60 700 {}
N 60 700 600 700 {}
N 600 700 600 600 {}
N 600 600 620 600 {}
N 320 400 340 400 {}
N 340 400 340 370 {}
N 340 370 320 370 {}
N 320 600 340 600 {}
N 340 600 340 630 {}
N 340 630 320 630 {}
N 520 600 500 600 {}
N 500 600 500 630 {}
N 500 630 520 630 {}
N 660 600 680 600 {}
N 680 600 680 630 {}
N 680 630 660 630 {}
N 860 600 840 600 {}
N 840 600 840 630 {}
N 840 630 860 630 {}
N 860 400 840 400 {}
N 840 400 840 370 {}
N 840 370 860 370 {}
N 280 400 260 400 {}
N 260 400 260 520 {}
N 260 520 260 600 {}
N 260 600 280 600 {}
N 320 430 320 480 {}
N 320 480 320 570 {}
N 320 570 520 570 {}
N 900 400 920 400 {}
N 920 400 920 480 {}
N 920 480 920 500 {}
N 920 500 920 600 {}
N 920 600 900 600 {}
N 860 430 860 520 {}
N 860 520 860 570 {}
N 860 570 660 570 {}
N 320 480 920 480 {}
N 260 520 420 520 {}
N 420 520 860 520 {}
N 920 500 980 500 {}
N 980 500 1040 500 {}
N 1040 500 1040 440 {}
N 1040 440 1060 440 {}
N 1040 500 1040 560 {}
N 1040 560 1060 560 {}
N 1100 440 1120 440 {}
N 1120 440 1120 410 {}
N 1120 410 1100 410 {}
N 1100 560 1120 560 {}
N 1120 560 1120 590 {}
N 1120 590 1100 590 {}
N 1100 470 1100 500 {}
N 1100 500 1100 530 {}
N 1100 500 1240 500 {}
N 1240 500 1240 440 {}
N 1240 440 1260 440 {}
N 1240 500 1240 560 {}
N 1240 560 1260 560 {}
N 1240 560 1240 630 {}
N 1240 630 1380 630 {}
N 1300 440 1320 440 {}
N 1320 440 1320 410 {}
N 1320 410 1300 410 {}
N 1300 560 1320 560 {}
N 1320 560 1320 590 {}
N 1320 590 1300 590 {}
N 1300 470 1300 500 {}
N 1300 500 1300 530 {}
N 1300 500 1380 500 {}
