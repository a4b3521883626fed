v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {odelia_div: static feedback divider, G = 1 + 2 R2/R1 = 1 + 2*11/(2/9) = 100 from equal rppd units alone.
outp -R2- tp -R1/2- k -R1/2- tn -R2- outn; R2 = 11 units in series, R1/2 = 9 units in parallel.
Unit Ru: rppd w=2u l=346u (about 44.9 kOhm): equal units make the ratio exact whatever the sheet
resistance and head resistance; 2 um width keeps the unit's area (692 um2) large for matching.
fbmod sits on tp/tn, so the string never flips and carries no switch resistance.} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=tp}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=tn}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=k}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 80 0 0 0 {name=R1 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l1a lab=outp}
C {devices/lab_pin.sym} 80 30 0 0 {name=l1b lab=r2p_1}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=R2 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l2a lab=r2p_1}
C {devices/lab_pin.sym} 160 30 0 0 {name=l2b lab=r2p_2}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R3 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l3a lab=r2p_2}
C {devices/lab_pin.sym} 240 30 0 0 {name=l3b lab=r2p_3}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R4 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l4a lab=r2p_3}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4b lab=r2p_4}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R5 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5a lab=r2p_4}
C {devices/lab_pin.sym} 400 30 0 0 {name=l5b lab=r2p_5}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R6 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l6a lab=r2p_5}
C {devices/lab_pin.sym} 480 30 0 0 {name=l6b lab=r2p_6}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=R7 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l7a lab=r2p_6}
C {devices/lab_pin.sym} 560 30 0 0 {name=l7b lab=r2p_7}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R8 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l8a lab=r2p_7}
C {devices/lab_pin.sym} 640 30 0 0 {name=l8b lab=r2p_8}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R9 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9a lab=r2p_8}
C {devices/lab_pin.sym} 720 30 0 0 {name=l9b lab=r2p_9}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R10 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l10a lab=r2p_9}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10b lab=r2p_10}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=R11 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l11a lab=r2p_10}
C {devices/lab_pin.sym} 880 30 0 0 {name=l11b lab=tp}
C {sg13g2_pr/rppd.sym} 80 150 0 0 {name=R12 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 120 0 0 {name=l12a lab=tp}
C {devices/lab_pin.sym} 80 180 0 0 {name=l12b lab=k}
C {sg13g2_pr/rppd.sym} 160 150 0 0 {name=R13 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 120 0 0 {name=l13a lab=tp}
C {devices/lab_pin.sym} 160 180 0 0 {name=l13b lab=k}
C {sg13g2_pr/rppd.sym} 240 150 0 0 {name=R14 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 120 0 0 {name=l14a lab=tp}
C {devices/lab_pin.sym} 240 180 0 0 {name=l14b lab=k}
C {sg13g2_pr/rppd.sym} 320 150 0 0 {name=R15 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 120 0 0 {name=l15a lab=tp}
C {devices/lab_pin.sym} 320 180 0 0 {name=l15b lab=k}
C {sg13g2_pr/rppd.sym} 400 150 0 0 {name=R16 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 120 0 0 {name=l16a lab=tp}
C {devices/lab_pin.sym} 400 180 0 0 {name=l16b lab=k}
C {sg13g2_pr/rppd.sym} 480 150 0 0 {name=R17 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 120 0 0 {name=l17a lab=tp}
C {devices/lab_pin.sym} 480 180 0 0 {name=l17b lab=k}
C {sg13g2_pr/rppd.sym} 560 150 0 0 {name=R18 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 120 0 0 {name=l18a lab=tp}
C {devices/lab_pin.sym} 560 180 0 0 {name=l18b lab=k}
C {sg13g2_pr/rppd.sym} 640 150 0 0 {name=R19 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 120 0 0 {name=l19a lab=tp}
C {devices/lab_pin.sym} 640 180 0 0 {name=l19b lab=k}
C {sg13g2_pr/rppd.sym} 720 150 0 0 {name=R20 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 120 0 0 {name=l20a lab=tp}
C {devices/lab_pin.sym} 720 180 0 0 {name=l20b lab=k}
C {sg13g2_pr/rppd.sym} 80 300 0 0 {name=R21 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 270 0 0 {name=l21a lab=outn}
C {devices/lab_pin.sym} 80 330 0 0 {name=l21b lab=r2n_1}
C {sg13g2_pr/rppd.sym} 160 300 0 0 {name=R22 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 270 0 0 {name=l22a lab=r2n_1}
C {devices/lab_pin.sym} 160 330 0 0 {name=l22b lab=r2n_2}
C {sg13g2_pr/rppd.sym} 240 300 0 0 {name=R23 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 270 0 0 {name=l23a lab=r2n_2}
C {devices/lab_pin.sym} 240 330 0 0 {name=l23b lab=r2n_3}
C {sg13g2_pr/rppd.sym} 320 300 0 0 {name=R24 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l24a lab=r2n_3}
C {devices/lab_pin.sym} 320 330 0 0 {name=l24b lab=r2n_4}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R25 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l25a lab=r2n_4}
C {devices/lab_pin.sym} 400 330 0 0 {name=l25b lab=r2n_5}
C {sg13g2_pr/rppd.sym} 480 300 0 0 {name=R26 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 270 0 0 {name=l26a lab=r2n_5}
C {devices/lab_pin.sym} 480 330 0 0 {name=l26b lab=r2n_6}
C {sg13g2_pr/rppd.sym} 560 300 0 0 {name=R27 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 270 0 0 {name=l27a lab=r2n_6}
C {devices/lab_pin.sym} 560 330 0 0 {name=l27b lab=r2n_7}
C {sg13g2_pr/rppd.sym} 640 300 0 0 {name=R28 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 270 0 0 {name=l28a lab=r2n_7}
C {devices/lab_pin.sym} 640 330 0 0 {name=l28b lab=r2n_8}
C {sg13g2_pr/rppd.sym} 720 300 0 0 {name=R29 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 270 0 0 {name=l29a lab=r2n_8}
C {devices/lab_pin.sym} 720 330 0 0 {name=l29b lab=r2n_9}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R30 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l30a lab=r2n_9}
C {devices/lab_pin.sym} 800 330 0 0 {name=l30b lab=r2n_10}
C {sg13g2_pr/rppd.sym} 880 300 0 0 {name=R31 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 880 270 0 0 {name=l31a lab=r2n_10}
C {devices/lab_pin.sym} 880 330 0 0 {name=l31b lab=tn}
C {sg13g2_pr/rppd.sym} 80 450 0 0 {name=R32 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 420 0 0 {name=l32a lab=tn}
C {devices/lab_pin.sym} 80 480 0 0 {name=l32b lab=k}
C {sg13g2_pr/rppd.sym} 160 450 0 0 {name=R33 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 420 0 0 {name=l33a lab=tn}
C {devices/lab_pin.sym} 160 480 0 0 {name=l33b lab=k}
C {sg13g2_pr/rppd.sym} 240 450 0 0 {name=R34 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 420 0 0 {name=l34a lab=tn}
C {devices/lab_pin.sym} 240 480 0 0 {name=l34b lab=k}
C {sg13g2_pr/rppd.sym} 320 450 0 0 {name=R35 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 420 0 0 {name=l35a lab=tn}
C {devices/lab_pin.sym} 320 480 0 0 {name=l35b lab=k}
C {sg13g2_pr/rppd.sym} 400 450 0 0 {name=R36 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 420 0 0 {name=l36a lab=tn}
C {devices/lab_pin.sym} 400 480 0 0 {name=l36b lab=k}
C {sg13g2_pr/rppd.sym} 480 450 0 0 {name=R37 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 420 0 0 {name=l37a lab=tn}
C {devices/lab_pin.sym} 480 480 0 0 {name=l37b lab=k}
C {sg13g2_pr/rppd.sym} 560 450 0 0 {name=R38 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 420 0 0 {name=l38a lab=tn}
C {devices/lab_pin.sym} 560 480 0 0 {name=l38b lab=k}
C {sg13g2_pr/rppd.sym} 640 450 0 0 {name=R39 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 420 0 0 {name=l39a lab=tn}
C {devices/lab_pin.sym} 640 480 0 0 {name=l39b lab=k}
C {sg13g2_pr/rppd.sym} 720 450 0 0 {name=R40 w=2e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 420 0 0 {name=l40a lab=tn}
C {devices/lab_pin.sym} 720 480 0 0 {name=l40b lab=k}
T {R2, p side: 11 units in series} 0 -80 0 0 0.25 0.25 {}
T {R1/2, p side: 9 units in parallel} 0 70 0 0 0.25 0.25 {}
T {R2, n side: 11 units in series} 0 220 0 0 0.25 0.25 {}
T {R1/2, n side: 9 units in parallel} 0 370 0 0 0.25 0.25 {}
