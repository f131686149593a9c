v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: each device's size and its reason stand beside it.} -400 -760 0 0 0.4 0.4 {}
T {Fully differential folded-cascode OTA with a switched-capacitor common-mode loop.
Core: NMOS input pair M1, M2 on the tail M0, folded at FN, FP under the PMOS sources M3, M4 into the PMOS cascodes M5, M6;
the NMOS cascodes M7, M8 over the sinks (fixed M11, M12 on VBN, controlled M9, M10 on CMC) load the outputs.
INP above INN: M1 takes more of the tail from FN, less flows down M6, so OUTN falls and OUTP rises.
CMFB: Cc senses the output common mode onto CMC; Cs is charged to VCM - VBN in phase 2 and put across Cc in phase 1.} -400 -700 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -120 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -100 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=VBN}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=VCN}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=VCP}
C {ipin.sym} -400 0 0 0 {name=p11 lab=VBP}
C {ipin.sym} -400 20 0 0 {name=p12 lab=P1}
C {ipin.sym} -400 40 0 0 {name=p13 lab=P1B}
C {ipin.sym} -400 60 0 0 {name=p14 lab=P2}
C {ipin.sym} -400 80 0 0 {name=p15 lab=P2B}

T {Folded-cascode core} 140 -560 0 0 0.3 0.3 {}
N 140 -460 200 -460 {lab=VDD}
N 200 -460 500 -460 {lab=VDD}
N 500 -460 800 -460 {lab=VDD}
C {lab_pin.sym} 140 -460 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 200 -460 200 -430 {lab=VDD}
N 800 -460 800 -430 {lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -400 0 0 {name=M4 L=3 W=360 nf=18 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 820 -400 0 1 {name=M3 L=3 W=360 nf=18 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -400 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 840 -400 0 1 {name=l3 sig_type=std_logic lab=VBP}
N 200 -370 200 -340 {lab=FN}
N 200 -340 200 -310 {lab=FN}
N 200 -340 400 -340 {lab=FN}
N 400 -340 400 -280 {lab=FN}
C {lab_pin.sym} 200 -340 0 0 {name=l4 sig_type=std_logic lab=FN}
N 800 -370 800 -340 {lab=FP}
N 800 -340 800 -310 {lab=FP}
N 600 -340 800 -340 {lab=FP}
N 600 -340 600 -280 {lab=FP}
C {lab_pin.sym} 800 -340 0 1 {name=l5 sig_type=std_logic lab=FP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 -280 0 0 {name=M6 L=1.5 W=120 nf=12 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 820 -280 0 1 {name=M5 L=1.5 W=120 nf=12 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 -280 0 0 {name=l6 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 840 -280 0 1 {name=l7 sig_type=std_logic lab=VCP}
N 200 -250 200 -220 {lab=OUTN}
N 200 -220 200 -190 {lab=OUTN}
N 80 -220 200 -220 {lab=OUTN}
C {lab_pin.sym} 80 -220 0 0 {name=l8 sig_type=std_logic lab=OUTN}
N 800 -250 800 -220 {lab=OUTP}
N 800 -220 800 -190 {lab=OUTP}
N 800 -220 920 -220 {lab=OUTP}
C {lab_pin.sym} 920 -220 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet3_01v8.sym} 180 -160 0 0 {name=M8 L=1 W=40 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 820 -160 0 1 {name=M7 L=1 W=40 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -160 0 0 {name=l10 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 840 -160 0 1 {name=l11 sig_type=std_logic lab=VCN}
N 200 -130 200 -110 {lab=NN}
N 200 -110 200 -80 {lab=NN}
N 200 -110 340 -110 {lab=NN}
N 340 -110 340 -80 {lab=NN}
C {lab_pin.sym} 340 -110 0 1 {name=l12 sig_type=std_logic lab=NN}
N 800 -130 800 -110 {lab=NP}
N 800 -110 800 -80 {lab=NP}
N 660 -110 800 -110 {lab=NP}
N 660 -110 660 -80 {lab=NP}
C {lab_pin.sym} 660 -110 0 0 {name=l13 sig_type=std_logic lab=NP}
C {sky130_fd_pr/nfet3_01v8.sym} 180 -50 0 0 {name=M12 L=3 W=80 nf=8 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 360 -50 0 1 {name=M10 L=3 W=20 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -50 0 0 {name=M9 L=3 W=20 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 820 -50 0 1 {name=M11 L=3 W=80 nf=8 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -50 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 -50 0 1 {name=l15 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 620 -50 0 0 {name=l16 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 840 -50 0 1 {name=l17 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet3_01v8.sym} 380 -250 0 0 {name=M1 L=1 W=200 nf=20 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 620 -250 0 1 {name=M2 L=1 W=200 nf=20 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -250 0 0 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 640 -250 0 1 {name=l19 sig_type=std_logic lab=INN}
N 400 -220 400 -190 {lab=TAIL}
N 600 -220 600 -190 {lab=TAIL}
N 400 -190 500 -190 {lab=TAIL}
N 500 -190 600 -190 {lab=TAIL}
N 500 -190 500 -160 {lab=TAIL}
C {lab_pin.sym} 400 -190 0 0 {name=l20 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet3_01v8.sym} 480 -130 0 0 {name=M0 L=3 W=160 nf=16 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -130 0 0 {name=l21 sig_type=std_logic lab=VBN}
N 200 -20 200 0 {lab=VSS}
N 340 -20 340 0 {lab=VSS}
N 500 -100 500 0 {lab=VSS}
N 660 -20 660 0 {lab=VSS}
N 800 -20 800 0 {lab=VSS}
N 140 0 200 0 {lab=VSS}
N 200 0 340 0 {lab=VSS}
N 340 0 500 0 {lab=VSS}
N 500 0 660 0 {lab=VSS}
N 660 0 800 0 {lab=VSS}
C {lab_pin.sym} 140 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {M3, M4: top sources 90 uA (4 um W per uA at L=3, Vov ~0.135 V): Vsd ~0.26 V is twice Vov
for ro; W*L 1080 um2 for its offset share. M4 matched to M3.} 1000 -420 0 0 0.2 0.2 {}
T {M5, M6: PMOS cascodes 50 uA, lvt (low Vgs), Vdsat ~0.17 V; L=1.5 for gm*ro ~100.
M6 matched to M5.} 1000 -300 0 0 0.2 0.2 {}
T {M7, M8: NMOS cascodes 50 uA, Vdsat ~0.11 V. M8 matched to M7.} 1000 -175 0 0 0.2 0.2 {}
T {M11, M12: fixed sinks 40 uA = 4 bias units (2 um W per uA at L=3, Vov ~0.1 V);
W*L 240 um2 for offset. M12 matched to M11.
M9, M10: controlled sinks 10 uA (20% of the branch): the CMFB control node drives only these,
so CMC carries ~0.35 pF of gate, not 2 pF. M10 matched to M9.} 1000 -90 0 0 0.2 0.2 {}
T {M1, M2: input pair, 40 uA each: weak inversion gm/Id ~25; W*L 200 um2 for 0.34 mV pair sigma
(3.36 mV*um per device); standard Vt keeps tail Vds ~0.2 V at ss 0 C. M2 matched to M1 (its own instance).
M0: tail 80 uA = 8 bias units (2 um W per uA at L=3, Vov ~0.1 V: saturated with the ~0.2 V
left under the pair at ss 0 C).} 140 40 0 0 0.2 0.2 {}

T {Switched-capacitor CMFB: OUTP side left, OUTN side right, mirrored about CMC} 1700 -640 0 0 0.3 0.3 {}
T {Switches S1..S8 are lvt transmission gates: n W 0.42 L 0.15, p W 0.42 L 0.35 (the lvt minimum L); S5..S8 do on the OUTN side what S1..S4 do on the OUTP side.} 1700 -590 0 0 0.2 0.2 {}
T {S1: phase 2: Cs top to VCM; lvt TG, ~10 kOhm worst,
tau 0.6 ns with Cs (S1P: phase 2 TG, PMOS half)} 1700 -530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -400 0 0 {name=l30 sig_type=std_logic lab=VCM}
N 1700 -400 1770 -400 {lab=VCM}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1800 -420 1 0 {name=S1N L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1800 -320 3 0 {name=S1P L=0.35 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {S1N} 1840 -450 0 0 0.15 0.15 {}
T {S1P} 1840 -320 0 0 0.15 0.15 {}
N 1770 -400 1770 -340 {lab=VCM}
N 1830 -400 1830 -340 {lab=SP}
N 1800 -440 1800 -460 {lab=P2}
C {lab_pin.sym} 1800 -460 0 0 {name=l31 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1800 -300 0 0 {name=l32 sig_type=std_logic lab=P2B}
N 1830 -400 1920 -400 {lab=SP}
N 1920 -400 2080 -400 {lab=SP}
N 2080 -400 2240 -400 {lab=SP}
N 2240 -400 2400 -400 {lab=SP}
N 2400 -400 2490 -400 {lab=SP}
C {lab_pin.sym} 1920 -400 3 1 {name=l33 sig_type=std_logic lab=SP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -250 0 0 {name=CSP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -250 0 0 {name=CSP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -250 0 0 {name=CSP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -250 0 0 {name=CSP4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 1920 -400 1920 -280 {lab=SP}
N 2080 -400 2080 -280 {lab=SP}
N 2240 -400 2240 -280 {lab=SP}
N 2400 -400 2400 -280 {lab=SP}
N 1920 -220 1920 -100 {lab=SCP}
N 2080 -220 2080 -100 {lab=SCP}
N 2240 -220 2240 -100 {lab=SCP}
N 2400 -220 2400 -100 {lab=SCP}
T {S3: phase 1: Cs across Cc (top to OUTP), while
the output holds (S3P: phase 1 TG, PMOS half)} 2420 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2520 -420 3 1 {name=S3N L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2520 -320 1 1 {name=S3P L=0.35 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {S3N} 2560 -450 0 0 0.15 0.15 {}
T {S3P} 2560 -320 0 0 0.15 0.15 {}
N 2490 -400 2490 -340 {lab=SP}
N 2550 -400 2550 -340 {lab=OUTP}
N 2520 -440 2520 -460 {lab=P1}
C {lab_pin.sym} 2520 -460 0 0 {name=l34 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2520 -300 0 0 {name=l35 sig_type=std_logic lab=P1B}
N 2550 -400 2640 -400 {lab=OUTP}
N 2640 -400 2800 -400 {lab=OUTP}
N 2800 -400 2960 -400 {lab=OUTP}
N 2960 -400 3120 -400 {lab=OUTP}
C {lab_pin.sym} 3120 -400 0 1 {name=l36 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 -250 0 0 {name=CCP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -250 0 0 {name=CCP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 -250 0 0 {name=CCP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 -250 0 0 {name=CCP4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 2640 -400 2640 -280 {lab=OUTP}
N 2800 -400 2800 -280 {lab=OUTP}
N 2960 -400 2960 -280 {lab=OUTP}
N 3120 -400 3120 -280 {lab=OUTP}
N 2640 -220 2640 -100 {lab=CMC}
N 2800 -220 2800 -100 {lab=CMC}
N 2960 -220 2960 -100 {lab=CMC}
N 3120 -220 3120 -100 {lab=CMC}
C {lab_pin.sym} 1700 -100 0 0 {name=l37 sig_type=std_logic lab=VBN}
N 1700 -100 1770 -100 {lab=VBN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1800 -120 1 0 {name=S2N L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1800 -20 3 0 {name=S2P L=0.35 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {S2N} 1840 -150 0 0 0.15 0.15 {}
T {S2P} 1840 -20 0 0 0.15 0.15 {}
N 1770 -100 1770 -40 {lab=VBN}
N 1830 -100 1830 -40 {lab=SCP}
N 1800 -140 1800 -160 {lab=P2}
C {lab_pin.sym} 1800 -160 0 0 {name=l38 sig_type=std_logic lab=P2}
N 1800 0 1800 20 {lab=P2B}
C {lab_pin.sym} 1800 20 0 0 {name=l39 sig_type=std_logic lab=P2B}
T {S2: phase 2: Cs bottom to VBN (refresh level)
(S2P: phase 2 TG, PMOS half)} 1700 60 0 0 0.2 0.2 {}
N 1830 -100 1920 -100 {lab=SCP}
N 1920 -100 2080 -100 {lab=SCP}
N 2080 -100 2240 -100 {lab=SCP}
N 2240 -100 2400 -100 {lab=SCP}
N 2400 -100 2490 -100 {lab=SCP}
C {lab_pin.sym} 1920 -100 1 0 {name=l40 sig_type=std_logic lab=SCP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2520 -120 3 1 {name=S4N L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2520 -20 1 1 {name=S4P L=0.35 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {S4N} 2560 -150 0 0 0.15 0.15 {}
T {S4P} 2560 -20 0 0 0.15 0.15 {}
N 2490 -100 2490 -40 {lab=SCP}
N 2550 -100 2550 -40 {lab=CMC}
N 2520 -140 2520 -160 {lab=P1}
C {lab_pin.sym} 2520 -160 0 0 {name=l41 sig_type=std_logic lab=P1}
N 2520 0 2520 20 {lab=P1B}
C {lab_pin.sym} 2520 20 0 0 {name=l42 sig_type=std_logic lab=P1B}
T {S4: phase 1: Cs bottom to CMC
(S4P: phase 1 TG, PMOS half)} 2420 60 0 0 0.2 0.2 {}
N 2550 -100 2640 -100 {lab=CMC}
N 2640 -100 2800 -100 {lab=CMC}
N 2800 -100 2960 -100 {lab=CMC}
N 2960 -100 3120 -100 {lab=CMC}
N 3120 -100 3220 -100 {lab=CMC}
N 3220 -100 3320 -100 {lab=CMC}
C {lab_pin.sym} 3220 -100 1 0 {name=l43 sig_type=std_logic lab=CMC}
T {CSP1..CSP4 (SP to SCP), CSN1..CSN4 (SN to SCN): CMFB refresh Cs,
4 units of 5 x 5 um a side: Cs = Cc moves the CM error ~30% a clock} 1900 140 0 0 0.2 0.2 {}
T {CCP1..CCP4 (OUTP to CMC), CCN1..CCN4 (OUTN to CMC): CMFB sense Cc, 4 units of 5 x 5 um
a side: 0.44 pF in all against ~0.4 pF of sink gate keeps the CM loop gain} 2620 140 0 0 0.2 0.2 {}

C {lab_pin.sym} 3320 -400 0 0 {name=l50 sig_type=std_logic lab=OUTN}
N 3320 -400 3480 -400 {lab=OUTN}
N 3480 -400 3640 -400 {lab=OUTN}
N 3640 -400 3800 -400 {lab=OUTN}
N 3800 -400 3890 -400 {lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 -250 0 0 {name=CCN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 -250 0 0 {name=CCN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 -250 0 0 {name=CCN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -250 0 0 {name=CCN4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 3320 -400 3320 -280 {lab=OUTN}
N 3480 -400 3480 -280 {lab=OUTN}
N 3640 -400 3640 -280 {lab=OUTN}
N 3800 -400 3800 -280 {lab=OUTN}
N 3320 -220 3320 -100 {lab=CMC}
N 3480 -220 3480 -100 {lab=CMC}
N 3640 -220 3640 -100 {lab=CMC}
N 3800 -220 3800 -100 {lab=CMC}
T {S7: as S3, OUTN side: Cs across Cc
(top to OUTN) in phase 1} 3840 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3920 -420 1 0 {name=S7N L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3920 -320 3 0 {name=S7P L=0.35 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {S7N} 3960 -450 0 0 0.15 0.15 {}
T {S7P} 3960 -320 0 0 0.15 0.15 {}
N 3890 -400 3890 -340 {lab=OUTN}
N 3950 -400 3950 -340 {lab=SN}
N 3920 -440 3920 -460 {lab=P1}
C {lab_pin.sym} 3920 -460 0 0 {name=l51 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3920 -300 0 0 {name=l52 sig_type=std_logic lab=P1B}
N 3950 -400 4040 -400 {lab=SN}
N 4040 -400 4200 -400 {lab=SN}
N 4200 -400 4360 -400 {lab=SN}
N 4360 -400 4520 -400 {lab=SN}
N 4520 -400 4610 -400 {lab=SN}
C {lab_pin.sym} 4040 -400 3 1 {name=l53 sig_type=std_logic lab=SN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4040 -250 0 0 {name=CSN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -250 0 0 {name=CSN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4360 -250 0 0 {name=CSN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4520 -250 0 0 {name=CSN4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 4040 -400 4040 -280 {lab=SN}
N 4200 -400 4200 -280 {lab=SN}
N 4360 -400 4360 -280 {lab=SN}
N 4520 -400 4520 -280 {lab=SN}
N 4040 -220 4040 -100 {lab=SCN}
N 4200 -220 4200 -100 {lab=SCN}
N 4360 -220 4360 -100 {lab=SCN}
N 4520 -220 4520 -100 {lab=SCN}
T {S5: as S1, OUTN side: Cs top
to VCM in phase 2} 4560 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4640 -420 3 1 {name=S5N L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4640 -320 1 1 {name=S5P L=0.35 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {S5N} 4680 -450 0 0 0.15 0.15 {}
T {S5P} 4680 -320 0 0 0.15 0.15 {}
N 4610 -400 4610 -340 {lab=SN}
N 4670 -400 4670 -340 {lab=VCM}
N 4640 -440 4640 -460 {lab=P2}
C {lab_pin.sym} 4640 -460 0 0 {name=l54 sig_type=std_logic lab=P2}
C {lab_pin.sym} 4640 -300 0 0 {name=l55 sig_type=std_logic lab=P2B}
N 4670 -400 4740 -400 {lab=VCM}
C {lab_pin.sym} 4740 -400 0 1 {name=l56 sig_type=std_logic lab=VCM}
N 3320 -100 3480 -100 {lab=CMC}
N 3480 -100 3640 -100 {lab=CMC}
N 3640 -100 3800 -100 {lab=CMC}
N 3800 -100 3890 -100 {lab=CMC}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3920 -120 1 0 {name=S8N L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3920 -20 3 0 {name=S8P L=0.35 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {S8N} 3960 -150 0 0 0.15 0.15 {}
T {S8P} 3960 -20 0 0 0.15 0.15 {}
N 3890 -100 3890 -40 {lab=CMC}
N 3950 -100 3950 -40 {lab=SCN}
N 3920 -140 3920 -160 {lab=P1}
C {lab_pin.sym} 3920 -160 0 0 {name=l57 sig_type=std_logic lab=P1}
N 3920 0 3920 20 {lab=P1B}
C {lab_pin.sym} 3920 20 0 0 {name=l58 sig_type=std_logic lab=P1B}
T {S8: as S4, OUTN side: Cs
bottom to CMC in phase 1} 3840 60 0 0 0.2 0.2 {}
N 3950 -100 4040 -100 {lab=SCN}
N 4040 -100 4200 -100 {lab=SCN}
N 4200 -100 4360 -100 {lab=SCN}
N 4360 -100 4520 -100 {lab=SCN}
N 4520 -100 4610 -100 {lab=SCN}
C {lab_pin.sym} 4040 -100 1 0 {name=l59 sig_type=std_logic lab=SCN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4640 -120 3 1 {name=S6N L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4640 -20 1 1 {name=S6P L=0.35 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {S6N} 4680 -150 0 0 0.15 0.15 {}
T {S6P} 4680 -20 0 0 0.15 0.15 {}
N 4610 -100 4610 -40 {lab=SCN}
N 4670 -100 4670 -40 {lab=VBN}
N 4640 -140 4640 -160 {lab=P2}
C {lab_pin.sym} 4640 -160 0 0 {name=l60 sig_type=std_logic lab=P2}
N 4640 0 4640 20 {lab=P2B}
C {lab_pin.sym} 4640 20 0 0 {name=l61 sig_type=std_logic lab=P2B}
N 4670 -100 4740 -100 {lab=VBN}
C {lab_pin.sym} 4740 -100 0 1 {name=l62 sig_type=std_logic lab=VBN}
T {S6: as S2, OUTN side: Cs
bottom to VBN in phase 2} 4560 60 0 0 0.2 0.2 {}
T {Estimated wiring: the folding nodes FP and FN, 40 um each between the input pair, the top sources and the cascodes, at 0.1 fF/um: 4 fF; the CMFB control CMC, 30 um: 3 fF.} -400 340 0 0 0.3 0.3 {}
C {capa.sym} -300 480 0 0 {name=CWFP m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 450 0 0 {name=lwFP sig_type=std_logic lab=FP}
C {lab_pin.sym} -300 510 0 0 {name=lwvFP sig_type=std_logic lab=VSS}
C {capa.sym} -100 480 0 0 {name=CWFN m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -100 450 0 0 {name=lwFN sig_type=std_logic lab=FN}
C {lab_pin.sym} -100 510 0 0 {name=lwvFN sig_type=std_logic lab=VSS}
C {capa.sym} 100 480 0 0 {name=CWCMC m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 100 450 0 0 {name=lwCMC sig_type=std_logic lab=CMC}
C {lab_pin.sym} 100 510 0 0 {name=lwvCMC sig_type=std_logic lab=VSS}
