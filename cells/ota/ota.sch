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
Gain boosting: at 0.4 V a side the plain cascodes sit near triode (PMOS at 1.26 V out, ss, 1.71 V) and the gain fell to
57 to 66 dB. Four boost amplifiers (AP, AN on the PMOS cascodes, BP, BN on the NMOS cascodes) drive the cascode gates so
that the folding nodes stay at replica levels: FP, FN at REFP = VCP + Vsg of a replica of the bias block's PMOS cascode
(its drain level PB), NP, NN at REFN = VCN - Vgs of a replica of its NMOS cascode (its level XIN), so the top sources
and sinks see the bias units' own Vds and mirror them exactly. The cascodes keep VCP's and VCN's headroom split.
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
C {sky130_fd_pr/pfet3_01v8.sym} 180 -400 0 0 {name=M4 L=3 W=360 nf=9 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 820 -400 0 1 {name=M3 L=3 W=360 nf=9 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 -280 0 0 {name=M6 L=0.5 W=120 nf=12 mult=1 body=FN ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 820 -280 0 1 {name=M5 L=0.5 W=120 nf=12 mult=1 body=FP ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 -280 0 0 {name=l6 sig_type=std_logic lab=G6}
C {lab_pin.sym} 840 -280 0 1 {name=l7 sig_type=std_logic lab=G5}
N 200 -250 200 -220 {lab=OUTN}
N 200 -220 200 -190 {lab=OUTN}
N 80 -220 200 -220 {lab=OUTN}
C {lab_pin.sym} 80 -220 0 0 {name=l8 sig_type=std_logic lab=OUTN}
N 800 -250 800 -220 {lab=OUTP}
N 800 -220 800 -190 {lab=OUTP}
N 800 -220 920 -220 {lab=OUTP}
C {lab_pin.sym} 920 -220 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet3_01v8.sym} 180 -160 0 0 {name=M8 L=0.5 W=40 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 820 -160 0 1 {name=M7 L=0.5 W=40 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -160 0 0 {name=l10 sig_type=std_logic lab=G8}
C {lab_pin.sym} 840 -160 0 1 {name=l11 sig_type=std_logic lab=G7}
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
C {sky130_fd_pr/nfet3_01v8.sym} 180 -50 0 0 {name=M12 L=3 W=40 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 360 -50 0 1 {name=M10 L=3 W=20 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -50 0 0 {name=M9 L=3 W=20 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 820 -50 0 1 {name=M11 L=3 W=40 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet3_01v8.sym} 480 -130 0 0 {name=M0 L=3 W=240 nf=12 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
T {M3, M4: top sources 90 uA = 9 bias units (4 um W per uA at L=3, Vov ~0.135 V); fingers of 40 um, the bias
unit's own width, so the ratio holds (20 um fingers ran 1.5% high and moved the output CM 12 mV). Vsd = VDD - REFP,
the bias unit's own Vsd (~0.28 V); W*L 1080 um2 for its offset share. M4 matched to M3.} 1000 -420 0 0 0.2 0.2 {}
T {M5, M6: PMOS cascodes 30 uA, gain-boosted: their gates G5, G6 come from the boost amplifiers, which hold
FP, FN at REFP. lvt, W/L 240 for weak inversion (Vdsat ~0.1 V: saturated with 0.16 V at 1.26 V out, ss 70 C);
L=0.5, as the boost supplies the gain, for 0.1 pF of gate. Body tied to the source (own n-well) for ~0.07 V
less Vsg, which lifts G5 clear of the boost pair's tail at ss 0 C. M6 matched to M5.} 1000 -300 0 0 0.2 0.2 {}
T {M7, M8: NMOS cascodes 30 uA, gain-boosted (gates G7, G8; NP, NN held at REFN); W/L 80, Vdsat ~0.08 V
(0.16 V across it at 0.455 V out, ss 70 C); L=0.5 for a light gate. M8 matched to M7.} 1000 -175 0 0 0.2 0.2 {}
T {M11, M12: fixed sinks 20 uA = 2 bias units (2 um W per uA at L=3, Vov ~0.1 V); fingers of 20 um, the
bias unit's width; Vds = REFN, the bias unit's own. M12 matched to M11.
M9, M10: controlled sinks 10 uA (a third of the branch): the CMFB control node drives only these,
so CMC carries ~0.35 pF of gate, not 2 pF; one finger of 20 um, the bias unit's width. M10 matched to M9.} 1000 -90 0 0 0.2 0.2 {}
T {M1, M2: input pair, 60 uA each: weak inversion gm/Id ~20; W*L 200 um2 for 0.34 mV pair sigma
(3.36 mV*um per device); standard Vt keeps tail Vds ~0.19 V at ss 0 C. M2 matched to M1 (its own instance).
60 uA, not 40: gm sets the settling (123 ns at ss 70 C against 154 at 40 uA); a wider pair (W 300) gave nothing.
M0: tail 120 uA = 12 bias units (2 um W per uA at L=3, Vov ~0.1 V: saturated with the ~0.19 V
left under the pair at ss 0 C); fingers of 20 um, the bias unit's width.
Branch split: 90 uA top, 60 uA pair, 30 uA cascodes; the pair may take all 120 uA in a slew, and the top
source then falls short by 30 uA: FN, FP dip and recover within the slew (settling as above).} 140 40 0 0 0.2 0.2 {}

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
T {Estimated wiring: the folding nodes FP and FN, 40 um each between the input pair, the top sources and the cascodes, at 0.1 fF/um: 4 fF; the CMFB control CMC, 30 um: 3 fF;
the cascode gates G5, G6, G7, G8, 30 um each from the boost amplifiers: 3 fF.} -400 340 0 0 0.3 0.3 {}
C {capa.sym} -300 480 0 0 {name=CWFP m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 450 0 0 {name=lwFP sig_type=std_logic lab=FP}
C {lab_pin.sym} -300 510 0 0 {name=lwvFP sig_type=std_logic lab=VSS}
C {capa.sym} -100 480 0 0 {name=CWFN m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -100 450 0 0 {name=lwFN sig_type=std_logic lab=FN}
C {lab_pin.sym} -100 510 0 0 {name=lwvFN sig_type=std_logic lab=VSS}
C {capa.sym} 100 480 0 0 {name=CWCMC m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 100 450 0 0 {name=lwCMC sig_type=std_logic lab=CMC}
C {lab_pin.sym} 100 510 0 0 {name=lwvCMC sig_type=std_logic lab=VSS}
C {capa.sym} 300 480 0 0 {name=CWG5 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 450 0 0 {name=lwG5 sig_type=std_logic lab=G5}
C {lab_pin.sym} 300 510 0 0 {name=lwvG5 sig_type=std_logic lab=VSS}
C {capa.sym} 500 480 0 0 {name=CWG6 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 500 450 0 0 {name=lwG6 sig_type=std_logic lab=G6}
C {lab_pin.sym} 500 510 0 0 {name=lwvG6 sig_type=std_logic lab=VSS}
C {capa.sym} 700 480 0 0 {name=CWG7 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 700 450 0 0 {name=lwG7 sig_type=std_logic lab=G7}
C {lab_pin.sym} 700 510 0 0 {name=lwvG7 sig_type=std_logic lab=VSS}
C {capa.sym} 900 480 0 0 {name=CWG8 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 450 0 0 {name=lwG8 sig_type=std_logic lab=G8}
C {lab_pin.sym} 900 510 0 0 {name=lwvG8 sig_type=std_logic lab=VSS}

T {Gain-boost amplifiers: AP, AN on the PMOS cascodes, BP, BN on the NMOS cascodes; the replicas that set REFP and REFN} 140 580 0 0 0.3 0.3 {}
T {AP: FP -> G5} 140 630 0 0 0.25 0.25 {}
C {lab_pin.sym} 200 670 0 0 {name=l100 sig_type=std_logic lab=VDD}
N 200 670 400 670 {lab=VDD}
N 200 670 200 690 {lab=VDD}
N 400 670 400 690 {lab=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 220 720 0 1 {name=MAM2P L=1 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 380 720 0 0 {name=MAM1P L=1 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 240 720 300 720 {lab=DAP}
N 300 720 360 720 {lab=DAP}
N 200 750 200 780 {lab=DAP}
N 200 780 200 810 {lab=DAP}
N 200 780 300 780 {lab=DAP}
N 300 780 300 720 {lab=DAP}
C {lab_pin.sym} 300 780 0 1 {name=l101 sig_type=std_logic lab=DAP}
N 400 750 400 780 {lab=G5}
N 400 780 400 810 {lab=G5}
N 400 780 520 780 {lab=G5}
N 520 780 520 810 {lab=G5}
C {lab_pin.sym} 520 780 0 1 {name=l102 sig_type=std_logic lab=G5}
C {sky130_fd_pr/nfet3_01v8.sym} 180 840 0 0 {name=MA2P L=1 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 840 0 1 {name=MA1P L=1 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 840 0 0 {name=l103 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 440 840 0 1 {name=l104 sig_type=std_logic lab=FP}
N 200 870 200 900 {lab=TAP}
N 400 870 400 900 {lab=TAP}
N 200 900 300 900 {lab=TAP}
N 300 900 400 900 {lab=TAP}
N 300 900 300 930 {lab=TAP}
C {lab_pin.sym} 300 900 0 1 {name=l105 sig_type=std_logic lab=TAP}
C {sky130_fd_pr/nfet3_01v8.sym} 280 960 0 0 {name=MATP L=3 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 960 0 0 {name=l106 sig_type=std_logic lab=VBN}
N 300 990 300 1010 {lab=VSS}
C {lab_pin.sym} 300 1010 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 840 0 0 {name=CG5 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 520 870 520 890 {lab=VDD}
C {lab_pin.sym} 520 890 0 1 {name=l108 sig_type=std_logic lab=VDD}

T {AN: FN -> G6} 640 630 0 0 0.25 0.25 {}
C {lab_pin.sym} 700 670 0 0 {name=l110 sig_type=std_logic lab=VDD}
N 700 670 900 670 {lab=VDD}
N 700 670 700 690 {lab=VDD}
N 900 670 900 690 {lab=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 720 720 0 1 {name=MAM2N L=1 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 880 720 0 0 {name=MAM1N L=1 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 740 720 800 720 {lab=DAN}
N 800 720 860 720 {lab=DAN}
N 700 750 700 780 {lab=DAN}
N 700 780 700 810 {lab=DAN}
N 700 780 800 780 {lab=DAN}
N 800 780 800 720 {lab=DAN}
C {lab_pin.sym} 800 780 0 1 {name=l111 sig_type=std_logic lab=DAN}
N 900 750 900 780 {lab=G6}
N 900 780 900 810 {lab=G6}
N 900 780 1020 780 {lab=G6}
N 1020 780 1020 810 {lab=G6}
C {lab_pin.sym} 1020 780 0 1 {name=l112 sig_type=std_logic lab=G6}
C {sky130_fd_pr/nfet3_01v8.sym} 680 840 0 0 {name=MA2N L=1 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 920 840 0 1 {name=MA1N L=1 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 840 0 0 {name=l113 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 940 840 0 1 {name=l114 sig_type=std_logic lab=FN}
N 700 870 700 900 {lab=TAN}
N 900 870 900 900 {lab=TAN}
N 700 900 800 900 {lab=TAN}
N 800 900 900 900 {lab=TAN}
N 800 900 800 930 {lab=TAN}
C {lab_pin.sym} 800 900 0 1 {name=l115 sig_type=std_logic lab=TAN}
C {sky130_fd_pr/nfet3_01v8.sym} 780 960 0 0 {name=MATN L=3 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 960 0 0 {name=l116 sig_type=std_logic lab=VBN}
N 800 990 800 1010 {lab=VSS}
C {lab_pin.sym} 800 1010 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 840 0 0 {name=CG6 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 1020 870 1020 890 {lab=VDD}
C {lab_pin.sym} 1020 890 0 1 {name=l118 sig_type=std_logic lab=VDD}

T {BP: NP -> G7} 140 1040 0 0 0.25 0.25 {}
C {lab_pin.sym} 300 1070 0 0 {name=l120 sig_type=std_logic lab=VDD}
N 300 1070 300 1090 {lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 280 1120 0 0 {name=MBTP L=3 W=8 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1120 0 0 {name=l121 sig_type=std_logic lab=VBP}
N 300 1150 300 1180 {lab=TBP}
N 200 1180 300 1180 {lab=TBP}
N 300 1180 400 1180 {lab=TBP}
N 200 1180 200 1210 {lab=TBP}
N 400 1180 400 1210 {lab=TBP}
C {lab_pin.sym} 300 1180 0 1 {name=l122 sig_type=std_logic lab=TBP}
C {sky130_fd_pr/pfet3_01v8.sym} 180 1240 0 0 {name=MB2P L=1 W=8 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 420 1240 0 1 {name=MB1P L=1 W=8 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 1240 0 0 {name=l123 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 440 1240 0 1 {name=l124 sig_type=std_logic lab=NP}
N 200 1270 200 1300 {lab=DBP}
N 200 1300 200 1330 {lab=DBP}
N 200 1300 300 1300 {lab=DBP}
N 300 1300 300 1360 {lab=DBP}
N 240 1360 300 1360 {lab=DBP}
N 300 1360 360 1360 {lab=DBP}
C {lab_pin.sym} 300 1300 0 1 {name=l125 sig_type=std_logic lab=DBP}
N 400 1270 400 1300 {lab=G7}
N 400 1300 400 1330 {lab=G7}
N 400 1300 480 1300 {lab=G7}
C {lab_pin.sym} 480 1300 0 1 {name=l126 sig_type=std_logic lab=G7}
C {sky130_fd_pr/nfet3_01v8.sym} 220 1360 0 1 {name=MBM2P L=1 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 380 1360 0 0 {name=MBM1P L=1 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 1390 200 1420 {lab=VSS}
N 400 1390 400 1420 {lab=VSS}
N 200 1420 400 1420 {lab=VSS}
C {lab_pin.sym} 200 1420 0 0 {name=l127 sig_type=std_logic lab=VSS}

T {BN: NN -> G8} 640 1040 0 0 0.25 0.25 {}
C {lab_pin.sym} 800 1070 0 0 {name=l130 sig_type=std_logic lab=VDD}
N 800 1070 800 1090 {lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 780 1120 0 0 {name=MBTN L=3 W=8 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1120 0 0 {name=l131 sig_type=std_logic lab=VBP}
N 800 1150 800 1180 {lab=TBN}
N 700 1180 800 1180 {lab=TBN}
N 800 1180 900 1180 {lab=TBN}
N 700 1180 700 1210 {lab=TBN}
N 900 1180 900 1210 {lab=TBN}
C {lab_pin.sym} 800 1180 0 1 {name=l132 sig_type=std_logic lab=TBN}
C {sky130_fd_pr/pfet3_01v8.sym} 680 1240 0 0 {name=MB2N L=1 W=8 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 920 1240 0 1 {name=MB1N L=1 W=8 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1240 0 0 {name=l133 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 940 1240 0 1 {name=l134 sig_type=std_logic lab=NN}
N 700 1270 700 1300 {lab=DBN}
N 700 1300 700 1330 {lab=DBN}
N 700 1300 800 1300 {lab=DBN}
N 800 1300 800 1360 {lab=DBN}
N 740 1360 800 1360 {lab=DBN}
N 800 1360 860 1360 {lab=DBN}
C {lab_pin.sym} 800 1300 0 1 {name=l135 sig_type=std_logic lab=DBN}
N 900 1270 900 1300 {lab=G8}
N 900 1300 900 1330 {lab=G8}
N 900 1300 980 1300 {lab=G8}
C {lab_pin.sym} 980 1300 0 1 {name=l136 sig_type=std_logic lab=G8}
C {sky130_fd_pr/nfet3_01v8.sym} 720 1360 0 1 {name=MBM2N L=1 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 1360 0 0 {name=MBM1N L=1 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 1390 700 1420 {lab=VSS}
N 900 1390 900 1420 {lab=VSS}
N 700 1420 900 1420 {lab=VSS}
C {lab_pin.sym} 700 1420 0 0 {name=l137 sig_type=std_logic lab=VSS}

T {REFP} 1240 630 0 0 0.25 0.25 {}
C {lab_pin.sym} 1300 670 0 0 {name=l140 sig_type=std_logic lab=VDD}
N 1300 670 1300 690 {lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 720 0 0 {name=MRPS L=3 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 720 0 0 {name=l141 sig_type=std_logic lab=VBP}
N 1300 750 1300 780 {lab=REFP}
N 1300 780 1300 810 {lab=REFP}
N 1300 780 1380 780 {lab=REFP}
C {lab_pin.sym} 1380 780 0 1 {name=l142 sig_type=std_logic lab=REFP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1280 840 0 0 {name=MRP L=1.5 W=2.4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 840 0 0 {name=l143 sig_type=std_logic lab=VCP}
N 1300 870 1300 890 {lab=VSS}
C {lab_pin.sym} 1300 890 0 0 {name=l144 sig_type=std_logic lab=VSS}

T {REFN} 1240 1150 0 0 0.25 0.25 {}
C {lab_pin.sym} 1300 1190 0 0 {name=l150 sig_type=std_logic lab=VDD}
N 1300 1190 1300 1210 {lab=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 1240 0 0 {name=MRN L=1 W=0.8 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1240 0 0 {name=l151 sig_type=std_logic lab=VCN}
N 1300 1270 1300 1300 {lab=REFN}
N 1300 1300 1300 1330 {lab=REFN}
N 1300 1300 1380 1300 {lab=REFN}
C {lab_pin.sym} 1380 1300 0 1 {name=l152 sig_type=std_logic lab=REFN}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 1360 0 0 {name=MRNS L=3 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1360 0 0 {name=l153 sig_type=std_logic lab=VBN}
N 1300 1390 1300 1410 {lab=VSS}
C {lab_pin.sym} 1300 1410 0 0 {name=l154 sig_type=std_logic lab=VSS}

T {AP (FP -> G5) and AN (FN -> G6): the PMOS cascodes' boost amplifiers; AN does on FN what AP does on FP.
MA1P, MA2P: NMOS pair W 4 L 1 at 1 uA each (weak inversion, gm ~30 uS); standard Vt: its ~0.8 V of Vgs (with body
effect) puts the tail TAP near 0.69 V at ss 0 C, below G5 (0.86 to 0.90 V there). FP drives MA1P, whose drain is G5:
FP up pulls G5 down, M5 conducts more and FP returns (negative feedback through M5 as a follower).
MATP: tail 2 uA = 0.2 bias unit (W 4 at L=3, the NMOS bias density).
MAM1P, MAM2P: lvt PMOS mirror W 2 L 1, diode on the REFP side; lvt keeps DAP ~0.68 V under VDD (1.03 V at ss 0 C),
so MA2P keeps ~0.35 V; a standard-Vt diode, ~1 V under VDD, would leave MA2P below its tail.
CG5: 0.3 pF MIM (W = L = 12 um) from G5 to VDD, the PMOS cascode's reference rail: it puts the boost loop's unity gain
near gm/C ~12 MHz, under its second poles (FP and the mirror, estimated 250 to 300 MHz) and under OTA 2's crossover
(41 to 48 MHz).
With no capacitor the boost loop rang at 60 to 100 MHz; with 0.2 pF and 4 uA OTA 2's phase margin fell to 60 deg at ff.} 1500 640 0 0 0.2 0.2 {}
T {BP (NP -> G7) and BN (NN -> G8): the NMOS cascodes' boost amplifiers; BN does on NN what BP does on NP.
MB1P, MB2P: standard-Vt PMOS pair W 8 L 1 at 1 uA each; their |Vgs| ~1.05 V puts the tail TBP at 1.3 to 1.4 V, above
G7 (~1.0 V), and leaves MBTP 0.3 V at ss 0 C, 1.71 V. NP drives MB1P, whose drain is G7: NP up, MB1P conducts less,
G7 falls, M7 conducts less and NP returns.
MBTP: tail 2 uA = 0.2 bias unit (W 8 at L=3, the PMOS bias density).
MBM1P, MBM2P: NMOS mirror W 2 L 1, diode on the REFN side. G7 carries only M7's light gate; the loop gain shows no
peaking at any corner without a capacitor.} 1500 1060 0 0 0.2 0.2 {}
T {MRPS, MRP: REFP. MRP replicates the bias block's PMOS cascode MPC1 (lvt, L 1.5, 2.4 um W per uA) at 1 uA with its gate
on VCP, so REFP = VCP + its Vsg = PB, the drain of the bias unit MP1; MRPS (W 4 L 3 on VBP) feeds it 1 uA at MP1's own Vsd.
MRN, MRNS: REFN. MRN replicates the bias block's NMOS cascode MC0 (L 1, 0.8 um W per uA) at 1 uA with its gate on VCN,
so REFN = VCN - its Vgs = XIN, the drain of the bias unit M0; MRNS (W 2 L 3 on VBN) sinks its 1 uA.
Supply: 180 uA in the core, 4 x 2 uA in the boost amplifiers, 2 x 1 uA in the replicas: 190 uA (192 uA simulated).
In power-down VBN, VCN fall to VSS and VBP, VCP rise to VDD: every tail and replica source is off.} 140 1480 0 0 0.2 0.2 {}
