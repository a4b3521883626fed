v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {odelia_inmod: the input modulator with port swapping (reference 3.4 and 3.5).
p1: ap,an = inp,inn and bp,bn = fbn,fbp. p2: ap,an = fbn,fbp and bp,bn = inn,inp.
Each port keeps its differential voltage near +vin (A) or -vin (B) across the swap, so the port
capacitance stays charged and the source-RC gain error of plain chopping cancels to first order.
Every switch is a CMOS pass gate (NMOS gate p, PMOS gate pb) with half-size dummies on both sides,
gated in antiphase, which take back the channel charge that the main devices release.
Sizes: NMOS 10u / PMOS 20u, L = 0.45u (the shortest hv length): r_on ~ 260 Ohm at tt and about
410 Ohm at ss, 3.0 V, for nodes at vcm = 1.5 V, inside the 500 Ohm budget; four switches sit in the
summed path, so r_on sets about 8 nV/rtHz of the noise. PMOS twice the NMOS width for the hole mobility,
so the two channel charges are alike. Dummies: W/2 each, source and drain tied to the node.} -200 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -500 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -200 -470 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -200 -440 0 0 {name=p3 lab=fbp}
C {devices/iopin.sym} -200 -410 0 0 {name=p4 lab=fbn}
C {devices/iopin.sym} -200 -380 0 0 {name=p5 lab=ap}
C {devices/iopin.sym} -200 -350 0 0 {name=p6 lab=an}
C {devices/iopin.sym} -200 -320 0 0 {name=p7 lab=bp}
C {devices/iopin.sym} -200 -290 0 0 {name=p8 lab=bn}
C {devices/iopin.sym} -200 -260 0 0 {name=p9 lab=p1}
C {devices/iopin.sym} -200 -230 0 0 {name=p10 lab=p1b}
C {devices/iopin.sym} -200 -200 0 0 {name=p11 lab=p2}
C {devices/iopin.sym} -200 -170 0 0 {name=p12 lab=p2b}
C {devices/iopin.sym} -200 -140 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -200 -110 0 0 {name=p14 lab=vss}
T {S1: inp to ap in p1} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MN1d lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MN1s lab=ap}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MN1g lab=p1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MN1b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 0 0 0 {name=MP1 w=20u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l_MP1s lab=ap}
C {devices/lab_pin.sym} 140 30 0 0 {name=l_MP1d lab=inp}
C {devices/lab_pin.sym} 100 0 0 0 {name=l_MP1g lab=p1b}
C {devices/lab_pin.sym} 140 0 0 0 {name=l_MP1b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MNDA1 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l_MNDA1d lab=inp}
C {devices/lab_pin.sym} 20 150 0 0 {name=l_MNDA1s lab=inp}
C {devices/lab_pin.sym} -20 120 0 0 {name=l_MNDA1g lab=p1b}
C {devices/lab_pin.sym} 20 120 0 0 {name=l_MNDA1b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 120 0 0 {name=MPDA1 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 90 0 0 {name=l_MPDA1s lab=inp}
C {devices/lab_pin.sym} 140 150 0 0 {name=l_MPDA1d lab=inp}
C {devices/lab_pin.sym} 100 120 0 0 {name=l_MPDA1g lab=p1}
C {devices/lab_pin.sym} 140 120 0 0 {name=l_MPDA1b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MNDB1 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l_MNDB1d lab=ap}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_MNDB1s lab=ap}
C {devices/lab_pin.sym} -20 240 0 0 {name=l_MNDB1g lab=p1b}
C {devices/lab_pin.sym} 20 240 0 0 {name=l_MNDB1b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 240 0 0 {name=MPDB1 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 210 0 0 {name=l_MPDB1s lab=ap}
C {devices/lab_pin.sym} 140 270 0 0 {name=l_MPDB1d lab=ap}
C {devices/lab_pin.sym} 100 240 0 0 {name=l_MPDB1g lab=p1}
C {devices/lab_pin.sym} 140 240 0 0 {name=l_MPDB1b lab=vdd}
T {S2: inn to an in p1} 300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN2 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l_MN2d lab=inn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l_MN2s lab=an}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_MN2g lab=p1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_MN2b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MP2 w=20u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l_MP2s lab=an}
C {devices/lab_pin.sym} 440 30 0 0 {name=l_MP2d lab=inn}
C {devices/lab_pin.sym} 400 0 0 0 {name=l_MP2g lab=p1b}
C {devices/lab_pin.sym} 440 0 0 0 {name=l_MP2b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=MNDA2 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 0 {name=l_MNDA2d lab=inn}
C {devices/lab_pin.sym} 320 150 0 0 {name=l_MNDA2s lab=inn}
C {devices/lab_pin.sym} 280 120 0 0 {name=l_MNDA2g lab=p1b}
C {devices/lab_pin.sym} 320 120 0 0 {name=l_MNDA2b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 120 0 0 {name=MPDA2 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 90 0 0 {name=l_MPDA2s lab=inn}
C {devices/lab_pin.sym} 440 150 0 0 {name=l_MPDA2d lab=inn}
C {devices/lab_pin.sym} 400 120 0 0 {name=l_MPDA2g lab=p1}
C {devices/lab_pin.sym} 440 120 0 0 {name=l_MPDA2b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=MNDB2 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 0 {name=l_MNDB2d lab=an}
C {devices/lab_pin.sym} 320 270 0 0 {name=l_MNDB2s lab=an}
C {devices/lab_pin.sym} 280 240 0 0 {name=l_MNDB2g lab=p1b}
C {devices/lab_pin.sym} 320 240 0 0 {name=l_MNDB2b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 240 0 0 {name=MPDB2 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 210 0 0 {name=l_MPDB2s lab=an}
C {devices/lab_pin.sym} 440 270 0 0 {name=l_MPDB2d lab=an}
C {devices/lab_pin.sym} 400 240 0 0 {name=l_MPDB2g lab=p1}
C {devices/lab_pin.sym} 440 240 0 0 {name=l_MPDB2b lab=vdd}
T {S3: fbn to bp in p1 (feedback into port B, inverted)} 600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN3 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MN3d lab=fbn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MN3s lab=bp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MN3g lab=p1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MN3b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MP3 w=20u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l_MP3s lab=bp}
C {devices/lab_pin.sym} 740 30 0 0 {name=l_MP3d lab=fbn}
C {devices/lab_pin.sym} 700 0 0 0 {name=l_MP3g lab=p1b}
C {devices/lab_pin.sym} 740 0 0 0 {name=l_MP3b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 120 0 0 {name=MNDA3 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 0 {name=l_MNDA3d lab=fbn}
C {devices/lab_pin.sym} 620 150 0 0 {name=l_MNDA3s lab=fbn}
C {devices/lab_pin.sym} 580 120 0 0 {name=l_MNDA3g lab=p1b}
C {devices/lab_pin.sym} 620 120 0 0 {name=l_MNDA3b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 120 0 0 {name=MPDA3 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 90 0 0 {name=l_MPDA3s lab=fbn}
C {devices/lab_pin.sym} 740 150 0 0 {name=l_MPDA3d lab=fbn}
C {devices/lab_pin.sym} 700 120 0 0 {name=l_MPDA3g lab=p1}
C {devices/lab_pin.sym} 740 120 0 0 {name=l_MPDA3b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 240 0 0 {name=MNDB3 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 210 0 0 {name=l_MNDB3d lab=bp}
C {devices/lab_pin.sym} 620 270 0 0 {name=l_MNDB3s lab=bp}
C {devices/lab_pin.sym} 580 240 0 0 {name=l_MNDB3g lab=p1b}
C {devices/lab_pin.sym} 620 240 0 0 {name=l_MNDB3b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 240 0 0 {name=MPDB3 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 210 0 0 {name=l_MPDB3s lab=bp}
C {devices/lab_pin.sym} 740 270 0 0 {name=l_MPDB3d lab=bp}
C {devices/lab_pin.sym} 700 240 0 0 {name=l_MPDB3g lab=p1}
C {devices/lab_pin.sym} 740 240 0 0 {name=l_MPDB3b lab=vdd}
T {S4: fbp to bn in p1} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN4 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l_MN4d lab=fbp}
C {devices/lab_pin.sym} 920 30 0 0 {name=l_MN4s lab=bn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_MN4g lab=p1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_MN4b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 0 0 0 {name=MP4 w=20u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l_MP4s lab=bn}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l_MP4d lab=fbp}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l_MP4g lab=p1b}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l_MP4b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 120 0 0 {name=MNDA4 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 90 0 0 {name=l_MNDA4d lab=fbp}
C {devices/lab_pin.sym} 920 150 0 0 {name=l_MNDA4s lab=fbp}
C {devices/lab_pin.sym} 880 120 0 0 {name=l_MNDA4g lab=p1b}
C {devices/lab_pin.sym} 920 120 0 0 {name=l_MNDA4b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 120 0 0 {name=MPDA4 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 90 0 0 {name=l_MPDA4s lab=fbp}
C {devices/lab_pin.sym} 1040 150 0 0 {name=l_MPDA4d lab=fbp}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l_MPDA4g lab=p1}
C {devices/lab_pin.sym} 1040 120 0 0 {name=l_MPDA4b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 0 {name=MNDB4 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 210 0 0 {name=l_MNDB4d lab=bn}
C {devices/lab_pin.sym} 920 270 0 0 {name=l_MNDB4s lab=bn}
C {devices/lab_pin.sym} 880 240 0 0 {name=l_MNDB4g lab=p1b}
C {devices/lab_pin.sym} 920 240 0 0 {name=l_MNDB4b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 240 0 0 {name=MPDB4 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 210 0 0 {name=l_MPDB4s lab=bn}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l_MPDB4d lab=bn}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l_MPDB4g lab=p1}
C {devices/lab_pin.sym} 1040 240 0 0 {name=l_MPDB4b lab=vdd}
T {S5: fbn to ap in p2 (feedback moves to port A)} 0 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN5 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l_MN5d lab=fbn}
C {devices/lab_pin.sym} 20 430 0 0 {name=l_MN5s lab=ap}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_MN5g lab=p2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l_MN5b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 400 0 0 {name=MP5 w=20u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 370 0 0 {name=l_MP5s lab=ap}
C {devices/lab_pin.sym} 140 430 0 0 {name=l_MP5d lab=fbn}
C {devices/lab_pin.sym} 100 400 0 0 {name=l_MP5g lab=p2b}
C {devices/lab_pin.sym} 140 400 0 0 {name=l_MP5b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MNDA5 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l_MNDA5d lab=fbn}
C {devices/lab_pin.sym} 20 550 0 0 {name=l_MNDA5s lab=fbn}
C {devices/lab_pin.sym} -20 520 0 0 {name=l_MNDA5g lab=p2b}
C {devices/lab_pin.sym} 20 520 0 0 {name=l_MNDA5b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 520 0 0 {name=MPDA5 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 490 0 0 {name=l_MPDA5s lab=fbn}
C {devices/lab_pin.sym} 140 550 0 0 {name=l_MPDA5d lab=fbn}
C {devices/lab_pin.sym} 100 520 0 0 {name=l_MPDA5g lab=p2}
C {devices/lab_pin.sym} 140 520 0 0 {name=l_MPDA5b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MNDB5 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l_MNDB5d lab=ap}
C {devices/lab_pin.sym} 20 670 0 0 {name=l_MNDB5s lab=ap}
C {devices/lab_pin.sym} -20 640 0 0 {name=l_MNDB5g lab=p2b}
C {devices/lab_pin.sym} 20 640 0 0 {name=l_MNDB5b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 640 0 0 {name=MPDB5 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 610 0 0 {name=l_MPDB5s lab=ap}
C {devices/lab_pin.sym} 140 670 0 0 {name=l_MPDB5d lab=ap}
C {devices/lab_pin.sym} 100 640 0 0 {name=l_MPDB5g lab=p2}
C {devices/lab_pin.sym} 140 640 0 0 {name=l_MPDB5b lab=vdd}
T {S6: fbp to an in p2} 300 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MN6 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l_MN6d lab=fbp}
C {devices/lab_pin.sym} 320 430 0 0 {name=l_MN6s lab=an}
C {devices/lab_pin.sym} 280 400 0 0 {name=l_MN6g lab=p2}
C {devices/lab_pin.sym} 320 400 0 0 {name=l_MN6b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=MP6 w=20u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 0 {name=l_MP6s lab=an}
C {devices/lab_pin.sym} 440 430 0 0 {name=l_MP6d lab=fbp}
C {devices/lab_pin.sym} 400 400 0 0 {name=l_MP6g lab=p2b}
C {devices/lab_pin.sym} 440 400 0 0 {name=l_MP6b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 520 0 0 {name=MNDA6 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l_MNDA6d lab=fbp}
C {devices/lab_pin.sym} 320 550 0 0 {name=l_MNDA6s lab=fbp}
C {devices/lab_pin.sym} 280 520 0 0 {name=l_MNDA6g lab=p2b}
C {devices/lab_pin.sym} 320 520 0 0 {name=l_MNDA6b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MPDA6 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 0 {name=l_MPDA6s lab=fbp}
C {devices/lab_pin.sym} 440 550 0 0 {name=l_MPDA6d lab=fbp}
C {devices/lab_pin.sym} 400 520 0 0 {name=l_MPDA6g lab=p2}
C {devices/lab_pin.sym} 440 520 0 0 {name=l_MPDA6b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 640 0 0 {name=MNDB6 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 610 0 0 {name=l_MNDB6d lab=an}
C {devices/lab_pin.sym} 320 670 0 0 {name=l_MNDB6s lab=an}
C {devices/lab_pin.sym} 280 640 0 0 {name=l_MNDB6g lab=p2b}
C {devices/lab_pin.sym} 320 640 0 0 {name=l_MNDB6b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=MPDB6 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 610 0 0 {name=l_MPDB6s lab=an}
C {devices/lab_pin.sym} 440 670 0 0 {name=l_MPDB6d lab=an}
C {devices/lab_pin.sym} 400 640 0 0 {name=l_MPDB6g lab=p2}
C {devices/lab_pin.sym} 440 640 0 0 {name=l_MPDB6b lab=vdd}
T {S7: inn to bp in p2 (input moves to port B, inverted)} 600 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MN7 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l_MN7d lab=inn}
C {devices/lab_pin.sym} 620 430 0 0 {name=l_MN7s lab=bp}
C {devices/lab_pin.sym} 580 400 0 0 {name=l_MN7g lab=p2}
C {devices/lab_pin.sym} 620 400 0 0 {name=l_MN7b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=MP7 w=20u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 0 {name=l_MP7s lab=bp}
C {devices/lab_pin.sym} 740 430 0 0 {name=l_MP7d lab=inn}
C {devices/lab_pin.sym} 700 400 0 0 {name=l_MP7g lab=p2b}
C {devices/lab_pin.sym} 740 400 0 0 {name=l_MP7b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MNDA7 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l_MNDA7d lab=inn}
C {devices/lab_pin.sym} 620 550 0 0 {name=l_MNDA7s lab=inn}
C {devices/lab_pin.sym} 580 520 0 0 {name=l_MNDA7g lab=p2b}
C {devices/lab_pin.sym} 620 520 0 0 {name=l_MNDA7b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 520 0 0 {name=MPDA7 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 0 {name=l_MPDA7s lab=inn}
C {devices/lab_pin.sym} 740 550 0 0 {name=l_MPDA7d lab=inn}
C {devices/lab_pin.sym} 700 520 0 0 {name=l_MPDA7g lab=p2}
C {devices/lab_pin.sym} 740 520 0 0 {name=l_MPDA7b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 640 0 0 {name=MNDB7 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 0 {name=l_MNDB7d lab=bp}
C {devices/lab_pin.sym} 620 670 0 0 {name=l_MNDB7s lab=bp}
C {devices/lab_pin.sym} 580 640 0 0 {name=l_MNDB7g lab=p2b}
C {devices/lab_pin.sym} 620 640 0 0 {name=l_MNDB7b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 640 0 0 {name=MPDB7 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 610 0 0 {name=l_MPDB7s lab=bp}
C {devices/lab_pin.sym} 740 670 0 0 {name=l_MPDB7d lab=bp}
C {devices/lab_pin.sym} 700 640 0 0 {name=l_MPDB7g lab=p2}
C {devices/lab_pin.sym} 740 640 0 0 {name=l_MPDB7b lab=vdd}
T {S8: inp to bn in p2} 900 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MN8 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l_MN8d lab=inp}
C {devices/lab_pin.sym} 920 430 0 0 {name=l_MN8s lab=bn}
C {devices/lab_pin.sym} 880 400 0 0 {name=l_MN8g lab=p2}
C {devices/lab_pin.sym} 920 400 0 0 {name=l_MN8b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 400 0 0 {name=MP8 w=20u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l_MP8s lab=bn}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l_MP8d lab=inp}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l_MP8g lab=p2b}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l_MP8b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=MNDA8 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 0 {name=l_MNDA8d lab=inp}
C {devices/lab_pin.sym} 920 550 0 0 {name=l_MNDA8s lab=inp}
C {devices/lab_pin.sym} 880 520 0 0 {name=l_MNDA8g lab=p2b}
C {devices/lab_pin.sym} 920 520 0 0 {name=l_MNDA8b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 520 0 0 {name=MPDA8 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 490 0 0 {name=l_MPDA8s lab=inp}
C {devices/lab_pin.sym} 1040 550 0 0 {name=l_MPDA8d lab=inp}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l_MPDA8g lab=p2}
C {devices/lab_pin.sym} 1040 520 0 0 {name=l_MPDA8b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 640 0 0 {name=MNDB8 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 610 0 0 {name=l_MNDB8d lab=bn}
C {devices/lab_pin.sym} 920 670 0 0 {name=l_MNDB8s lab=bn}
C {devices/lab_pin.sym} 880 640 0 0 {name=l_MNDB8g lab=p2b}
C {devices/lab_pin.sym} 920 640 0 0 {name=l_MNDB8b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 640 0 0 {name=MPDB8 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 610 0 0 {name=l_MPDB8s lab=bn}
C {devices/lab_pin.sym} 1040 670 0 0 {name=l_MPDB8d lab=bn}
C {devices/lab_pin.sym} 1000 640 0 0 {name=l_MPDB8g lab=p2}
C {devices/lab_pin.sym} 1040 640 0 0 {name=l_MPDB8b lab=vdd}
