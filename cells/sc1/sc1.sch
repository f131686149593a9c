v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc1: each device's size and its reason stand beside it.} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=VINP}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=VINN}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=TOP1P}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=TOP1N}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=VGP}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=VGN}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=V1P}
C {iopin.sym} -400 0 0 0 {name=p11 lab=V1N}
C {ipin.sym} -400 20 0 0 {name=p12 lab=D}
C {ipin.sym} -400 40 0 0 {name=p13 lab=DB}
C {ipin.sym} -400 60 0 0 {name=p14 lab=RST}
C {ipin.sym} -400 80 0 0 {name=p15 lab=P1}
C {ipin.sym} -400 100 0 0 {name=p16 lab=P1B}
C {ipin.sym} -400 120 0 0 {name=p17 lab=P2}
C {ipin.sym} -400 140 0 0 {name=p18 lab=P2B}
C {ipin.sym} -400 160 0 0 {name=p19 lab=P1D}
C {ipin.sym} -400 180 0 0 {name=p20 lab=P1DB}
C {ipin.sym} -400 200 0 0 {name=p21 lab=P2D}
C {ipin.sym} -400 220 0 0 {name=p22 lab=P2DB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mid L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {DN = not D for the P-side DAC pull-up; hvt p (off in power-down on one side)} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 220 0 0 {name=Mipd L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l5 sig_type=std_logic lab=DN}
C {lab_pin.sym} -20 220 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {p twice n} 90 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Midb L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 sig_type=std_logic lab=DBN}
C {lab_pin.sym} -20 440 0 0 {name=l10 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 470 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {DBN = not DB for the N-side DAC pull-up; hvt p (off in power-down on one side)} 90 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 660 0 0 {name=Mipdb L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l13 sig_type=std_logic lab=DBN}
C {lab_pin.sym} -20 660 0 0 {name=l14 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 660 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {p twice n} 90 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Mir L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l17 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} -20 880 0 0 {name=l18 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 910 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {RSTB for the reset gates; hvt p: off in power-down (RST high), where a standard-Vt W=1.3 leaks 35 nA at ff 70 C} 90 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1100 0 0 {name=Mipr L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l21 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} -20 1100 0 0 {name=l22 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 1070 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1100 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {p twice n} 90 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=CinP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 1 {name=l25 sig_type=std_logic lab=TOP1P}
C {lab_pin.sym} 0 1350 0 1 {name=l26 sig_type=std_logic lab=BIP}
T {CinP = 2 units (106 fF): k = Cin/Cf1 = 1/12 keeps the peak state at 0.29 FS} 90 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1540 0 0 {name=CinP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l27 sig_type=std_logic lab=TOP1P}
C {lab_pin.sym} 0 1570 0 1 {name=l28 sig_type=std_logic lab=BIP}
T {own instance: own mismatch draw} 90 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MiP1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 sig_type=std_logic lab=BIP}
C {lab_pin.sym} 580 0 0 0 {name=l30 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 620 30 0 1 {name=l31 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 620 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {u sampled in phase 1d: lvt gate, 1.5 k worst with the 1 k source, tau 0.3 ns} 690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 220 0 0 {name=MiP1p L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l33 sig_type=std_logic lab=BIP}
C {lab_pin.sym} 580 220 0 0 {name=l34 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 620 190 0 1 {name=l35 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 620 220 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {p half: twice the n width, L 0.35 is the lvt minimum} 690 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 440 0 0 {name=MiP2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l37 sig_type=std_logic lab=BIP}
C {lab_pin.sym} 580 440 0 0 {name=l38 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 620 470 0 1 {name=l39 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 440 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Cin bottom plate to VCM in phase 2: +k u} 690 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 660 0 0 {name=MiP2p L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l41 sig_type=std_logic lab=BIP}
C {lab_pin.sym} 580 660 0 0 {name=l42 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 620 630 0 1 {name=l43 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 660 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {p half: twice the n width, L 0.35 is the lvt minimum} 690 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 880 0 0 {name=CdacP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 850 0 1 {name=l45 sig_type=std_logic lab=TOP1P}
C {lab_pin.sym} 600 910 0 1 {name=l46 sig_type=std_logic lab=BDP}
T {CdacP = Cin: the DAC's full scale is the rails, +-VDD differential} 690 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1100 0 0 {name=CdacP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 1 {name=l47 sig_type=std_logic lab=TOP1P}
C {lab_pin.sym} 600 1130 0 1 {name=l48 sig_type=std_logic lab=BDP}
T {own instance: own mismatch draw} 690 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1320 0 0 {name=MdP1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l49 sig_type=std_logic lab=BDP}
C {lab_pin.sym} 580 1320 0 0 {name=l50 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 620 1350 0 1 {name=l51 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 1320 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {DAC capacitor cleared to VCM in phase 1} 690 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1540 0 0 {name=MdP1p L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l53 sig_type=std_logic lab=BDP}
C {lab_pin.sym} 580 1540 0 0 {name=l54 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 620 1510 0 1 {name=l55 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 1540 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {p half: twice the n width, L 0.35 is the lvt minimum} 690 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=MdPu L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l57 sig_type=std_logic lab=BDP}
C {lab_pin.sym} 1180 0 0 0 {name=l58 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1220 -30 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {rail switch: hvt, one of the pair is off in power-down (standard Vt leaked 27 nA at ff 70 C); ~2 k into 106 fF, 0.2 ns} 1290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MdPd L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l61 sig_type=std_logic lab=BDP}
C {lab_pin.sym} 1180 220 0 0 {name=l62 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1220 250 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 220 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {rail switch to VSS after the decision} 1290 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 440 0 0 {name=MtPg L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l65 sig_type=std_logic lab=TOP1P}
C {lab_pin.sym} 1180 440 0 0 {name=l66 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1220 470 0 1 {name=l67 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1220 440 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {virtual-ground switch (F6): 5 pF top node, 0.3 k at ss 0 C, tau 1.5 ns} 1290 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 660 0 0 {name=MtPcn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l69 sig_type=std_logic lab=TOP1P}
C {lab_pin.sym} 1180 660 0 0 {name=l70 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 690 0 1 {name=l71 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 660 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {top node to VCM in phase 1, opens before 1d (bottom-plate sampling)} 1290 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 880 0 0 {name=MtPcp L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 910 0 1 {name=l73 sig_type=std_logic lab=TOP1P}
C {lab_pin.sym} 1180 880 0 0 {name=l74 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1220 850 0 1 {name=l75 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 880 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {p half: twice the n width, L 0.35 is the lvt minimum} 1290 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1100 0 0 {name=MrPn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l77 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 1180 1100 0 0 {name=l78 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 1130 0 1 {name=l79 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1220 1100 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {RST shorts Cf1: the integrator resets to its input common mode} 1290 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1320 0 0 {name=MrPp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1350 0 1 {name=l81 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 1180 1320 0 0 {name=l82 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1220 1290 0 1 {name=l83 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1220 1320 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {p half: twice the n width, L 0.35 is the lvt minimum} 1290 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1540 0 0 {name=CinN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1510 0 1 {name=l85 sig_type=std_logic lab=TOP1N}
C {lab_pin.sym} 1200 1570 0 1 {name=l86 sig_type=std_logic lab=BIN}
T {CinN = 2 units (106 fF): k = Cin/Cf1 = 1/12 keeps the peak state at 0.29 FS} 1290 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CinN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l87 sig_type=std_logic lab=TOP1N}
C {lab_pin.sym} 1800 30 0 1 {name=l88 sig_type=std_logic lab=BIN}
T {own instance: own mismatch draw} 1890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 220 0 0 {name=MiN1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l89 sig_type=std_logic lab=BIN}
C {lab_pin.sym} 1780 220 0 0 {name=l90 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 1820 250 0 1 {name=l91 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 1820 220 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {u sampled in phase 1d: lvt gate, 1.5 k worst with the 1 k source, tau 0.3 ns} 1890 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 440 0 0 {name=MiN1p L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l93 sig_type=std_logic lab=BIN}
C {lab_pin.sym} 1780 440 0 0 {name=l94 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 1820 410 0 1 {name=l95 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 1820 440 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {p half: twice the n width, L 0.35 is the lvt minimum} 1890 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 660 0 0 {name=MiN2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l97 sig_type=std_logic lab=BIN}
C {lab_pin.sym} 1780 660 0 0 {name=l98 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1820 690 0 1 {name=l99 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1820 660 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {Cin bottom plate to VCM in phase 2: +k u} 1890 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 880 0 0 {name=MiN2p L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 910 0 1 {name=l101 sig_type=std_logic lab=BIN}
C {lab_pin.sym} 1780 880 0 0 {name=l102 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1820 850 0 1 {name=l103 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1820 880 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {p half: twice the n width, L 0.35 is the lvt minimum} 1890 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1100 0 0 {name=CdacN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 1 {name=l105 sig_type=std_logic lab=TOP1N}
C {lab_pin.sym} 1800 1130 0 1 {name=l106 sig_type=std_logic lab=BDN}
T {CdacN = Cin: the DAC's full scale is the rails, +-VDD differential} 1890 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1320 0 0 {name=CdacN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1290 0 1 {name=l107 sig_type=std_logic lab=TOP1N}
C {lab_pin.sym} 1800 1350 0 1 {name=l108 sig_type=std_logic lab=BDN}
T {own instance: own mismatch draw} 1890 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1540 0 0 {name=MdN1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l109 sig_type=std_logic lab=BDN}
C {lab_pin.sym} 1780 1540 0 0 {name=l110 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 1820 1570 0 1 {name=l111 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1820 1540 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {DAC capacitor cleared to VCM in phase 1} 1890 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MdN1p L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l113 sig_type=std_logic lab=BDN}
C {lab_pin.sym} 2380 0 0 0 {name=l114 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 2420 -30 0 1 {name=l115 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2420 0 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {p half: twice the n width, L 0.35 is the lvt minimum} 2490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 220 0 0 {name=MdNu L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2420 250 0 1 {name=l117 sig_type=std_logic lab=BDN}
C {lab_pin.sym} 2380 220 0 0 {name=l118 sig_type=std_logic lab=DBN}
C {lab_pin.sym} 2420 190 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 220 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {rail switch: hvt, one of the pair is off in power-down (standard Vt leaked 27 nA at ff 70 C); ~2 k into 106 fF, 0.2 ns} 2490 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 440 0 0 {name=MdNd L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 410 0 1 {name=l121 sig_type=std_logic lab=BDN}
C {lab_pin.sym} 2380 440 0 0 {name=l122 sig_type=std_logic lab=D}
C {lab_pin.sym} 2420 470 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 440 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {rail switch to VSS after the decision} 2490 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 660 0 0 {name=MtNg L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l125 sig_type=std_logic lab=TOP1N}
C {lab_pin.sym} 2380 660 0 0 {name=l126 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2420 690 0 1 {name=l127 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 2420 660 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {virtual-ground switch (F6): 5 pF top node, 0.3 k at ss 0 C, tau 1.5 ns} 2490 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 880 0 0 {name=MtNcn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 850 0 1 {name=l129 sig_type=std_logic lab=TOP1N}
C {lab_pin.sym} 2380 880 0 0 {name=l130 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2420 910 0 1 {name=l131 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2420 880 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {top node to VCM in phase 1, opens before 1d (bottom-plate sampling)} 2490 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1100 0 0 {name=MtNcp L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1130 0 1 {name=l133 sig_type=std_logic lab=TOP1N}
C {lab_pin.sym} 2380 1100 0 0 {name=l134 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2420 1070 0 1 {name=l135 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2420 1100 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {p half: twice the n width, L 0.35 is the lvt minimum} 2490 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1320 0 0 {name=MrNn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1290 0 1 {name=l137 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 2380 1320 0 0 {name=l138 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2420 1350 0 1 {name=l139 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 2420 1320 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {RST shorts Cf1: the integrator resets to its input common mode} 2490 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1540 0 0 {name=MrNp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l141 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 2380 1540 0 0 {name=l142 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2420 1510 0 1 {name=l143 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 2420 1540 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {p half: twice the n width, L 0.35 is the lvt minimum} 2490 1530 0 0 0.2 0.2 {}
