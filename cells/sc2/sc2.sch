v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc2: each device's size and its reason stand beside it.} -400 -560 0 0 0.4 0.4 {}
T {Cell 2, the resonator's second integrator: P side above, N side below (the same circuit, P and N swapped).
Two branches share the top plate TOP2P, both bottom-plate sampled: Cr2 samples -v2 (V2N) and Cx12 samples +v1 (V1P) in phase 1d,
their bottom plates go to VCM in phase 2 while the top plate goes to the virtual ground VG2P. Cf2 (from VG2P to V2P) is drawn here,
with the reset switch MrsP across it. Cr2 = Cx12 = Cf2, so Cr2 empties Cf2 each clock and Cx12 writes v1 into it: v2[n+1] = v1[n].
Every capacitor is a 5 x 5 um cap_mim_m3_1 unit (53 fF), each its own instance: a vectored name such as Cf2P[23:0] netlists
as 24 instances, each with its own mismatch draw ("own instance: own mismatch draw").
Every switch but MtPg is a transmission gate, n half drawn on top, p half below;
the p half of every one is twice the n width, L 0.35 (the lvt minimum). Sizes are W/L in um.} -400 -500 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=V1P}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=V1N}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=V2P}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=V2N}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=VG2P}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=VG2N}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=RST}
C {ipin.sym} -400 0 0 0 {name=p11 lab=P1}
C {ipin.sym} -400 20 0 0 {name=p12 lab=P1B}
C {ipin.sym} -400 40 0 0 {name=p13 lab=P2}
C {ipin.sym} -400 60 0 0 {name=p14 lab=P2B}
C {ipin.sym} -400 80 0 0 {name=p15 lab=P1D}
C {ipin.sym} -400 100 0 0 {name=p16 lab=P1DB}
C {ipin.sym} -400 120 0 0 {name=p17 lab=P2D}
C {ipin.sym} -400 140 0 0 {name=p18 lab=P2DB}

