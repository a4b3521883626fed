v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1300 -700 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} -1300 -670 0 0 {name=p2 lab=an}
C {devices/iopin.sym} -1300 -640 0 0 {name=p3 lab=bp}
C {devices/iopin.sym} -1300 -610 0 0 {name=p4 lab=bn}
C {devices/iopin.sym} -1300 -580 0 0 {name=p5 lab=c2p}
C {devices/iopin.sym} -1300 -550 0 0 {name=p6 lab=c2n}
C {devices/iopin.sym} -1300 -520 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -1300 -490 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -1300 -460 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -760 -500 0 1 {name=MPD w=4u l=8u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} -780 -530 0 0 {name=l1 lab=vdd global=false}
C {devices/lab_pin.sym} -780 -400 0 0 {name=l2 lab=ib}
T {ten units of 4/8 um,
0.1 uA each} -1080 -470 0 0 0.2 0.2 {}
T {p side: i(c2p) = gmd (v(ap) - v(bp))} -60 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -500 0 1 {name=MTAP w=24u l=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -500 0 0 {name=MTBP w=24u l=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 20 -530 0 0 {name=l3 lab=vdd global=false}
C {devices/vdd.sym} 280 -530 0 0 {name=l4 lab=vdd global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -350 0 0 {name=MAP w=40u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -350 0 1 {name=MBP w=40u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 150 -420 3 0 {name=RDP w=0.5e-6 l=506e-6 b=39 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l5 lab=sap}
C {devices/lab_pin.sym} 280 -420 0 1 {name=l6 lab=sbp}
C {devices/lab_pin.sym} -80 -350 0 0 {name=l7 lab=ap}
C {devices/lab_pin.sym} 380 -350 0 1 {name=l8 lab=bp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MCAP w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 1 {name=MCP w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -80 0 1 {name=MNAP w=4u l=200u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -80 0 0 {name=MNBP w=4u l=200u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 60 -200 0 0 {name=l9 lab=vss global=false}
C {devices/gnd.sym} 240 -200 0 0 {name=l10 lab=vss global=false}
C {devices/gnd.sym} 20 -50 0 0 {name=l11 lab=vss global=false}
C {devices/gnd.sym} 280 -50 0 0 {name=l12 lab=vss global=false}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l13 lab=vcn}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l14 lab=vcn}
C {devices/lab_pin.sym} 100 -280 0 1 {name=l15 lab=dap}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l16 lab=xap}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l17 lab=cp}
C {devices/lab_pin.sym} 560 -280 0 1 {name=l18 lab=c2p}
C {sg13g2_pr/cap_cmim.sym} 460 -250 0 0 {name=C2P model=cap_cmim w=57.7e-6 l=57.7e-6 m=4 spiceprefix=X}
C {devices/gnd.sym} 460 -220 0 0 {name=l19 lab=vss global=false}
T {n side: i(c2n) = gmd (v(an) - v(bn))} 1240 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -500 0 1 {name=MTAN w=24u l=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -500 0 0 {name=MTBN w=24u l=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 1320 -530 0 0 {name=l20 lab=vdd global=false}
C {devices/vdd.sym} 1580 -530 0 0 {name=l21 lab=vdd global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -350 0 0 {name=MAN w=40u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -350 0 1 {name=MBN w=40u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1450 -420 3 0 {name=RDN w=0.5e-6 l=506e-6 b=39 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1320 -420 0 0 {name=l22 lab=san}
C {devices/lab_pin.sym} 1580 -420 0 1 {name=l23 lab=sbn}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l24 lab=an}
C {devices/lab_pin.sym} 1680 -350 0 1 {name=l25 lab=bn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 0 {name=MCAN w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 1 {name=MCN w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -80 0 1 {name=MNAN w=4u l=200u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -80 0 0 {name=MNBN w=4u l=200u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 1360 -200 0 0 {name=l26 lab=vss global=false}
C {devices/gnd.sym} 1540 -200 0 0 {name=l27 lab=vss global=false}
C {devices/gnd.sym} 1320 -50 0 0 {name=l28 lab=vss global=false}
C {devices/gnd.sym} 1580 -50 0 0 {name=l29 lab=vss global=false}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l30 lab=vcn}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l31 lab=vcn}
C {devices/lab_pin.sym} 1400 -280 0 1 {name=l32 lab=dan}
C {devices/lab_pin.sym} 1320 -140 0 0 {name=l33 lab=xan}
C {devices/lab_pin.sym} 1580 -140 0 1 {name=l34 lab=cn}
C {devices/lab_pin.sym} 1860 -280 0 1 {name=l35 lab=c2n}
C {sg13g2_pr/cap_cmim.sym} 1760 -250 0 0 {name=C2N model=cap_cmim w=57.7e-6 l=57.7e-6 m=4 spiceprefix=X}
C {devices/gnd.sym} 1760 -220 0 0 {name=l36 lab=vss global=false}
T {tail of A: 24/48 um, the diode units' W/L.
Area for matching (0.9 mV at the input)
and low flicker; W/L no lower, so that it
stays 0.1 V above saturation with bp at
2.1 V (3.0 V, ss, 0 C)} -330 -560 0 0 0.2 0.2 {}
T {tail of B: equal to MTAP} 420 -540 0 0 0.2 0.2 {}
T {A device: 40/4 um at 0.1 uA, weak
inversion, 1/gm ~0.45 MOhm << RD/2;
own n-well at its source} -330 -420 0 0 0.2 0.2 {}
T {B device: matched to MAP;
its drain is the output} 420 -420 0 0 0.2 0.2 {}
T {RDP between the sources ~10.4 MOhm (40 segments of 0.5/506 um):
gmd = 1/(RD/2 + 1/gm) ~ 179 nS, Gm2 = gmd/2 ~ 89 nS} -60 -660 0 0 0.2 0.2 {}
T {cascode: holds MNAP at
MNBP's Vds} -330 -250 0 0 0.2 0.2 {}
T {cascode: output resistance
~20 GOhm} 420 -190 0 0 0.2 0.2 {}
T {mirror: 4/200 um in strong inversion
(gm ~0.55 uS) for 0.8 mV of offset at
the input and a flicker corner near
25 Hz; its wide-swing cascode lets
c2p go down to about 0.5 V} -330 -110 0 0 0.2 0.2 {}
T {copy: equal to MNAP} 420 -100 0 0 0.2 0.2 {}
T {C2: 4 x 57.7/57.7 um cmim ~ 20 pF;
the local loop crosses near 1.4 kHz} 500 -340 0 0 0.2 0.2 {}
T {every device equal to its p-side
counterpart} 1720 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -500 0 0 {name=MTV w=2u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/vdd.sym} 2120 -530 0 0 {name=l37 lab=vdd global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -200 0 0 {name=MBC w=1u l=200u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/gnd.sym} 2120 -170 0 0 {name=l38 lab=vss global=false}
C {devices/lab_pin.sym} 2220 -260 0 1 {name=l39 lab=vcn}
T {half a unit: 50 nA} 2200 -540 0 0 0.2 0.2 {}
T {long diode in strong inversion: vcn is a
cascode's Vgs + ~0.4 V, so the mirror
devices stay 0.1 V above saturation} 2240 -150 0 0 0.2 0.2 {}
N -780 -500 -820 -500 {}
N -820 -500 -820 -530 {}
N -820 -530 -780 -530 {}
N -740 -500 -740 -450 {}
N -740 -450 -780 -450 {}
N -780 -470 -780 -450 {}
N -780 -450 -780 -400 {}
N -740 -500 -740 -580 {}
N 20 -500 -20 -500 {}
N -20 -500 -20 -530 {}
N -20 -530 20 -530 {}
N 280 -500 320 -500 {}
N 320 -500 320 -530 {}
N 320 -530 280 -530 {}
N 60 -500 150 -500 {}
N 150 -500 240 -500 {}
N 150 -500 150 -580 {}
N 20 -470 20 -420 {}
N 20 -420 20 -380 {}
N 280 -470 280 -420 {}
N 280 -420 280 -380 {}
N 20 -350 60 -350 {}
N 60 -350 60 -380 {}
N 60 -380 20 -380 {}
N 280 -350 240 -350 {}
N 240 -350 240 -380 {}
N 240 -380 280 -380 {}
N 20 -420 120 -420 {}
N 180 -420 280 -420 {}
N -20 -350 -80 -350 {}
N 320 -350 380 -350 {}
N 20 -200 60 -200 {}
N 280 -200 240 -200 {}
N 20 -80 -20 -80 {}
N -20 -80 -20 -50 {}
N -20 -50 20 -50 {}
N 280 -80 320 -80 {}
N 320 -80 320 -50 {}
N 320 -50 280 -50 {}
N 20 -320 20 -280 {}
N 20 -280 20 -230 {}
N 20 -280 100 -280 {}
N 100 -280 100 -80 {}
N 60 -80 100 -80 {}
N 100 -80 240 -80 {}
N 20 -170 20 -140 {}
N 20 -140 20 -110 {}
N 280 -170 280 -140 {}
N 280 -140 280 -110 {}
N 280 -320 280 -280 {}
N 280 -280 280 -230 {}
N 280 -280 460 -280 {}
N 460 -280 560 -280 {}
N 1320 -500 1280 -500 {}
N 1280 -500 1280 -530 {}
N 1280 -530 1320 -530 {}
N 1580 -500 1620 -500 {}
N 1620 -500 1620 -530 {}
N 1620 -530 1580 -530 {}
N 1360 -500 1450 -500 {}
N 1450 -500 1540 -500 {}
N 1450 -500 1450 -580 {}
N 1320 -470 1320 -420 {}
N 1320 -420 1320 -380 {}
N 1580 -470 1580 -420 {}
N 1580 -420 1580 -380 {}
N 1320 -350 1360 -350 {}
N 1360 -350 1360 -380 {}
N 1360 -380 1320 -380 {}
N 1580 -350 1540 -350 {}
N 1540 -350 1540 -380 {}
N 1540 -380 1580 -380 {}
N 1320 -420 1420 -420 {}
N 1480 -420 1580 -420 {}
N 1280 -350 1220 -350 {}
N 1620 -350 1680 -350 {}
N 1320 -200 1360 -200 {}
N 1580 -200 1540 -200 {}
N 1320 -80 1280 -80 {}
N 1280 -80 1280 -50 {}
N 1280 -50 1320 -50 {}
N 1580 -80 1620 -80 {}
N 1620 -80 1620 -50 {}
N 1620 -50 1580 -50 {}
N 1320 -320 1320 -280 {}
N 1320 -280 1320 -230 {}
N 1320 -280 1400 -280 {}
N 1400 -280 1400 -80 {}
N 1360 -80 1400 -80 {}
N 1400 -80 1540 -80 {}
N 1320 -170 1320 -140 {}
N 1320 -140 1320 -110 {}
N 1580 -170 1580 -140 {}
N 1580 -140 1580 -110 {}
N 1580 -320 1580 -280 {}
N 1580 -280 1580 -230 {}
N 1580 -280 1760 -280 {}
N 1760 -280 1860 -280 {}
N 2120 -500 2160 -500 {}
N 2160 -500 2160 -530 {}
N 2160 -530 2120 -530 {}
N 2080 -500 2080 -580 {}
N -740 -580 150 -580 {}
N 150 -580 1450 -580 {}
N 1450 -580 2080 -580 {}
N 2120 -200 2160 -200 {}
N 2160 -200 2160 -170 {}
N 2160 -170 2120 -170 {}
N 2120 -470 2120 -260 {}
N 2120 -260 2120 -230 {}
N 2080 -200 2080 -260 {}
N 2080 -260 2120 -260 {}
N 2120 -260 2220 -260 {}
