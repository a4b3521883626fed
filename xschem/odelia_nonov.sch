v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {odelia_nonov: non-overlapping two-phase generator on the 1.2 V core supply vddc.
ph1 = NOR(clkb, d2), ph2 = NOR(clk, d1); d1, d2 are ph1, ph2 through their feedback delay.
A phase rises only after the other has fallen and crossed its delay, so the dead time at each
edge is one feedback delay plus one nor2; clk held high parks the block in ph1 (ph1 = 1, ph2 = 0).
ph1/ph2 drive only the level shifters' inputs (one hv NMOS gate and one inv_1 each), so the nor2
outputs drive them directly, without buffers.} -200 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -500 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -200 -470 0 0 {name=p2 lab=ph1}
C {devices/iopin.sym} -200 -440 0 0 {name=p3 lab=ph2}
C {devices/iopin.sym} -200 -410 0 0 {name=p4 lab=vddc}
C {devices/iopin.sym} -200 -380 0 0 {name=p5 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -450 0 0 {name=xinv VDD=vddc VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 60 -450 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 140 -450 0 0 {name=l2 lab=clkb}
T {inv_1: clkb for the ph1 gate; with xn2 the only load on clk's 1 kOhm source} 160 -470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 100 -300 0 0 {name=xn1 VDD=vddc VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 40 -320 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 40 -280 0 0 {name=l4 lab=d2}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l5 lab=ph1}
T {nor2_1: ph1 high when clk is high and ph2 has fallen through its delay} 180 -320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 100 -150 0 0 {name=xn2 VDD=vddc VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 40 -170 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 40 -130 0 0 {name=l7 lab=d1}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l8 lab=ph2}
T {nor2_1: ph2 high when clk is low and ph1 has fallen through its delay} 180 -170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 100 0 0 0 {name=xd1_1 VDD=vddc VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 60 0 0 0 {name=l9 lab=ph1}
C {devices/lab_pin.sym} 140 0 0 0 {name=l10 lab=d1_1}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=R1 w=1e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l11 lab=d1_1}
C {devices/lab_pin.sym} 250 30 0 0 {name=l12 lab=d1_r}
C {sg13g2_pr/cap_cmim.sym} 350 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 350 -30 0 0 {name=l13 lab=d1_r}
C {devices/lab_pin.sym} 350 30 0 0 {name=l14 lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 0 0 0 {name=xd1_2 VDD=vddc VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 460 0 0 0 {name=l15 lab=d1_r}
C {devices/lab_pin.sym} 540 0 0 0 {name=l16 lab=d1}
T {ph1 feedback: dlygate4sd3_1, RC, dlygate4sd3_1. The RC (rppd ~30 kOhm, cap_cmim 10x10 um, ~150 fF) is most
of the dead time, so passives (+-~20%) rather than the core gates' speed set its spread.
The first dlygate keeps R off the ph1 line; the second squares the slow RC ramp for the nor2.} 100 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 100 250 0 0 {name=xd2_1 VDD=vddc VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 60 250 0 0 {name=l17 lab=ph2}
C {devices/lab_pin.sym} 140 250 0 0 {name=l18 lab=d2_1}
C {sg13g2_pr/rppd.sym} 250 250 0 0 {name=R2 w=1e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 220 0 0 {name=l19 lab=d2_1}
C {devices/lab_pin.sym} 250 280 0 0 {name=l20 lab=d2_r}
C {sg13g2_pr/cap_cmim.sym} 350 250 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 350 220 0 0 {name=l21 lab=d2_r}
C {devices/lab_pin.sym} 350 280 0 0 {name=l22 lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 250 0 0 {name=xd2_2 VDD=vddc VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 460 250 0 0 {name=l23 lab=d2_r}
C {devices/lab_pin.sym} 540 250 0 0 {name=l24 lab=d2}
T {ph2 feedback: dlygate4sd3_1, RC, dlygate4sd3_1. The RC (rppd ~30 kOhm, cap_cmim 10x10 um, ~150 fF) is most
of the dead time, so passives (+-~20%) rather than the core gates' speed set its spread.
The first dlygate keeps R off the ph2 line; the second squares the slow RC ramp for the nor2.} 100 300 0 0 0.2 0.2 {}
T {wire loads of the cell's short local nets} 100 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 600 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 100 570 0 0 {name=lw1a lab=clk}
C {devices/lab_pin.sym} 100 630 0 0 {name=lw1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 600 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 180 570 0 0 {name=lw2a lab=clkb}
C {devices/lab_pin.sym} 180 630 0 0 {name=lw2b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 600 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=lw3a lab=d1}
C {devices/lab_pin.sym} 260 630 0 0 {name=lw3b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 340 600 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 0 {name=lw4a lab=d2}
C {devices/lab_pin.sym} 340 630 0 0 {name=lw4b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 600 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=lw5a lab=d1_1}
C {devices/lab_pin.sym} 420 630 0 0 {name=lw5b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 600 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=lw6a lab=d2_1}
C {devices/lab_pin.sym} 500 630 0 0 {name=lw6b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 600 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 580 570 0 0 {name=lw7a lab=ph1}
C {devices/lab_pin.sym} 580 630 0 0 {name=lw7b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 600 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 0 {name=lw8a lab=ph2}
C {devices/lab_pin.sym} 660 630 0 0 {name=lw8b lab=vss}