T {P side} 400 -280 0 0 0.3 0.3 {}
T {Cr2's branch (bottom plate BR2P): MrP1 samples V2N in phase 1d, MrP2 takes it to VCM in phase 2.
Cx12's branch (bottom plate BXP): MxP1 samples V1P in phase 1d, MxP2 takes it to VCM in phase 2.
Top plate TOP2P: MtPg to VG2P in phase 2, MtPc to VCM in phase 1. Cf2P and the reset switch MrsP from VG2P to V2P.} 400 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 0 0 0 {name=l1 sig_type=std_logic lab=V2N}
N 400 0 510 0 {lab=V2N}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 -20 1 0 {name=MrP1n L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 80 3 0 {name=MrP1p L=0.35 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MrP1n 2/0.15} 550 -55 0 0 0.15 0.15 {}
T {MrP1p 4/0.35} 550 90 0 0 0.15 0.15 {}
N 510 0 510 60 {lab=V2N}
N 570 0 570 60 {lab=BR2P}
C {lab_pin.sym} 540 -40 0 0 {name=l2 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 540 100 0 0 {name=l3 sig_type=std_logic lab=P1DB}
N 570 0 610 0 {lab=BR2P}
C {lab_wire.sym} 610 0 0 1 {name=l4 sig_type=std_logic lab=BR2P}
N 610 0 660 0 {lab=BR2P}
N 660 0 660 120 {lab=BR2P}
T {MrP1n, MrP1p: Cr2 samples -v2 in phase 1d
(MrP1p: p half: twice the n width, L 0.35 is the lvt minimum)} 20 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 240 0 0 {name=l5 sig_type=std_logic lab=VCM}
N 400 240 510 240 {lab=VCM}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 220 1 0 {name=MrP2n L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 320 3 0 {name=MrP2p L=0.35 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MrP2n 2/0.15} 550 185 0 0 0.15 0.15 {}
T {MrP2p 4/0.35} 550 330 0 0 0.15 0.15 {}
N 510 240 510 300 {lab=VCM}
N 570 240 570 300 {lab=BR2P}
C {lab_pin.sym} 540 200 0 0 {name=l6 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 540 340 0 0 {name=l7 sig_type=std_logic lab=P2DB}
N 570 240 660 240 {lab=BR2P}
N 660 120 660 240 {lab=BR2P}
T {MrP2n, MrP2p: Cr2 bottom plate to VCM in phase 2
(MrP2p: p half: twice the n width, L 0.35 is the lvt minimum)} 20 230 0 0 0.2 0.2 {}
N 660 120 730 120 {lab=BR2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 120 1 0 {name=Cr2P[23:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X hide_texts=true}
N 790 120 880 120 {lab=TOP2P}
T {Cr2P[23:0]: 24 units of 5 x 5 um:
Cr2P = Cf2: the unit delay's reset} 690 50 0 0 0.15 0.15 {}

C {lab_pin.sym} 400 480 0 0 {name=l8 sig_type=std_logic lab=V1P}
N 400 480 510 480 {lab=V1P}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 460 1 0 {name=MxP1n L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 560 3 0 {name=MxP1p L=0.35 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MxP1n 2/0.15} 550 425 0 0 0.15 0.15 {}
T {MxP1p 4/0.35} 550 570 0 0 0.15 0.15 {}
N 510 480 510 540 {lab=V1P}
N 570 480 570 540 {lab=BXP}
C {lab_pin.sym} 540 440 0 0 {name=l9 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 540 580 0 0 {name=l10 sig_type=std_logic lab=P1DB}
N 570 480 610 480 {lab=BXP}
C {lab_wire.sym} 610 480 0 1 {name=l11 sig_type=std_logic lab=BXP}
N 610 480 660 480 {lab=BXP}
N 660 480 660 600 {lab=BXP}
T {MxP1n, MxP1p: Cx12 samples +v1 in phase 1d
(MxP1p: p half: twice the n width, L 0.35 is the lvt minimum)} 20 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 720 0 0 {name=l12 sig_type=std_logic lab=VCM}
N 400 720 510 720 {lab=VCM}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 700 1 0 {name=MxP2n L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 800 3 0 {name=MxP2p L=0.35 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MxP2n 2/0.15} 550 665 0 0 0.15 0.15 {}
T {MxP2p 4/0.35} 550 810 0 0 0.15 0.15 {}
N 510 720 510 780 {lab=VCM}
N 570 720 570 780 {lab=BXP}
C {lab_pin.sym} 540 680 0 0 {name=l13 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 540 820 0 0 {name=l14 sig_type=std_logic lab=P2DB}
N 570 720 660 720 {lab=BXP}
N 660 600 660 720 {lab=BXP}
T {MxP2n, MxP2p: Cx12 bottom plate to VCM in phase 2
(MxP2p: p half: twice the n width, L 0.35 is the lvt minimum)} 20 710 0 0 0.2 0.2 {}
N 660 600 730 600 {lab=BXP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 600 1 0 {name=Cx12P[23:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X hide_texts=true}
N 790 600 880 600 {lab=TOP2P}
T {Cx12P[23:0]: 24 units of 5 x 5 um:
Cx12P = Cf2: v2[n+1] = v1[n]} 690 530 0 0 0.15 0.15 {}

N 880 120 880 240 {lab=TOP2P}
N 880 240 880 360 {lab=TOP2P}
C {lab_wire.sym} 880 360 3 0 {name=l15 sig_type=std_logic lab=TOP2P}
N 880 360 880 480 {lab=TOP2P}
N 880 480 880 600 {lab=TOP2P}
N 880 240 970 240 {lab=TOP2P}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 220 3 1 {name=MtPg L=0.15 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MtPg 4/0.15} 1010 185 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 200 0 0 {name=l16 sig_type=std_logic lab=P2}
T {MtPg: virtual-ground switch (F6):
2.6 pF top node, tau 1.5 ns} 930 270 0 0 0.2 0.2 {}
N 1030 240 1160 240 {lab=VG2P}
N 880 480 970 480 {lab=TOP2P}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 460 3 1 {name=MtPcn L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 560 1 1 {name=MtPcp L=0.35 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MtPcn 2/0.15} 1010 425 0 0 0.15 0.15 {}
T {MtPcp 4/0.35} 1010 570 0 0 0.15 0.15 {}
N 970 480 970 540 {lab=TOP2P}
N 1030 480 1030 540 {lab=VCM}
C {lab_pin.sym} 1000 440 0 0 {name=l17 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1000 580 0 0 {name=l18 sig_type=std_logic lab=P1B}
N 1030 480 1120 480 {lab=VCM}
C {lab_pin.sym} 1120 480 0 1 {name=l19 sig_type=std_logic lab=VCM}
T {MtPcn, MtPcp: top node to VCM in phase 1
(MtPcp: p half: twice the n width, L 0.35 is the lvt minimum)} 1200 470 0 0 0.2 0.2 {}

N 1160 60 1160 240 {lab=VG2P}
N 1160 240 1160 320 {lab=VG2P}
C {lab_pin.sym} 1160 320 1 1 {name=l20 sig_type=std_logic lab=VG2P}
N 1160 60 1220 60 {lab=VG2P}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1250 40 1 0 {name=MrsPn L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1250 140 3 0 {name=MrsPp L=0.35 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MrsPn 1/0.15} 1260 5 0 0 0.15 0.15 {}
T {MrsPp 2/0.35} 1260 150 0 0 0.15 0.15 {}
N 1220 60 1220 120 {lab=VG2P}
N 1280 60 1280 120 {lab=V2P}
C {lab_pin.sym} 1250 20 0 0 {name=l21 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1250 160 0 0 {name=l22 sig_type=std_logic lab=RSTB}
N 1280 60 1340 60 {lab=V2P}
N 1160 240 1220 240 {lab=VG2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 240 3 0 {name=Cf2P[23:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X hide_texts=true}
N 1280 240 1340 240 {lab=V2P}
N 1340 60 1340 240 {lab=V2P}
N 1340 240 1420 240 {lab=V2P}
C {lab_pin.sym} 1420 240 0 1 {name=l23 sig_type=std_logic lab=V2P}
T {Cf2P[23:0]: 24 units of 5 x 5 um: Cf2P = Cf1 = 24 units:
cell 2's noise enters through v2 (F1)} 1190 270 0 0 0.15 0.15 {}
T {MrsPn, MrsPp: RST shorts Cf2
(MrsPp: p half: twice the n width, L 0.35 is the lvt minimum)} 1460 50 0 0 0.2 0.2 {}

T {RST inverter (RSTB for both sides' reset switches)} 1460 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1540 690 0 0 {name=Mipr L=0.15 W=1.3 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 790 0 0 {name=Mir L=0.15 W=0.65 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 660 3 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 820 1 1 {name=l25 sig_type=std_logic lab=VSS}
N 1560 720 1560 740 {lab=RSTB}
N 1560 740 1560 760 {lab=RSTB}
N 1560 740 1640 740 {lab=RSTB}
C {lab_pin.sym} 1640 740 0 1 {name=l26 sig_type=std_logic lab=RSTB}
N 1520 690 1520 740 {lab=RST}
N 1520 740 1520 790 {lab=RST}
N 1460 740 1520 740 {lab=RST}
C {lab_pin.sym} 1460 740 0 0 {name=l27 sig_type=std_logic lab=RST}
T {Mir, Mipr: RSTB for the reset gates; hvt p: off in power-down
(RST high), where a standard-Vt W=1.3 leaks 35 nA at ff 70 C;
p twice n} 1720 710 0 0 0.2 0.2 {}

T {N side: as the P side, P and N swapped} 400 1020 0 0 0.3 0.3 {}
C {lab_pin.sym} 400 1200 0 0 {name=l41 sig_type=std_logic lab=V2P}
N 400 1200 510 1200 {lab=V2P}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 1180 1 0 {name=MrN1n L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 1280 3 0 {name=MrN1p L=0.35 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MrN1n 2/0.15} 550 1145 0 0 0.15 0.15 {}
T {MrN1p 4/0.35} 550 1290 0 0 0.15 0.15 {}
N 510 1200 510 1260 {lab=V2P}
N 570 1200 570 1260 {lab=BR2N}
C {lab_pin.sym} 540 1160 0 0 {name=l42 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 540 1300 0 0 {name=l43 sig_type=std_logic lab=P1DB}
N 570 1200 610 1200 {lab=BR2N}
C {lab_wire.sym} 610 1200 0 1 {name=l44 sig_type=std_logic lab=BR2N}
N 610 1200 660 1200 {lab=BR2N}
N 660 1200 660 1320 {lab=BR2N}
T {MrN1n, MrN1p: Cr2 samples -v2 in phase 1d
(MrN1p: p half: twice the n width, L 0.35 is the lvt minimum)} 20 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1440 0 0 {name=l45 sig_type=std_logic lab=VCM}
N 400 1440 510 1440 {lab=VCM}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 1420 1 0 {name=MrN2n L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 1520 3 0 {name=MrN2p L=0.35 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MrN2n 2/0.15} 550 1385 0 0 0.15 0.15 {}
T {MrN2p 4/0.35} 550 1530 0 0 0.15 0.15 {}
N 510 1440 510 1500 {lab=VCM}
N 570 1440 570 1500 {lab=BR2N}
C {lab_pin.sym} 540 1400 0 0 {name=l46 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 540 1540 0 0 {name=l47 sig_type=std_logic lab=P2DB}
N 570 1440 660 1440 {lab=BR2N}
N 660 1320 660 1440 {lab=BR2N}
T {MrN2n, MrN2p: Cr2 bottom plate to VCM in phase 2
(MrN2p: p half: twice the n width, L 0.35 is the lvt minimum)} 20 1430 0 0 0.2 0.2 {}
N 660 1320 730 1320 {lab=BR2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1320 1 0 {name=Cr2N[23:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X hide_texts=true}
N 790 1320 880 1320 {lab=TOP2N}
T {Cr2N[23:0]: 24 units of 5 x 5 um:
Cr2N = Cf2: the unit delay's reset} 690 1250 0 0 0.15 0.15 {}

C {lab_pin.sym} 400 1680 0 0 {name=l48 sig_type=std_logic lab=V1N}
N 400 1680 510 1680 {lab=V1N}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 1660 1 0 {name=MxN1n L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 1760 3 0 {name=MxN1p L=0.35 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MxN1n 2/0.15} 550 1625 0 0 0.15 0.15 {}
T {MxN1p 4/0.35} 550 1770 0 0 0.15 0.15 {}
N 510 1680 510 1740 {lab=V1N}
N 570 1680 570 1740 {lab=BXN}
C {lab_pin.sym} 540 1640 0 0 {name=l49 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 540 1780 0 0 {name=l50 sig_type=std_logic lab=P1DB}
N 570 1680 610 1680 {lab=BXN}
C {lab_wire.sym} 610 1680 0 1 {name=l51 sig_type=std_logic lab=BXN}
N 610 1680 660 1680 {lab=BXN}
N 660 1680 660 1800 {lab=BXN}
T {MxN1n, MxN1p: Cx12 samples +v1 in phase 1d
(MxN1p: p half: twice the n width, L 0.35 is the lvt minimum)} 20 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1920 0 0 {name=l52 sig_type=std_logic lab=VCM}
N 400 1920 510 1920 {lab=VCM}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 1900 1 0 {name=MxN2n L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 2000 3 0 {name=MxN2p L=0.35 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MxN2n 2/0.15} 550 1865 0 0 0.15 0.15 {}
T {MxN2p 4/0.35} 550 2010 0 0 0.15 0.15 {}
N 510 1920 510 1980 {lab=VCM}
N 570 1920 570 1980 {lab=BXN}
C {lab_pin.sym} 540 1880 0 0 {name=l53 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 540 2020 0 0 {name=l54 sig_type=std_logic lab=P2DB}
N 570 1920 660 1920 {lab=BXN}
N 660 1800 660 1920 {lab=BXN}
T {MxN2n, MxN2p: Cx12 bottom plate to VCM in phase 2
(MxN2p: p half: twice the n width, L 0.35 is the lvt minimum)} 20 1910 0 0 0.2 0.2 {}
N 660 1800 730 1800 {lab=BXN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1800 1 0 {name=Cx12N[23:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X hide_texts=true}
N 790 1800 880 1800 {lab=TOP2N}
T {Cx12N[23:0]: 24 units of 5 x 5 um:
Cx12N = Cf2: v2[n+1] = v1[n]} 690 1730 0 0 0.15 0.15 {}

N 880 1320 880 1440 {lab=TOP2N}
N 880 1440 880 1560 {lab=TOP2N}
C {lab_wire.sym} 880 1560 3 0 {name=l55 sig_type=std_logic lab=TOP2N}
N 880 1560 880 1680 {lab=TOP2N}
N 880 1680 880 1800 {lab=TOP2N}
N 880 1440 970 1440 {lab=TOP2N}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 1420 3 1 {name=MtNg L=0.15 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MtNg 4/0.15} 1010 1385 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1400 0 0 {name=l56 sig_type=std_logic lab=P2}
T {MtNg: virtual-ground switch (F6):
2.6 pF top node, tau 1.5 ns} 930 1470 0 0 0.2 0.2 {}
N 1030 1440 1160 1440 {lab=VG2N}
N 880 1680 970 1680 {lab=TOP2N}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 1660 3 1 {name=MtNcn L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 1760 1 1 {name=MtNcp L=0.35 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MtNcn 2/0.15} 1010 1625 0 0 0.15 0.15 {}
T {MtNcp 4/0.35} 1010 1770 0 0 0.15 0.15 {}
N 970 1680 970 1740 {lab=TOP2N}
N 1030 1680 1030 1740 {lab=VCM}
C {lab_pin.sym} 1000 1640 0 0 {name=l57 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1000 1780 0 0 {name=l58 sig_type=std_logic lab=P1B}
N 1030 1680 1120 1680 {lab=VCM}
C {lab_pin.sym} 1120 1680 0 1 {name=l59 sig_type=std_logic lab=VCM}
T {MtNcn, MtNcp: top node to VCM in phase 1
(MtNcp: p half: twice the n width, L 0.35 is the lvt minimum)} 1200 1670 0 0 0.2 0.2 {}

N 1160 1260 1160 1440 {lab=VG2N}
N 1160 1440 1160 1520 {lab=VG2N}
C {lab_pin.sym} 1160 1520 1 1 {name=l60 sig_type=std_logic lab=VG2N}
N 1160 1260 1220 1260 {lab=VG2N}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1250 1240 1 0 {name=MrsNn L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1250 1340 3 0 {name=MrsNp L=0.35 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MrsNn 1/0.15} 1260 1205 0 0 0.15 0.15 {}
T {MrsNp 2/0.35} 1260 1350 0 0 0.15 0.15 {}
N 1220 1260 1220 1320 {lab=VG2N}
N 1280 1260 1280 1320 {lab=V2N}
C {lab_pin.sym} 1250 1220 0 0 {name=l61 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1250 1360 0 0 {name=l62 sig_type=std_logic lab=RSTB}
N 1280 1260 1340 1260 {lab=V2N}
N 1160 1440 1220 1440 {lab=VG2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 1440 3 0 {name=Cf2N[23:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X hide_texts=true}
N 1280 1440 1340 1440 {lab=V2N}
N 1340 1260 1340 1440 {lab=V2N}
N 1340 1440 1420 1440 {lab=V2N}
C {lab_pin.sym} 1420 1440 0 1 {name=l63 sig_type=std_logic lab=V2N}
T {Cf2N[23:0]: 24 units of 5 x 5 um: Cf2N = Cf1 = 24 units:
cell 2's noise enters through v2 (F1)} 1190 1470 0 0 0.15 0.15 {}
T {MrsNn, MrsNp: RST shorts Cf2
(MrsNp: p half: twice the n width, L 0.35 is the lvt minimum)} 1460 1250 0 0 0.2 0.2 {}
T {Estimated wiring: each branch plate node runs 50 um from its capacitor to its switches, at 0.1 fF/um: 5 fF.} -400 2280 0 0 0.3 0.3 {}
C {capa.sym} -300 2420 0 0 {name=CWBR2P m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 2390 0 0 {name=lwBR2P sig_type=std_logic lab=BR2P}
C {lab_pin.sym} -300 2450 0 0 {name=lwvBR2P sig_type=std_logic lab=VSS}
C {capa.sym} -100 2420 0 0 {name=CWBR2N m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -100 2390 0 0 {name=lwBR2N sig_type=std_logic lab=BR2N}
C {lab_pin.sym} -100 2450 0 0 {name=lwvBR2N sig_type=std_logic lab=VSS}
C {capa.sym} 100 2420 0 0 {name=CWBXP m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 100 2390 0 0 {name=lwBXP sig_type=std_logic lab=BXP}
C {lab_pin.sym} 100 2450 0 0 {name=lwvBXP sig_type=std_logic lab=VSS}
C {capa.sym} 300 2420 0 0 {name=CWBXN m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 2390 0 0 {name=lwBXN sig_type=std_logic lab=BXN}
C {lab_pin.sym} 300 2450 0 0 {name=lwvBXN sig_type=std_logic lab=VSS}
T {Estimated unit fringe: the drawn tuning array's extraction gives each 5 x 5 um unit 2.55 fF from its top plate to its own bottom plate,
beside the model's area capacitance (the same for every unit). Until this cell is drawn with the same unit, each group of units carries it here,
so that cell 2's capacitors stand as drawn units would: 24 units, 61.2 fF.} -400 2560 0 0 0.3 0.3 {}
C {capa.sym} -300 2700 0 0 {name=CUF2P m=1 value=61.2f footprint=1206 device="unit fringe estimate"}
C {lab_pin.sym} -300 2670 0 0 {name=luCUF2Pt sig_type=std_logic lab=VG2P}
C {lab_pin.sym} -300 2730 0 0 {name=luCUF2Pb sig_type=std_logic lab=V2P}
C {capa.sym} -100 2700 0 0 {name=CUF2N m=1 value=61.2f footprint=1206 device="unit fringe estimate"}
C {lab_pin.sym} -100 2670 0 0 {name=luCUF2Nt sig_type=std_logic lab=VG2N}
C {lab_pin.sym} -100 2730 0 0 {name=luCUF2Nb sig_type=std_logic lab=V2N}
C {capa.sym} 100 2700 0 0 {name=CUR2P m=1 value=61.2f footprint=1206 device="unit fringe estimate"}
C {lab_pin.sym} 100 2670 0 0 {name=luCUR2Pt sig_type=std_logic lab=TOP2P}
C {lab_pin.sym} 100 2730 0 0 {name=luCUR2Pb sig_type=std_logic lab=BR2P}
C {capa.sym} 300 2700 0 0 {name=CUR2N m=1 value=61.2f footprint=1206 device="unit fringe estimate"}
C {lab_pin.sym} 300 2670 0 0 {name=luCUR2Nt sig_type=std_logic lab=TOP2N}
C {lab_pin.sym} 300 2730 0 0 {name=luCUR2Nb sig_type=std_logic lab=BR2N}
C {capa.sym} 500 2700 0 0 {name=CUX12P m=1 value=61.2f footprint=1206 device="unit fringe estimate"}
C {lab_pin.sym} 500 2670 0 0 {name=luCUX12Pt sig_type=std_logic lab=TOP2P}
C {lab_pin.sym} 500 2730 0 0 {name=luCUX12Pb sig_type=std_logic lab=BXP}
C {capa.sym} 700 2700 0 0 {name=CUX12N m=1 value=61.2f footprint=1206 device="unit fringe estimate"}
C {lab_pin.sym} 700 2670 0 0 {name=luCUX12Nt sig_type=std_logic lab=TOP2N}
C {lab_pin.sym} 700 2730 0 0 {name=luCUX12Nb sig_type=std_logic lab=BXN}
