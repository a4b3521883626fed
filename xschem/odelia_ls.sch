v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {odelia_ls: level shifter from the 1.2 V core supply vddc to vdd, for the switch gates.
Cross-coupled core: MN1 (gate in) pulls a, MN2 (gate inb) pulls b, the PMOS loads MP1/MP2 cross-coupled.
b is the late node when in rises (it waits for a to fall) and the early node when in falls, so both
outputs are taken from b: out = b after two inversions, outb = b after three. Each output then turns
its switch on late and off early, which adds to the dead time instead of eating it.
Static current is leakage only: in each state one device of every branch is off.} -200 -860 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -560 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -200 -530 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -500 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -200 -470 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -440 0 0 {name=p5 lab=vddc}
C {devices/iopin.sym} -200 -410 0 0 {name=p6 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -400 0 0 {name=xinv VDD=vddc VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l2 lab=inb}
T {inv_1 on vddc: inb for MN2; it only drives one hv gate} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MP1 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l4 lab=b}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l6 lab=vdd}
T {cross-coupled loads, narrow and long: ~34 uA at |Vgs| = 3.6 V (ss, 0 C), under a third of MN1's
~110 uA at Vgs = 1.08 V, so the pull-down wins with margin (it still flips at vddc = 0.9 V);
b, a light node, still charges in ~1 ns} 60 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=MP2 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l8 lab=a}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l9 lab=b}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l10 lab=vdd}
T {matched to MP1} 460 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l12 lab=in}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l14 lab=vss}
T {pull-down driven at vddc swing: 4u/0.45u gives ~110 uA at Vgs = 1.08 V, ss, 0 C,
far above its load MP1; thick-oxide gate is safe at 1.2 V} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MN2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l15 lab=b}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l16 lab=inb}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l18 lab=vss}
T {matched to MN1} 460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MP3 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l20 lab=b}
C {devices/lab_pin.sym} 20 130 0 0 {name=l21 lab=bi}
C {devices/lab_pin.sym} 20 100 0 0 {name=l22 lab=vdd}
T {first inverter on b: small, so b stays a light node (fast edges, little crowbar)} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l23 lab=bi}
C {devices/lab_pin.sym} -20 200 0 0 {name=l24 lab=b}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MP4 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 380 100 0 0 {name=l28 lab=bi}
C {devices/lab_pin.sym} 420 130 0 0 {name=l29 lab=bi2}
C {devices/lab_pin.sym} 420 100 0 0 {name=l30 lab=vdd}
T {third inversion for outb: its delay (0.1-0.4 ns) is the out/outb skew} 460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l31 lab=bi2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 lab=bi}
C {devices/lab_pin.sym} 420 230 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP5 w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l36 lab=bi}
C {devices/lab_pin.sym} 20 430 0 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 20 400 0 0 {name=l38 lab=vdd}
T {out driver: 0.2-0.4 pF of switch gates in ~1-2 ns; PMOS twice the NMOS for equal edges} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MN5 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l39 lab=out}
C {devices/lab_pin.sym} -20 500 0 0 {name=l40 lab=bi}
C {devices/lab_pin.sym} 20 530 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MP6 w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l44 lab=bi2}
C {devices/lab_pin.sym} 420 430 0 0 {name=l45 lab=outb}
C {devices/lab_pin.sym} 420 400 0 0 {name=l46 lab=vdd}
T {outb driver: equal to the out driver} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MN6 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l47 lab=outb}
C {devices/lab_pin.sym} 380 500 0 0 {name=l48 lab=bi2}
C {devices/lab_pin.sym} 420 530 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 420 500 0 0 {name=l50 lab=vss}
T {wire loads of the cell's short local nets} 0 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=lw1a lab=inb}
C {devices/lab_pin.sym} 0 430 0 0 {name=lw1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 80 370 0 0 {name=lw2a lab=a}
C {devices/lab_pin.sym} 80 430 0 0 {name=lw2b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 400 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 160 370 0 0 {name=lw3a lab=b}
C {devices/lab_pin.sym} 160 430 0 0 {name=lw3b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 400 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 370 0 0 {name=lw4a lab=bi}
C {devices/lab_pin.sym} 240 430 0 0 {name=lw4b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 400 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=lw5a lab=bi2}
C {devices/lab_pin.sym} 320 430 0 0 {name=lw5b lab=vss}
