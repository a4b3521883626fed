v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1700 -1000 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} -1700 -970 0 0 {name=p2 lab=an}
C {devices/iopin.sym} -1700 -940 0 0 {name=p3 lab=bp}
C {devices/iopin.sym} -1700 -910 0 0 {name=p4 lab=bn}
C {devices/iopin.sym} -1700 -880 0 0 {name=p5 lab=pop}
C {devices/iopin.sym} -1700 -850 0 0 {name=p6 lab=pon}
C {devices/iopin.sym} -1700 -820 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -1700 -790 0 0 {name=p8 lab=en1}
C {devices/iopin.sym} -1700 -760 0 0 {name=p9 lab=en1b}
C {devices/iopin.sym} -1700 -730 0 0 {name=p10 lab=en2}
C {devices/iopin.sym} -1700 -700 0 0 {name=p11 lab=en2b}
C {devices/iopin.sym} -1700 -670 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -1700 -640 0 0 {name=p13 lab=vss}
T {bias: tail gate lines} -1180 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -880 0 1 {name=MPD w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1120 -880 -1160 -880 {}
N -1160 -880 -1160 -910 {}
N -1160 -910 -1120 -910 {}
C {devices/vdd.sym} -1120 -910 0 0 {name=l1 lab=vdd global=false}
N -1120 -850 -1120 -820 {}
N -1080 -880 -1080 -820 {}
N -1120 -820 -1080 -820 {}
N -1120 -820 -1120 -680 {}
C {devices/lab_pin.sym} -1120 -680 0 0 {name=l2 sig_type=std_logic lab=ib}
T {diode: one tail finger,} -1380 -900 0 0 0.2 0.2 {}
T {0.375 uA from ib} -1380 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 -880 0 0 {name=MPULL2 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -940 -880 -900 -880 {}
N -900 -880 -900 -910 {}
N -900 -910 -940 -910 {}
C {devices/vdd.sym} -940 -910 0 0 {name=l3 lab=vdd global=false}
C {devices/lab_pin.sym} -980 -880 0 0 {name=l4 sig_type=std_logic lab=en1}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 -740 0 0 {name=MPASS2 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -940 -850 -940 -800 {}
N -940 -800 -940 -770 {}
N -940 -800 -880 -800 {}
C {devices/lab_pin.sym} -880 -800 0 1 {name=l5 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} -980 -740 0 0 {name=l6 sig_type=std_logic lab=en1b}
N -940 -740 -900 -740 {}
C {devices/lab_pin.sym} -900 -740 0 1 {name=l7 sig_type=std_logic lab=vdd}
N -940 -710 -940 -680 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -770 -880 0 0 {name=MPULL3 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -750 -880 -710 -880 {}
N -710 -880 -710 -910 {}
N -710 -910 -750 -910 {}
C {devices/vdd.sym} -750 -910 0 0 {name=l8 lab=vdd global=false}
C {devices/lab_pin.sym} -790 -880 0 0 {name=l9 sig_type=std_logic lab=en2}
C {sg13g2_pr/sg13_hv_pmos.sym} -770 -740 0 0 {name=MPASS3 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -750 -850 -750 -800 {}
N -750 -800 -750 -770 {}
N -750 -800 -690 -800 {}
C {devices/lab_pin.sym} -690 -800 0 1 {name=l10 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} -790 -740 0 0 {name=l11 sig_type=std_logic lab=en2b}
N -750 -740 -710 -740 {}
C {devices/lab_pin.sym} -710 -740 0 1 {name=l12 sig_type=std_logic lab=vdd}
N -750 -710 -750 -680 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -880 0 0 {name=MPULL4 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -560 -880 -520 -880 {}
N -520 -880 -520 -910 {}
N -520 -910 -560 -910 {}
C {devices/vdd.sym} -560 -910 0 0 {name=l13 lab=vdd global=false}
C {devices/lab_pin.sym} -600 -880 0 0 {name=l14 sig_type=std_logic lab=en2}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -740 0 0 {name=MPASS4 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -560 -850 -560 -800 {}
N -560 -800 -560 -770 {}
N -560 -800 -500 -800 {}
C {devices/lab_pin.sym} -500 -800 0 1 {name=l15 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} -600 -740 0 0 {name=l16 sig_type=std_logic lab=en2b}
N -560 -740 -520 -740 {}
C {devices/lab_pin.sym} -520 -740 0 1 {name=l17 sig_type=std_logic lab=vdd}
N -560 -710 -560 -680 {}
N -1120 -680 -940 -680 {}
N -940 -680 -750 -680 {}
N -750 -680 -560 -680 {}
T {switches: 1/1 um, no dc current} -980 -650 0 0 0.2 0.2 {}
T {off unit: tail gates at vdd} -980 -630 0 0 0.2 0.2 {}
T {unit 1: always on} -60 -1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -940 0 0 {name=MTA1 w=2u l=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
N 240 -940 280 -940 {}
N 280 -940 280 -970 {}
N 280 -970 240 -970 {}
C {devices/vdd.sym} 240 -970 0 0 {name=l18 lab=vdd global=false}
C {devices/lab_pin.sym} 200 -940 0 0 {name=l19 sig_type=std_logic lab=ib}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -760 0 0 {name=MTB1 w=2u l=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
N 240 -760 280 -760 {}
N 280 -760 280 -790 {}
N 280 -790 240 -790 {}
C {devices/vdd.sym} 240 -790 0 0 {name=l20 lab=vdd global=false}
C {devices/lab_pin.sym} 200 -760 0 0 {name=l21 sig_type=std_logic lab=ib}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -940 0 0 {name=MHOLDA1 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 80 -940 120 -940 {}
N 120 -940 120 -970 {}
N 120 -970 80 -970 {}
C {devices/vdd.sym} 80 -970 0 0 {name=l22 lab=vdd global=false}
C {devices/lab_pin.sym} 40 -940 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -760 0 0 {name=MHOLDB1 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 80 -760 120 -760 {}
N 120 -760 120 -790 {}
N 120 -790 80 -790 {}
C {devices/vdd.sym} 80 -790 0 0 {name=l24 lab=vdd global=false}
C {devices/lab_pin.sym} 40 -760 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -600 0 0 {name=MA2_1 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N -20 -600 20 -600 {}
N 20 -600 20 -630 {}
N 20 -630 -20 -630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -600 0 0 {name=MB2_1 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 160 -600 200 -600 {}
N 200 -600 200 -630 {}
N 200 -630 160 -630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -600 0 1 {name=MB1_1 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 -600 280 -600 {}
N 280 -600 280 -630 {}
N 280 -630 320 -630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -600 0 1 {name=MA1_1 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 -600 460 -600 {}
N 460 -600 460 -630 {}
N 460 -630 500 -630 {}
C {devices/lab_pin.sym} -60 -600 0 0 {name=l26 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 120 -600 0 0 {name=l27 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 360 -600 0 1 {name=l28 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 540 -600 0 1 {name=l29 sig_type=std_logic lab=ap}
N -20 -630 -20 -860 {}
N -20 -860 80 -860 {}
N 80 -860 240 -860 {}
N 240 -860 500 -860 {}
N 500 -860 500 -630 {}
N 240 -910 240 -860 {}
N 80 -910 80 -860 {}
C {devices/lab_pin.sym} -20 -860 0 0 {name=l30 sig_type=std_logic lab=sa1}
N 160 -630 160 -680 {}
N 160 -680 240 -680 {}
N 240 -680 320 -680 {}
N 320 -680 320 -630 {}
N 240 -730 240 -680 {}
N 80 -730 80 -680 {}
N 80 -680 160 -680 {}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l31 sig_type=std_logic lab=sb1}
N -20 -570 -20 -540 {}
N -20 -540 70 -540 {}
N 70 -540 160 -540 {}
N 160 -540 160 -570 {}
N 320 -570 320 -540 {}
N 320 -540 410 -540 {}
N 410 -540 500 -540 {}
N 500 -540 500 -570 {}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l32 sig_type=std_logic lab=drainp1}
C {devices/lab_pin.sym} 500 -540 0 1 {name=l33 sig_type=std_logic lab=drainn1}
C {sg13g2_pr/sg13_hv_pmos.sym} 50 -510 0 0 {name=MDP1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 30 -510 0 0 {name=l34 sig_type=std_logic lab=vss}
N 70 -510 110 -510 {}
C {devices/lab_pin.sym} 110 -510 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 -510 0 1 {name=MDN1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 450 -510 0 1 {name=l36 sig_type=std_logic lab=vss}
N 410 -510 370 -510 {}
C {devices/lab_pin.sym} 370 -510 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 70 -400 0 0 {name=RLP1 w=0.5u l=1020u model=rppd body=vss spiceprefix=X b=0 m=1}
N 70 -480 70 -455 {}
N 70 -455 70 -430 {}
N 70 -455 10 -455 {}
C {devices/lab_pin.sym} 10 -455 0 0 {name=l38 sig_type=std_logic lab=pop}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 -310 0 0 {name=MSP1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 70 -310 110 -310 {}
N 110 -310 110 -280 {}
N 110 -280 70 -280 {}
C {devices/lab_pin.sym} 30 -310 0 0 {name=l39 sig_type=std_logic lab=vdd}
N 70 -370 70 -355 {}
N 70 -355 70 -340 {}
C {devices/lab_pin.sym} 70 -355 0 0 {name=l40 sig_type=std_logic lab=sharep1}
C {devices/gnd.sym} 70 -280 0 0 {name=l41 lab=vss global=false}
C {sg13g2_pr/rppd.sym} 410 -400 0 0 {name=RLN1 w=0.5u l=1020u model=rppd body=vss spiceprefix=X b=0 m=1}
N 410 -480 410 -455 {}
N 410 -455 410 -430 {}
N 410 -455 470 -455 {}
C {devices/lab_pin.sym} 470 -455 0 1 {name=l42 sig_type=std_logic lab=pon}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 -310 0 1 {name=MSN1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 410 -310 370 -310 {}
N 370 -310 370 -280 {}
N 370 -280 410 -280 {}
C {devices/lab_pin.sym} 450 -310 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 410 -370 410 -355 {}
N 410 -355 410 -340 {}
C {devices/lab_pin.sym} 410 -355 0 1 {name=l44 sig_type=std_logic lab=sharen1}
C {devices/gnd.sym} 410 -280 0 0 {name=l45 lab=vss global=false}
T {unit 2: on with en1} 740 -1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -940 0 0 {name=MTA2 w=2u l=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
N 1040 -940 1080 -940 {}
N 1080 -940 1080 -970 {}
N 1080 -970 1040 -970 {}
C {devices/vdd.sym} 1040 -970 0 0 {name=l46 lab=vdd global=false}
C {devices/lab_pin.sym} 1000 -940 0 0 {name=l47 sig_type=std_logic lab=gate2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -760 0 0 {name=MTB2 w=2u l=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
N 1040 -760 1080 -760 {}
N 1080 -760 1080 -790 {}
N 1080 -790 1040 -790 {}
C {devices/vdd.sym} 1040 -790 0 0 {name=l48 lab=vdd global=false}
C {devices/lab_pin.sym} 1000 -760 0 0 {name=l49 sig_type=std_logic lab=gate2}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -940 0 0 {name=MHOLDA2 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 880 -940 920 -940 {}
N 920 -940 920 -970 {}
N 920 -970 880 -970 {}
C {devices/vdd.sym} 880 -970 0 0 {name=l50 lab=vdd global=false}
C {devices/lab_pin.sym} 840 -940 0 0 {name=l51 sig_type=std_logic lab=en1}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -760 0 0 {name=MHOLDB2 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 880 -760 920 -760 {}
N 920 -760 920 -790 {}
N 920 -790 880 -790 {}
C {devices/vdd.sym} 880 -790 0 0 {name=l52 lab=vdd global=false}
C {devices/lab_pin.sym} 840 -760 0 0 {name=l53 sig_type=std_logic lab=en1}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -600 0 0 {name=MA2_2 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 780 -600 820 -600 {}
N 820 -600 820 -630 {}
N 820 -630 780 -630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -600 0 0 {name=MB2_2 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 960 -600 1000 -600 {}
N 1000 -600 1000 -630 {}
N 1000 -630 960 -630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -600 0 1 {name=MB1_2 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1120 -600 1080 -600 {}
N 1080 -600 1080 -630 {}
N 1080 -630 1120 -630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -600 0 1 {name=MA1_2 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1300 -600 1260 -600 {}
N 1260 -600 1260 -630 {}
N 1260 -630 1300 -630 {}
C {devices/lab_pin.sym} 740 -600 0 0 {name=l54 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l55 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l56 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1340 -600 0 1 {name=l57 sig_type=std_logic lab=ap}
N 780 -630 780 -860 {}
N 780 -860 880 -860 {}
N 880 -860 1040 -860 {}
N 1040 -860 1300 -860 {}
N 1300 -860 1300 -630 {}
N 1040 -910 1040 -860 {}
N 880 -910 880 -860 {}
C {devices/lab_pin.sym} 780 -860 0 0 {name=l58 sig_type=std_logic lab=sa2}
N 960 -630 960 -680 {}
N 960 -680 1040 -680 {}
N 1040 -680 1120 -680 {}
N 1120 -680 1120 -630 {}
N 1040 -730 1040 -680 {}
N 880 -730 880 -680 {}
N 880 -680 960 -680 {}
C {devices/lab_pin.sym} 1120 -680 0 1 {name=l59 sig_type=std_logic lab=sb2}
N 780 -570 780 -540 {}
N 780 -540 870 -540 {}
N 870 -540 960 -540 {}
N 960 -540 960 -570 {}
N 1120 -570 1120 -540 {}
N 1120 -540 1210 -540 {}
N 1210 -540 1300 -540 {}
N 1300 -540 1300 -570 {}
C {devices/lab_pin.sym} 780 -540 0 0 {name=l60 sig_type=std_logic lab=drainp2}
C {devices/lab_pin.sym} 1300 -540 0 1 {name=l61 sig_type=std_logic lab=drainn2}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -510 0 0 {name=MDP2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 830 -510 0 0 {name=l62 sig_type=std_logic lab=en1b}
N 870 -510 910 -510 {}
C {devices/lab_pin.sym} 910 -510 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 -510 0 1 {name=MDN2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1250 -510 0 1 {name=l64 sig_type=std_logic lab=en1b}
N 1210 -510 1170 -510 {}
C {devices/lab_pin.sym} 1170 -510 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 870 -400 0 0 {name=RLP2 w=0.5u l=1020u model=rppd body=vss spiceprefix=X b=0 m=1}
N 870 -480 870 -455 {}
N 870 -455 870 -430 {}
N 870 -455 810 -455 {}
C {devices/lab_pin.sym} 810 -455 0 0 {name=l66 sig_type=std_logic lab=pop}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 -310 0 0 {name=MSP2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 870 -310 910 -310 {}
N 910 -310 910 -280 {}
N 910 -280 870 -280 {}
C {devices/lab_pin.sym} 830 -310 0 0 {name=l67 sig_type=std_logic lab=en1}
N 870 -370 870 -355 {}
N 870 -355 870 -340 {}
C {devices/lab_pin.sym} 870 -355 0 0 {name=l68 sig_type=std_logic lab=sharep2}
C {devices/gnd.sym} 870 -280 0 0 {name=l69 lab=vss global=false}
C {sg13g2_pr/rppd.sym} 1210 -400 0 0 {name=RLN2 w=0.5u l=1020u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1210 -480 1210 -455 {}
N 1210 -455 1210 -430 {}
N 1210 -455 1270 -455 {}
C {devices/lab_pin.sym} 1270 -455 0 1 {name=l70 sig_type=std_logic lab=pon}
C {sg13g2_pr/sg13_hv_nmos.sym} 1230 -310 0 1 {name=MSN2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1210 -310 1170 -310 {}
N 1170 -310 1170 -280 {}
N 1170 -280 1210 -280 {}
C {devices/lab_pin.sym} 1250 -310 0 1 {name=l71 sig_type=std_logic lab=en1}
N 1210 -370 1210 -355 {}
N 1210 -355 1210 -340 {}
C {devices/lab_pin.sym} 1210 -355 0 1 {name=l72 sig_type=std_logic lab=sharen2}
C {devices/gnd.sym} 1210 -280 0 0 {name=l73 lab=vss global=false}
T {unit 3: on with en2} 1540 -1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -940 0 0 {name=MTA3 w=2u l=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
N 1840 -940 1880 -940 {}
N 1880 -940 1880 -970 {}
N 1880 -970 1840 -970 {}
C {devices/vdd.sym} 1840 -970 0 0 {name=l74 lab=vdd global=false}
C {devices/lab_pin.sym} 1800 -940 0 0 {name=l75 sig_type=std_logic lab=gate3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -760 0 0 {name=MTB3 w=2u l=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
N 1840 -760 1880 -760 {}
N 1880 -760 1880 -790 {}
N 1880 -790 1840 -790 {}
C {devices/vdd.sym} 1840 -790 0 0 {name=l76 lab=vdd global=false}
C {devices/lab_pin.sym} 1800 -760 0 0 {name=l77 sig_type=std_logic lab=gate3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -940 0 0 {name=MHOLDA3 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1680 -940 1720 -940 {}
N 1720 -940 1720 -970 {}
N 1720 -970 1680 -970 {}
C {devices/vdd.sym} 1680 -970 0 0 {name=l78 lab=vdd global=false}
C {devices/lab_pin.sym} 1640 -940 0 0 {name=l79 sig_type=std_logic lab=en2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -760 0 0 {name=MHOLDB3 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1680 -760 1720 -760 {}
N 1720 -760 1720 -790 {}
N 1720 -790 1680 -790 {}
C {devices/vdd.sym} 1680 -790 0 0 {name=l80 lab=vdd global=false}
C {devices/lab_pin.sym} 1640 -760 0 0 {name=l81 sig_type=std_logic lab=en2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -600 0 0 {name=MA2_3 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1580 -600 1620 -600 {}
N 1620 -600 1620 -630 {}
N 1620 -630 1580 -630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -600 0 0 {name=MB2_3 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1760 -600 1800 -600 {}
N 1800 -600 1800 -630 {}
N 1800 -630 1760 -630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -600 0 1 {name=MB1_3 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1920 -600 1880 -600 {}
N 1880 -600 1880 -630 {}
N 1880 -630 1920 -630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -600 0 1 {name=MA1_3 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2100 -600 2060 -600 {}
N 2060 -600 2060 -630 {}
N 2060 -630 2100 -630 {}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l82 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l83 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1960 -600 0 1 {name=l84 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 2140 -600 0 1 {name=l85 sig_type=std_logic lab=ap}
N 1580 -630 1580 -860 {}
N 1580 -860 1680 -860 {}
N 1680 -860 1840 -860 {}
N 1840 -860 2100 -860 {}
N 2100 -860 2100 -630 {}
N 1840 -910 1840 -860 {}
N 1680 -910 1680 -860 {}
C {devices/lab_pin.sym} 1580 -860 0 0 {name=l86 sig_type=std_logic lab=sa3}
N 1760 -630 1760 -680 {}
N 1760 -680 1840 -680 {}
N 1840 -680 1920 -680 {}
N 1920 -680 1920 -630 {}
N 1840 -730 1840 -680 {}
N 1680 -730 1680 -680 {}
N 1680 -680 1760 -680 {}
C {devices/lab_pin.sym} 1920 -680 0 1 {name=l87 sig_type=std_logic lab=sb3}
N 1580 -570 1580 -540 {}
N 1580 -540 1670 -540 {}
N 1670 -540 1760 -540 {}
N 1760 -540 1760 -570 {}
N 1920 -570 1920 -540 {}
N 1920 -540 2010 -540 {}
N 2010 -540 2100 -540 {}
N 2100 -540 2100 -570 {}
C {devices/lab_pin.sym} 1580 -540 0 0 {name=l88 sig_type=std_logic lab=drainp3}
C {devices/lab_pin.sym} 2100 -540 0 1 {name=l89 sig_type=std_logic lab=drainn3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -510 0 0 {name=MDP3 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1630 -510 0 0 {name=l90 sig_type=std_logic lab=en2b}
N 1670 -510 1710 -510 {}
C {devices/lab_pin.sym} 1710 -510 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2030 -510 0 1 {name=MDN3 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2050 -510 0 1 {name=l92 sig_type=std_logic lab=en2b}
N 2010 -510 1970 -510 {}
C {devices/lab_pin.sym} 1970 -510 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1670 -400 0 0 {name=RLP3 w=0.5u l=1020u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1670 -480 1670 -455 {}
N 1670 -455 1670 -430 {}
N 1670 -455 1610 -455 {}
C {devices/lab_pin.sym} 1610 -455 0 0 {name=l94 sig_type=std_logic lab=pop}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 -310 0 0 {name=MSP3 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1670 -310 1710 -310 {}
N 1710 -310 1710 -280 {}
N 1710 -280 1670 -280 {}
C {devices/lab_pin.sym} 1630 -310 0 0 {name=l95 sig_type=std_logic lab=en2}
N 1670 -370 1670 -355 {}
N 1670 -355 1670 -340 {}
C {devices/lab_pin.sym} 1670 -355 0 0 {name=l96 sig_type=std_logic lab=sharep3}
C {devices/gnd.sym} 1670 -280 0 0 {name=l97 lab=vss global=false}
C {sg13g2_pr/rppd.sym} 2010 -400 0 0 {name=RLN3 w=0.5u l=1020u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2010 -480 2010 -455 {}
N 2010 -455 2010 -430 {}
N 2010 -455 2070 -455 {}
C {devices/lab_pin.sym} 2070 -455 0 1 {name=l98 sig_type=std_logic lab=pon}
C {sg13g2_pr/sg13_hv_nmos.sym} 2030 -310 0 1 {name=MSN3 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2010 -310 1970 -310 {}
N 1970 -310 1970 -280 {}
N 1970 -280 2010 -280 {}
C {devices/lab_pin.sym} 2050 -310 0 1 {name=l99 sig_type=std_logic lab=en2}
N 2010 -370 2010 -355 {}
N 2010 -355 2010 -340 {}
C {devices/lab_pin.sym} 2010 -355 0 1 {name=l100 sig_type=std_logic lab=sharen3}
C {devices/gnd.sym} 2010 -280 0 0 {name=l101 lab=vss global=false}
T {unit 4: on with en2} 2340 -1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -940 0 0 {name=MTA4 w=2u l=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
N 2640 -940 2680 -940 {}
N 2680 -940 2680 -970 {}
N 2680 -970 2640 -970 {}
C {devices/vdd.sym} 2640 -970 0 0 {name=l102 lab=vdd global=false}
C {devices/lab_pin.sym} 2600 -940 0 0 {name=l103 sig_type=std_logic lab=gate4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -760 0 0 {name=MTB4 w=2u l=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
N 2640 -760 2680 -760 {}
N 2680 -760 2680 -790 {}
N 2680 -790 2640 -790 {}
C {devices/vdd.sym} 2640 -790 0 0 {name=l104 lab=vdd global=false}
C {devices/lab_pin.sym} 2600 -760 0 0 {name=l105 sig_type=std_logic lab=gate4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -940 0 0 {name=MHOLDA4 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2480 -940 2520 -940 {}
N 2520 -940 2520 -970 {}
N 2520 -970 2480 -970 {}
C {devices/vdd.sym} 2480 -970 0 0 {name=l106 lab=vdd global=false}
C {devices/lab_pin.sym} 2440 -940 0 0 {name=l107 sig_type=std_logic lab=en2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -760 0 0 {name=MHOLDB4 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2480 -760 2520 -760 {}
N 2520 -760 2520 -790 {}
N 2520 -790 2480 -790 {}
C {devices/vdd.sym} 2480 -790 0 0 {name=l108 lab=vdd global=false}
C {devices/lab_pin.sym} 2440 -760 0 0 {name=l109 sig_type=std_logic lab=en2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -600 0 0 {name=MA2_4 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2380 -600 2420 -600 {}
N 2420 -600 2420 -630 {}
N 2420 -630 2380 -630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -600 0 0 {name=MB2_4 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2560 -600 2600 -600 {}
N 2600 -600 2600 -630 {}
N 2600 -630 2560 -630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -600 0 1 {name=MB1_4 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2720 -600 2680 -600 {}
N 2680 -600 2680 -630 {}
N 2680 -630 2720 -630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -600 0 1 {name=MA1_4 w=100u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2900 -600 2860 -600 {}
N 2860 -600 2860 -630 {}
N 2860 -630 2900 -630 {}
C {devices/lab_pin.sym} 2340 -600 0 0 {name=l110 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2520 -600 0 0 {name=l111 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 2760 -600 0 1 {name=l112 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 2940 -600 0 1 {name=l113 sig_type=std_logic lab=ap}
N 2380 -630 2380 -860 {}
N 2380 -860 2480 -860 {}
N 2480 -860 2640 -860 {}
N 2640 -860 2900 -860 {}
N 2900 -860 2900 -630 {}
N 2640 -910 2640 -860 {}
N 2480 -910 2480 -860 {}
C {devices/lab_pin.sym} 2380 -860 0 0 {name=l114 sig_type=std_logic lab=sa4}
N 2560 -630 2560 -680 {}
N 2560 -680 2640 -680 {}
N 2640 -680 2720 -680 {}
N 2720 -680 2720 -630 {}
N 2640 -730 2640 -680 {}
N 2480 -730 2480 -680 {}
N 2480 -680 2560 -680 {}
C {devices/lab_pin.sym} 2720 -680 0 1 {name=l115 sig_type=std_logic lab=sb4}
N 2380 -570 2380 -540 {}
N 2380 -540 2470 -540 {}
N 2470 -540 2560 -540 {}
N 2560 -540 2560 -570 {}
N 2720 -570 2720 -540 {}
N 2720 -540 2810 -540 {}
N 2810 -540 2900 -540 {}
N 2900 -540 2900 -570 {}
C {devices/lab_pin.sym} 2380 -540 0 0 {name=l116 sig_type=std_logic lab=drainp4}
C {devices/lab_pin.sym} 2900 -540 0 1 {name=l117 sig_type=std_logic lab=drainn4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 -510 0 0 {name=MDP4 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2430 -510 0 0 {name=l118 sig_type=std_logic lab=en2b}
N 2470 -510 2510 -510 {}
C {devices/lab_pin.sym} 2510 -510 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2830 -510 0 1 {name=MDN4 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2850 -510 0 1 {name=l120 sig_type=std_logic lab=en2b}
N 2810 -510 2770 -510 {}
C {devices/lab_pin.sym} 2770 -510 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2470 -400 0 0 {name=RLP4 w=0.5u l=1020u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2470 -480 2470 -455 {}
N 2470 -455 2470 -430 {}
N 2470 -455 2410 -455 {}
C {devices/lab_pin.sym} 2410 -455 0 0 {name=l122 sig_type=std_logic lab=pop}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 -310 0 0 {name=MSP4 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2470 -310 2510 -310 {}
N 2510 -310 2510 -280 {}
N 2510 -280 2470 -280 {}
C {devices/lab_pin.sym} 2430 -310 0 0 {name=l123 sig_type=std_logic lab=en2}
N 2470 -370 2470 -355 {}
N 2470 -355 2470 -340 {}
C {devices/lab_pin.sym} 2470 -355 0 0 {name=l124 sig_type=std_logic lab=sharep4}
C {devices/gnd.sym} 2470 -280 0 0 {name=l125 lab=vss global=false}
C {sg13g2_pr/rppd.sym} 2810 -400 0 0 {name=RLN4 w=0.5u l=1020u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2810 -480 2810 -455 {}
N 2810 -455 2810 -430 {}
N 2810 -455 2870 -455 {}
C {devices/lab_pin.sym} 2870 -455 0 1 {name=l126 sig_type=std_logic lab=pon}
C {sg13g2_pr/sg13_hv_nmos.sym} 2830 -310 0 1 {name=MSN4 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2810 -310 2770 -310 {}
N 2770 -310 2770 -280 {}
N 2770 -280 2810 -280 {}
C {devices/lab_pin.sym} 2850 -310 0 1 {name=l127 sig_type=std_logic lab=en2}
N 2810 -370 2810 -355 {}
N 2810 -355 2810 -340 {}
C {devices/lab_pin.sym} 2810 -355 0 1 {name=l128 sig_type=std_logic lab=sharen4}
C {devices/gnd.sym} 2810 -280 0 0 {name=l129 lab=vss global=false}
T {tails: 8 MPD fingers, 3 uA,} 260 -1045 0 0 0.2 0.2 {}
T {0.6 V above saturation} 260 -1025 0 0 0.2 0.2 {}
T {tail B as MTA1} 310 -780 0 0 0.2 0.2 {}
T {hold: 1/1 um,} -430 -965 0 0 0.2 0.2 {}
T {parks off unit at vdd,} -430 -945 0 0 0.2 0.2 {}
T {no floating node} -430 -925 0 0 0.2 0.2 {}
T {inputs: 100/2 um, 5 fingers,} -430 -640 0 0 0.2 0.2 {}
T {1.5 uA, gm/ID ~21 /V,} -430 -620 0 0 0.2 0.2 {}
T {own n-well at source} -430 -600 0 0 0.2 0.2 {}
T {drain switch: PMOS 2/0.5 um,} -430 -525 0 0 0.2 0.2 {}
T {on with its gate at vss} -430 -505 0 0 0.2 0.2 {}
T {share: 8 strips 0.5/127.5 um,} -430 -420 0 0 0.2 0.2 {}
T {~2 RL0, one symbol} -430 -400 0 0 0.2 0.2 {}
T {load switch: 2/0.5 um,} -430 -320 0 0 0.2 0.2 {}
T {r_on < 0.25% of share} -430 -300 0 0 0.2 0.2 {}
T {Without the drain switches an off unit's channels join the outputs to its floating sources once the outputs sit above the ports (70 C, PTAT bias): A fell by 24% in low power at ff, 70 C. The drain switches are PMOS: an NMOS with its gate at 3.0 V barely passes the 1.8 V output common mode of ss, 70 C, and took 2.3% off A there.} -100 -230 0 0 0.25 0.25 {}
T {Each share is 8 strips of 0.5/127.5 um, drawn as one symbol (LVS merges series strips); 127.5 um puts the geometric mean of the corners' -3 dB points near 0.99 kHz.} -100 -200 0 0 0.25 0.25 {}
