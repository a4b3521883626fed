v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=an}
C {devices/iopin.sym} -400 -640 0 0 {name=p3 lab=bp}
C {devices/iopin.sym} -400 -610 0 0 {name=p4 lab=bn}
C {devices/iopin.sym} -400 -580 0 0 {name=p5 lab=pop}
C {devices/iopin.sym} -400 -550 0 0 {name=p6 lab=pon}
C {devices/iopin.sym} -400 -520 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -400 -490 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -460 0 0 {name=p9 lab=vss}
N -60 -620 760 -620 {lab=vdd}
C {devices/lab_pin.sym} -60 -620 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -540 0 0 {name=MPD w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -540 0 0 {name=MTA w=2u l=4u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -540 0 0 {name=MTB w=2u l=4u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
N 20 -570 20 -620 {lab=vdd}
C {devices/lab_pin.sym} 20 -540 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 320 -570 320 -620 {lab=vdd}
C {devices/lab_pin.sym} 320 -540 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 720 -570 720 -620 {lab=vdd}
C {devices/lab_pin.sym} 720 -540 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l5 sig_type=std_logic lab=ib}
N 20 -510 20 -480 {lab=ib}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 280 -540 0 0 {name=l7 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 680 -540 0 0 {name=l8 sig_type=std_logic lab=ib}
T {2/4 um at 1 uA, strong inversion,
so the 6:1 tails copy it well} 60 -600 0 0 0.2 0.2 {}
T {6 uA a pair, 3 uA a device} 360 -600 0 0 0.2 0.2 {}
T {equal to tail A} 760 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -320 0 0 {name=MA1 w=200u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -320 0 1 {name=MA2 w=200u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -320 0 0 {name=MB2 w=200u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -320 0 1 {name=MB1 w=200u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -350 220 -400 {lab=sa}
N 420 -350 420 -400 {lab=sa}
N 220 -400 420 -400 {lab=sa}
N 320 -510 320 -400 {lab=sa}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l9 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l10 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l11 sig_type=std_logic lab=sa}
N 620 -350 620 -400 {lab=sb}
N 820 -350 820 -400 {lab=sb}
N 620 -400 820 -400 {lab=sb}
N 720 -510 720 -400 {lab=sb}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l12 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l13 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l14 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l15 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 460 -320 0 1 {name=l16 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l17 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 860 -320 0 1 {name=l18 sig_type=std_logic lab=bp}
N 220 -290 220 -240 {lab=pon}
C {devices/lab_pin.sym} 220 -240 1 0 {name=l19 sig_type=std_logic lab=pon}
N 420 -290 420 -240 {lab=pop}
C {devices/lab_pin.sym} 420 -240 1 0 {name=l20 sig_type=std_logic lab=pop}
N 620 -290 620 -240 {lab=pop}
C {devices/lab_pin.sym} 620 -240 1 0 {name=l21 sig_type=std_logic lab=pop}
N 820 -290 820 -240 {lab=pon}
C {devices/lab_pin.sym} 820 -240 1 0 {name=l22 sig_type=std_logic lab=pon}
T {200/2 um at 3 uA: IC ~0.45, gm/ID ~21 /V,
weak inversion for the least noise per uA;
400 um2 keeps 1/f low at fck} 60 -270 0 0 0.2 0.2 {}
T {port B equal to port A; mismatch
between ports averages out by swapping} 640 -270 0 0 0.2 0.2 {}
T {8 units a side, 1/122 um (~31.8 kOhm each), RL ~254 kOhm:
A = gm RL ~15.5, output CM = 6 uA RL ~1.5 V. rppd like Gm1's
degeneration, so A Gm1 follows RL/Rdeg over corners} 1000 -700 0 0 0.2 0.2 {}
N 1100 -600 1100 -580 {lab=pop}
C {devices/lab_pin.sym} 1100 -600 1 0 {name=l23 sig_type=std_logic lab=pop}
C {sg13g2_pr/rppd.sym} 1100 -550 0 0 {name=RLp1 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1100 -520 1100 -500 {}
C {sg13g2_pr/rppd.sym} 1100 -470 0 0 {name=RLp2 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1100 -440 1100 -420 {}
C {sg13g2_pr/rppd.sym} 1100 -390 0 0 {name=RLp3 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1100 -360 1100 -340 {}
C {sg13g2_pr/rppd.sym} 1100 -310 0 0 {name=RLp4 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1100 -280 1100 -260 {}
C {sg13g2_pr/rppd.sym} 1100 -230 0 0 {name=RLp5 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1100 -200 1100 -180 {}
C {sg13g2_pr/rppd.sym} 1100 -150 0 0 {name=RLp6 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1100 -120 1100 -100 {}
C {sg13g2_pr/rppd.sym} 1100 -70 0 0 {name=RLp7 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1100 -40 1100 -20 {}
C {sg13g2_pr/rppd.sym} 1100 10 0 0 {name=RLp8 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1100 40 1100 60 {lab=vss}
N 1300 -600 1300 -580 {lab=pon}
C {devices/lab_pin.sym} 1300 -600 1 0 {name=l24 sig_type=std_logic lab=pon}
C {sg13g2_pr/rppd.sym} 1300 -550 0 0 {name=RLn1 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1300 -520 1300 -500 {}
C {sg13g2_pr/rppd.sym} 1300 -470 0 0 {name=RLn2 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1300 -440 1300 -420 {}
C {sg13g2_pr/rppd.sym} 1300 -390 0 0 {name=RLn3 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1300 -360 1300 -340 {}
C {sg13g2_pr/rppd.sym} 1300 -310 0 0 {name=RLn4 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1300 -280 1300 -260 {}
C {sg13g2_pr/rppd.sym} 1300 -230 0 0 {name=RLn5 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1300 -200 1300 -180 {}
C {sg13g2_pr/rppd.sym} 1300 -150 0 0 {name=RLn6 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1300 -120 1300 -100 {}
C {sg13g2_pr/rppd.sym} 1300 -70 0 0 {name=RLn7 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1300 -40 1300 -20 {}
C {sg13g2_pr/rppd.sym} 1300 10 0 0 {name=RLn8 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1300 40 1300 60 {lab=vss}
N 1100 60 1300 60 {lab=vss}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l25 sig_type=std_logic lab=vss}
