v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {odelia_preamp: two-port preamplifier, v(pop,pon) = A*[v(ap,an) + v(bp,bn)], A = gm*RL ~ 16.
Two PMOS pairs in weak inversion share the rppd loads; each pair has its own tail and n-well (bulk at
its common source), so the ports differ only by mismatch, which port swapping averages (reference 3.4.1).
Loads to vss set the output common mode at 6 uA * RL ~ 1.5 V, the input common mode of Gm1.} -200 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -500 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} -200 -470 0 0 {name=p2 lab=an}
C {devices/iopin.sym} -200 -440 0 0 {name=p3 lab=bp}
C {devices/iopin.sym} -200 -410 0 0 {name=p4 lab=bn}
C {devices/iopin.sym} -200 -380 0 0 {name=p5 lab=pop}
C {devices/iopin.sym} -200 -350 0 0 {name=p6 lab=pon}
C {devices/iopin.sym} -200 -320 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -200 -290 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 -260 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MPD w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l4 lab=vdd}
T {bias diode: 2/4 um at 1 uA, Vov ~0.25 V in strong
inversion so the 6:1 tails copy it well} 60 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=MTA w=2u l=4u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l7 lab=sa}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l8 lab=vdd}
T {tail A: 6 x the diode, 3 uA per input device} 360 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=MTB w=2u l=4u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l11 lab=sb}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l12 lab=vdd}
T {tail B: equal to tail A} 660 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MA1 w=200u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l13 lab=sa}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l14 lab=ap}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l15 lab=pon}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l16 lab=sa}
T {port A pair: W/L = 200/2 at 3 uA, IC ~0.45,
gm/ID ~21 /V (weak inversion, least noise
per uA); 400 um2 keeps 1/f low at fck} 60 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MA2 w=200u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l17 lab=sa}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l18 lab=an}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l19 lab=pop}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l20 lab=sa}
T {matched to MA1} 360 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MB1 w=200u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l21 lab=sb}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l22 lab=bp}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l23 lab=pon}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l24 lab=sb}
T {port B pair: equal to port A} 660 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MB2 w=200u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l25 lab=sb}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l26 lab=bn}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l27 lab=pop}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l28 lab=sb}
T {matched to MB1} 960 -330 0 0 0.2 0.2 {}
T {loads: 8 rppd units in series per side, w=1u l=122u (~31.8 kOhm each), RL ~254 kOhm.
gm*RL sets A; RL*6 uA sets the output common mode. Equal units on both sides; Gm1's degeneration
is rppd too, so A*Gm1 ~ RL/Rdeg holds the loop's -3 dB corner over temperature and passive corners.} 0 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 0 0 0 {name=RLp1 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 -30 0 0 {name=lrp1a lab=pop}
C {devices/lab_pin.sym} 80 30 0 0 {name=lrp1b lab=rlp_1}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=RLp2 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 -30 0 0 {name=lrp2a lab=rlp_1}
C {devices/lab_pin.sym} 160 30 0 0 {name=lrp2b lab=rlp_2}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=RLp3 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=lrp3a lab=rlp_2}
C {devices/lab_pin.sym} 240 30 0 0 {name=lrp3b lab=rlp_3}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RLp4 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lrp4a lab=rlp_3}
C {devices/lab_pin.sym} 320 30 0 0 {name=lrp4b lab=rlp_4}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RLp5 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=lrp5a lab=rlp_4}
C {devices/lab_pin.sym} 400 30 0 0 {name=lrp5b lab=rlp_5}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RLp6 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=lrp6a lab=rlp_5}
C {devices/lab_pin.sym} 480 30 0 0 {name=lrp6b lab=rlp_6}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=RLp7 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=lrp7a lab=rlp_6}
C {devices/lab_pin.sym} 560 30 0 0 {name=lrp7b lab=rlp_7}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=RLp8 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=lrp8a lab=rlp_7}
C {devices/lab_pin.sym} 640 30 0 0 {name=lrp8b lab=vss}
C {sg13g2_pr/rppd.sym} 80 150 0 0 {name=RLn1 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 120 0 0 {name=lrn1a lab=pon}
C {devices/lab_pin.sym} 80 180 0 0 {name=lrn1b lab=rln_1}
C {sg13g2_pr/rppd.sym} 160 150 0 0 {name=RLn2 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 120 0 0 {name=lrn2a lab=rln_1}
C {devices/lab_pin.sym} 160 180 0 0 {name=lrn2b lab=rln_2}
C {sg13g2_pr/rppd.sym} 240 150 0 0 {name=RLn3 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 120 0 0 {name=lrn3a lab=rln_2}
C {devices/lab_pin.sym} 240 180 0 0 {name=lrn3b lab=rln_3}
C {sg13g2_pr/rppd.sym} 320 150 0 0 {name=RLn4 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 120 0 0 {name=lrn4a lab=rln_3}
C {devices/lab_pin.sym} 320 180 0 0 {name=lrn4b lab=rln_4}
C {sg13g2_pr/rppd.sym} 400 150 0 0 {name=RLn5 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 120 0 0 {name=lrn5a lab=rln_4}
C {devices/lab_pin.sym} 400 180 0 0 {name=lrn5b lab=rln_5}
C {sg13g2_pr/rppd.sym} 480 150 0 0 {name=RLn6 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 120 0 0 {name=lrn6a lab=rln_5}
C {devices/lab_pin.sym} 480 180 0 0 {name=lrn6b lab=rln_6}
C {sg13g2_pr/rppd.sym} 560 150 0 0 {name=RLn7 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 120 0 0 {name=lrn7a lab=rln_6}
C {devices/lab_pin.sym} 560 180 0 0 {name=lrn7b lab=rln_7}
C {sg13g2_pr/rppd.sym} 640 150 0 0 {name=RLn8 w=1e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 120 0 0 {name=lrn8a lab=rln_7}
C {devices/lab_pin.sym} 640 180 0 0 {name=lrn8b lab=vss}
