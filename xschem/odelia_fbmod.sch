v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {odelia_fbmod: the feedback modulator, on the divider's taps (not ahead of the divider), so the
divider string is static and no r_on carries the divider's current; only the preamp's gate loads it.
p1: fbp,fbn = tp,tn. p2: fbp,fbn = tn,tp.
CMOS pass gates NMOS 5u / PMOS 10u, L = 0.45u: r_on ~ 520 Ohm at tt and about 820 Ohm at ss, 3.0 V,
inside the 1 kOhm budget, which is set by noise alone (about 6 nV/rtHz with the taps' own 5 kOhm
kept apart). Half-size dummies on both sides, gated in antiphase.} -200 -800 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -500 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -200 -470 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -200 -440 0 0 {name=p3 lab=fbp}
C {devices/iopin.sym} -200 -410 0 0 {name=p4 lab=fbn}
C {devices/iopin.sym} -200 -380 0 0 {name=p5 lab=p1}
C {devices/iopin.sym} -200 -350 0 0 {name=p6 lab=p1b}
C {devices/iopin.sym} -200 -320 0 0 {name=p7 lab=p2}
C {devices/iopin.sym} -200 -290 0 0 {name=p8 lab=p2b}
C {devices/iopin.sym} -200 -260 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 -230 0 0 {name=p10 lab=vss}
T {F1: tp to fbp in p1} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MN1d lab=tp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MN1s lab=fbp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MN1g lab=p1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MN1b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 0 0 0 {name=MP1 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l_MP1s lab=fbp}
C {devices/lab_pin.sym} 140 30 0 0 {name=l_MP1d lab=tp}
C {devices/lab_pin.sym} 100 0 0 0 {name=l_MP1g lab=p1b}
C {devices/lab_pin.sym} 140 0 0 0 {name=l_MP1b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MNDA1 w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l_MNDA1d lab=tp}
C {devices/lab_pin.sym} 20 150 0 0 {name=l_MNDA1s lab=tp}
C {devices/lab_pin.sym} -20 120 0 0 {name=l_MNDA1g lab=p1b}
C {devices/lab_pin.sym} 20 120 0 0 {name=l_MNDA1b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 120 0 0 {name=MPDA1 w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 90 0 0 {name=l_MPDA1s lab=tp}
C {devices/lab_pin.sym} 140 150 0 0 {name=l_MPDA1d lab=tp}
C {devices/lab_pin.sym} 100 120 0 0 {name=l_MPDA1g lab=p1}
C {devices/lab_pin.sym} 140 120 0 0 {name=l_MPDA1b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MNDB1 w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l_MNDB1d lab=fbp}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_MNDB1s lab=fbp}
C {devices/lab_pin.sym} -20 240 0 0 {name=l_MNDB1g lab=p1b}
C {devices/lab_pin.sym} 20 240 0 0 {name=l_MNDB1b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 240 0 0 {name=MPDB1 w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 210 0 0 {name=l_MPDB1s lab=fbp}
C {devices/lab_pin.sym} 140 270 0 0 {name=l_MPDB1d lab=fbp}
C {devices/lab_pin.sym} 100 240 0 0 {name=l_MPDB1g lab=p1}
C {devices/lab_pin.sym} 140 240 0 0 {name=l_MPDB1b lab=vdd}
T {F2: tn to fbn in p1} 300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN2 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l_MN2d lab=tn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l_MN2s lab=fbn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_MN2g lab=p1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_MN2b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MP2 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l_MP2s lab=fbn}
C {devices/lab_pin.sym} 440 30 0 0 {name=l_MP2d lab=tn}
C {devices/lab_pin.sym} 400 0 0 0 {name=l_MP2g lab=p1b}
C {devices/lab_pin.sym} 440 0 0 0 {name=l_MP2b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=MNDA2 w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 0 {name=l_MNDA2d lab=tn}
C {devices/lab_pin.sym} 320 150 0 0 {name=l_MNDA2s lab=tn}
C {devices/lab_pin.sym} 280 120 0 0 {name=l_MNDA2g lab=p1b}
C {devices/lab_pin.sym} 320 120 0 0 {name=l_MNDA2b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 120 0 0 {name=MPDA2 w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 90 0 0 {name=l_MPDA2s lab=tn}
C {devices/lab_pin.sym} 440 150 0 0 {name=l_MPDA2d lab=tn}
C {devices/lab_pin.sym} 400 120 0 0 {name=l_MPDA2g lab=p1}
C {devices/lab_pin.sym} 440 120 0 0 {name=l_MPDA2b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=MNDB2 w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 0 {name=l_MNDB2d lab=fbn}
C {devices/lab_pin.sym} 320 270 0 0 {name=l_MNDB2s lab=fbn}
C {devices/lab_pin.sym} 280 240 0 0 {name=l_MNDB2g lab=p1b}
C {devices/lab_pin.sym} 320 240 0 0 {name=l_MNDB2b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 240 0 0 {name=MPDB2 w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 210 0 0 {name=l_MPDB2s lab=fbn}
C {devices/lab_pin.sym} 440 270 0 0 {name=l_MPDB2d lab=fbn}
C {devices/lab_pin.sym} 400 240 0 0 {name=l_MPDB2g lab=p1}
C {devices/lab_pin.sym} 440 240 0 0 {name=l_MPDB2b lab=vdd}
T {F3: tn to fbp in p2} 600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN3 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MN3d lab=tn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MN3s lab=fbp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MN3g lab=p2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MN3b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MP3 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l_MP3s lab=fbp}
C {devices/lab_pin.sym} 740 30 0 0 {name=l_MP3d lab=tn}
C {devices/lab_pin.sym} 700 0 0 0 {name=l_MP3g lab=p2b}
C {devices/lab_pin.sym} 740 0 0 0 {name=l_MP3b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 120 0 0 {name=MNDA3 w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 0 {name=l_MNDA3d lab=tn}
C {devices/lab_pin.sym} 620 150 0 0 {name=l_MNDA3s lab=tn}
C {devices/lab_pin.sym} 580 120 0 0 {name=l_MNDA3g lab=p2b}
C {devices/lab_pin.sym} 620 120 0 0 {name=l_MNDA3b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 120 0 0 {name=MPDA3 w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 90 0 0 {name=l_MPDA3s lab=tn}
C {devices/lab_pin.sym} 740 150 0 0 {name=l_MPDA3d lab=tn}
C {devices/lab_pin.sym} 700 120 0 0 {name=l_MPDA3g lab=p2}
C {devices/lab_pin.sym} 740 120 0 0 {name=l_MPDA3b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 240 0 0 {name=MNDB3 w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 210 0 0 {name=l_MNDB3d lab=fbp}
C {devices/lab_pin.sym} 620 270 0 0 {name=l_MNDB3s lab=fbp}
C {devices/lab_pin.sym} 580 240 0 0 {name=l_MNDB3g lab=p2b}
C {devices/lab_pin.sym} 620 240 0 0 {name=l_MNDB3b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 240 0 0 {name=MPDB3 w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 210 0 0 {name=l_MPDB3s lab=fbp}
C {devices/lab_pin.sym} 740 270 0 0 {name=l_MPDB3d lab=fbp}
C {devices/lab_pin.sym} 700 240 0 0 {name=l_MPDB3g lab=p2}
C {devices/lab_pin.sym} 740 240 0 0 {name=l_MPDB3b lab=vdd}
T {F4: tp to fbn in p2} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN4 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l_MN4d lab=tp}
C {devices/lab_pin.sym} 920 30 0 0 {name=l_MN4s lab=fbn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_MN4g lab=p2}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_MN4b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 0 0 0 {name=MP4 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l_MP4s lab=fbn}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l_MP4d lab=tp}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l_MP4g lab=p2b}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l_MP4b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 120 0 0 {name=MNDA4 w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 90 0 0 {name=l_MNDA4d lab=tp}
C {devices/lab_pin.sym} 920 150 0 0 {name=l_MNDA4s lab=tp}
C {devices/lab_pin.sym} 880 120 0 0 {name=l_MNDA4g lab=p2b}
C {devices/lab_pin.sym} 920 120 0 0 {name=l_MNDA4b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 120 0 0 {name=MPDA4 w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 90 0 0 {name=l_MPDA4s lab=tp}
C {devices/lab_pin.sym} 1040 150 0 0 {name=l_MPDA4d lab=tp}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l_MPDA4g lab=p2}
C {devices/lab_pin.sym} 1040 120 0 0 {name=l_MPDA4b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 0 {name=MNDB4 w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 210 0 0 {name=l_MNDB4d lab=fbn}
C {devices/lab_pin.sym} 920 270 0 0 {name=l_MNDB4s lab=fbn}
C {devices/lab_pin.sym} 880 240 0 0 {name=l_MNDB4g lab=p2b}
C {devices/lab_pin.sym} 920 240 0 0 {name=l_MNDB4b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 240 0 0 {name=MPDB4 w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 210 0 0 {name=l_MPDB4s lab=fbn}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l_MPDB4d lab=fbn}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l_MPDB4g lab=p2}
C {devices/lab_pin.sym} 1040 240 0 0 {name=l_MPDB4b lab=vdd}
