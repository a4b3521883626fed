v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {odelia_buf: two-stage Miller op amp, wired as a unity-gain follower in the chip (inn = out).
PMOS input pair (own n-well at the tail) so the input reaches vcm-0.6 V with margin; NMOS mirror load;
NMOS common-source second stage with a class-A PMOS source of 2.5 uA: the divider (about 0.5 MOhm
to vcm, 0.45 MOhm with bcs rppd) takes 2.2 uA at vcm+1 V, the output of a 20 mV overload.
Miller cap CC (cmim) with rppd nulling resistor RZ.
Currents from the ib diode (1 uA): tail 0.5 uA, output 2.5 uA, 3.0 uA from vdd besides ib.} -400 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -640 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -610 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -400 -580 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -550 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MPD w=5u l=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l4 lab=vdd}
T {bias diode: 4 units of 5/4 um at 0.25 uA each (0.2 uA/sq,
near weak inversion: Vsd,sat ~0.1 V for tail and source)} 60 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=MT w=5u l=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l8 lab=vdd}
T {tail: 2 units = 0.5 uA; low Vsd,sat keeps the
input range up to vcm+0.6 V at 3.0 V, 0 C} 460 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MI1 w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l11 lab=d1}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l12 lab=tail}
T {input pair, inverting side: 40/2 um at 0.25 uA,
weak inversion, gm ~5.8 uS, Vsg ~0.58 V (0.67 V slow, 0 C)} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=MI2 w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l16 lab=tail}
T {input pair, non-inverting side: matched to MI1} 460 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=d1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=vss}
T {mirror load diode: 4/4 um at 0.25 uA} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=d1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
T {mirror load output: matched to MN1} 460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MO w=4u l=4u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 lab=vss}
T {second stage: 10 units of MN1 at 10x its current
(2.5 uA), so no systematic offset; gm ~43 uS} 860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=MP w=5u l=4u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l30 lab=ib}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l31 lab=out}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l32 lab=vdd}
T {class-A source: 10 units = 2.5 uA; with 1.5 uA the output
stuck at vcm+0.8 V in overload (ss_cold) and at vcm+0.67 V (ff_cold)} 860 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -250 0 0 {name=RZ w=0.5e-6 l=290e-6 b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1200 -280 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 1200 -220 0 0 {name=l34 lab=z}
T {nulling resistor ~150 kOhm (0.5/290 um), above 1/gm(MO) even at
0.3 uA (out at vcm+1 V, bcs rppd): a left-half-plane zero near the
unity-gain frequency offsets the output pole of the 5 pF load} 1260 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CC model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l35 lab=z}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l36 lab=out}
T {Miller cap ~6 pF (63/63 um): GBW ~ gm(MI)/(2 pi CC) ~ 150 kHz, about
200 kHz at tt with the zero, >= 100 kHz with margin at the slow hot corner} 1260 -40 0 0 0.2 0.2 {}
