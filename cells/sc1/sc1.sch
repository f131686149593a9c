v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc1: each device's size and its reason stand beside it.} -400 -560 0 0 0.4 0.4 {}
T {Cell 1's input and DAC branches, drawn as bottom-plate sampling: P side above, N side below (the same circuit, P and N swapped).
Cf1, Cr1, Cx21 and the tuning bank sit in tune_array between the same nodes (Cf1 from VGP to V1P).
Phase 1: the top plate TOP1P is held at VCM (MtPc) and released first; then, in phase 1d, Cin's bottom plate samples the input (MiP1)
and Cdac's bottom plate is cleared to VCM (MdP1). Phase 2: the top plate goes to the virtual ground VGP (MtPg), Cin's bottom plate
to VCM (MiP2: +k u), and after the decision Cdac's bottom plate to a rail (MdPu on D, MdPd on DB: the DAC).
RST shorts Cf1 (MrP), so the integrator resets to its input common mode.
Every switch but the rail switches and MtPg is a transmission gate, n half drawn on top, p half below;
the p half of every one is twice the n width, L 0.35 (the lvt minimum). Sizes are W/L in um.} -400 -500 0 0 0.2 0.2 {}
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

T {P side} 400 -280 0 0 0.3 0.3 {}
T {Cin's branch: input switch MiP1 (phase 1d) and VCM switch MiP2 (phase 2) on the bottom plate BIP;
top-plate switches MtPg (to VGP, phase 2) and MtPc (to VCM, phase 1) on TOP1P; reset switch MrP across Cf1} 400 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 0 0 0 {name=l1 sig_type=std_logic lab=VINP}
N 400 0 510 0 {lab=VINP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 -20 1 0 {name=MiP1n L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 80 3 0 {name=MiP1p L=0.35 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MiP1n 1/0.15} 550 -55 0 0 0.15 0.15 {}
T {MiP1p 2/0.35} 550 90 0 0 0.15 0.15 {}
N 510 0 510 60 {lab=VINP}
N 570 0 570 60 {lab=BIP}
C {lab_pin.sym} 540 -40 0 0 {name=l2 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 540 100 0 0 {name=l3 sig_type=std_logic lab=P1DB}
N 570 0 610 0 {lab=BIP}
C {lab_wire.sym} 610 0 0 1 {name=l4 sig_type=std_logic lab=BIP}
N 610 0 660 0 {lab=BIP}
N 660 0 660 120 {lab=BIP}
T {MiP1n, MiP1p: u sampled in phase 1d: lvt gate, 1.5 k worst
with the 1 k source, tau 0.3 ns (MiP1p: p half: twice the n width,
L 0.35 is the lvt minimum)} 20 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 240 0 0 {name=l5 sig_type=std_logic lab=VCM}
N 400 240 510 240 {lab=VCM}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 220 1 0 {name=MiP2n L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 320 3 0 {name=MiP2p L=0.35 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MiP2n 1/0.15} 550 185 0 0 0.15 0.15 {}
T {MiP2p 2/0.35} 550 330 0 0 0.15 0.15 {}
N 510 240 510 300 {lab=VCM}
N 570 240 570 300 {lab=BIP}
C {lab_pin.sym} 540 200 0 0 {name=l6 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 540 340 0 0 {name=l7 sig_type=std_logic lab=P2DB}
N 570 240 660 240 {lab=BIP}
N 660 120 660 240 {lab=BIP}
T {MiP2n, MiP2p: Cin bottom plate to VCM in phase 2: +k u
(MiP2p: p half: twice the n width, L 0.35 is the lvt minimum)} 20 230 0 0 0.2 0.2 {}
N 660 120 730 120 {lab=BIP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 100 1 0 {name=CinP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 140 1 0 {name=CinP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X hide_texts=true}
N 730 100 730 120 {lab=BIP}
N 730 120 730 140 {lab=BIP}
N 790 100 790 120 {lab=TOP1P}
N 790 120 790 140 {lab=TOP1P}
N 790 120 880 120 {lab=TOP1P}
T {CinP0, CinP1 (5 x 5 um each): CinP = 2 units
(106 fF): k = Cin/Cf1 = 1/12 keeps the peak
state at 0.29 FS; each its own instance:
own mismatch draw} 672 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 -60 3 1 {name=l8 sig_type=std_logic lab=TOP1P}
N 880 -60 880 0 {lab=TOP1P}
N 880 0 880 120 {lab=TOP1P}
N 880 120 880 240 {lab=TOP1P}
N 880 240 880 580 {lab=TOP1P}
N 880 0 970 0 {lab=TOP1P}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 -20 3 1 {name=MtPg L=0.15 W=8 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MtPg 8/0.15} 1010 -55 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 -40 0 0 {name=l9 sig_type=std_logic lab=P2}
N 1030 0 1120 0 {lab=VGP}
C {lab_pin.sym} 1120 -60 3 1 {name=l10 sig_type=std_logic lab=VGP}
N 1120 -60 1120 0 {lab=VGP}
N 1120 0 1210 0 {lab=VGP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1240 -20 1 0 {name=MrPn L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1240 80 3 0 {name=MrPp L=0.35 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MrPn 1/0.15} 1250 -55 0 0 0.15 0.15 {}
T {MrPp 2/0.35} 1250 90 0 0 0.15 0.15 {}
N 1210 0 1210 60 {lab=VGP}
N 1270 0 1270 60 {lab=V1P}
C {lab_pin.sym} 1240 -40 0 0 {name=l11 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1240 100 0 0 {name=l12 sig_type=std_logic lab=RSTB}
N 1270 0 1360 0 {lab=V1P}
C {lab_pin.sym} 1360 0 0 1 {name=l13 sig_type=std_logic lab=V1P}
T {MrPn, MrPp: RST shorts Cf1: the integrator resets to its input
common mode (MrPp: p half: twice the n width, L 0.35 is the lvt minimum)} 1460 -60 0 0 0.2 0.2 {}
T {MtPg: virtual-ground switch (F6): 5 pF top node, 0.3 k at ss 0 C,
tau 1.5 ns} 1460 -10 0 0 0.2 0.2 {}
N 880 240 970 240 {lab=TOP1P}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 220 3 1 {name=MtPcn L=0.15 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 320 1 1 {name=MtPcp L=0.35 W=8 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MtPcn 4/0.15} 1010 185 0 0 0.15 0.15 {}
T {MtPcp 8/0.35} 1010 330 0 0 0.15 0.15 {}
N 970 240 970 300 {lab=TOP1P}
N 1030 240 1030 300 {lab=VCM}
C {lab_pin.sym} 1000 200 0 0 {name=l14 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1000 340 0 0 {name=l15 sig_type=std_logic lab=P1B}
N 1030 240 1120 240 {lab=VCM}
C {lab_pin.sym} 1120 240 0 1 {name=l16 sig_type=std_logic lab=VCM}
T {MtPcn, MtPcp: top node to VCM in phase 1, opens before 1d
(bottom-plate sampling) (MtPcp: p half: twice the n width,
L 0.35 is the lvt minimum)} 1200 230 0 0 0.2 0.2 {}

T {Cdac's branch: VCM switch MdP1 (phase 1d) and the rail switches MdPu, MdPd on the bottom plate BDP} 400 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 480 0 0 {name=l17 sig_type=std_logic lab=VCM}
N 400 480 510 480 {lab=VCM}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 460 1 0 {name=MdP1n L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 560 3 0 {name=MdP1p L=0.35 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MdP1n 1/0.15} 550 425 0 0 0.15 0.15 {}
T {MdP1p 2/0.35} 550 570 0 0 0.15 0.15 {}
N 510 480 510 540 {lab=VCM}
N 570 480 570 540 {lab=BDP}
C {lab_pin.sym} 540 440 0 0 {name=l18 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 540 580 0 0 {name=l19 sig_type=std_logic lab=P1DB}
N 570 480 610 480 {lab=BDP}
C {lab_wire.sym} 610 480 0 1 {name=l20 sig_type=std_logic lab=BDP}
N 610 480 660 480 {lab=BDP}
N 660 480 660 580 {lab=BDP}
N 660 580 660 770 {lab=BDP}
T {MdP1n, MdP1p: DAC capacitor cleared to VCM in phase 1
(MdP1p: p half: twice the n width, L 0.35 is the lvt minimum)} 20 470 0 0 0.2 0.2 {}
N 660 580 730 580 {lab=BDP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 560 1 0 {name=CdacP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 600 1 0 {name=CdacP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X hide_texts=true}
N 730 560 730 580 {lab=BDP}
N 730 580 730 600 {lab=BDP}
N 790 560 790 580 {lab=TOP1P}
N 790 580 790 600 {lab=TOP1P}
N 790 580 880 580 {lab=TOP1P}
T {CdacP0, CdacP1 (5 x 5 um each):
CdacP = Cin: the DAC's full scale is the
rails, +-VDD differential; each its own
instance: own mismatch draw} 672 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 520 720 0 0 {name=MdPu L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 520 820 0 0 {name=MdPd L=0.15 W=0.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 690 3 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 850 1 1 {name=l22 sig_type=std_logic lab=VSS}
N 540 750 540 770 {lab=BDP}
N 540 770 540 790 {lab=BDP}
N 540 770 660 770 {lab=BDP}
N 460 820 500 820 {lab=DB}
C {lab_pin.sym} 460 820 0 0 {name=l23 sig_type=std_logic lab=DB}
T {MdPu: rail switch: hvt, one of the pair is off in power-down (standard Vt leaked 27 nA at ff 70 C); ~2 k into 106 fF, 0.2 ns
MdPd: rail switch to VSS after the decision} 400 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 360 670 0 0 {name=Mipd L=0.15 W=1.3 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 360 770 0 0 {name=Mid L=0.15 W=0.65 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 640 3 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 800 1 1 {name=l25 sig_type=std_logic lab=VSS}
N 380 700 380 720 {lab=DN}
N 380 720 380 740 {lab=DN}
N 380 720 440 720 {lab=DN}
C {lab_wire.sym} 440 720 0 1 {name=l26 sig_type=std_logic lab=DN}
N 440 720 500 720 {lab=DN}
N 340 670 340 720 {lab=D}
N 340 720 340 770 {lab=D}
N 280 720 340 720 {lab=D}
C {lab_pin.sym} 280 720 0 0 {name=l27 sig_type=std_logic lab=D}
T {Mid, Mipd: DN = not D for the P-side DAC pull-up;
hvt p (off in power-down on one side); p twice n} 20 800 0 0 0.2 0.2 {}

T {RST inverter (RSTB for both sides' reset switches)} 1140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1220 550 0 0 {name=Mipr L=0.15 W=1.3 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 650 0 0 {name=Mir L=0.15 W=0.65 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 520 3 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 680 1 1 {name=l29 sig_type=std_logic lab=VSS}
N 1240 580 1240 600 {lab=RSTB}
N 1240 600 1240 620 {lab=RSTB}
N 1240 600 1320 600 {lab=RSTB}
C {lab_pin.sym} 1320 600 0 1 {name=l30 sig_type=std_logic lab=RSTB}
N 1200 550 1200 600 {lab=RST}
N 1200 600 1200 650 {lab=RST}
N 1140 600 1200 600 {lab=RST}
C {lab_pin.sym} 1140 600 0 0 {name=l31 sig_type=std_logic lab=RST}
T {Mir, Mipr: RSTB for the reset gates; hvt p: off in power-down
(RST high), where a standard-Vt W=1.3 leaks 35 nA at ff 70 C;
p twice n} 1400 570 0 0 0.2 0.2 {}

T {N side: as the P side, P and N swapped (the N-side DAC pulls up on DB, down on D)} 400 1060 0 0 0.3 0.3 {}
C {lab_pin.sym} 400 1300 0 0 {name=l41 sig_type=std_logic lab=VINN}
N 400 1300 510 1300 {lab=VINN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 1280 1 0 {name=MiN1n L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 1380 3 0 {name=MiN1p L=0.35 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MiN1n 1/0.15} 550 1245 0 0 0.15 0.15 {}
T {MiN1p 2/0.35} 550 1390 0 0 0.15 0.15 {}
N 510 1300 510 1360 {lab=VINN}
N 570 1300 570 1360 {lab=BIN}
C {lab_pin.sym} 540 1260 0 0 {name=l42 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 540 1400 0 0 {name=l43 sig_type=std_logic lab=P1DB}
N 570 1300 610 1300 {lab=BIN}
C {lab_wire.sym} 610 1300 0 1 {name=l44 sig_type=std_logic lab=BIN}
N 610 1300 660 1300 {lab=BIN}
N 660 1300 660 1420 {lab=BIN}
T {MiN1n, MiN1p: u sampled in phase 1d: lvt gate, 1.5 k worst
with the 1 k source, tau 0.3 ns (MiN1p: p half: twice the n width,
L 0.35 is the lvt minimum)} 20 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1540 0 0 {name=l45 sig_type=std_logic lab=VCM}
N 400 1540 510 1540 {lab=VCM}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 1520 1 0 {name=MiN2n L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 1620 3 0 {name=MiN2p L=0.35 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MiN2n 1/0.15} 550 1485 0 0 0.15 0.15 {}
T {MiN2p 2/0.35} 550 1630 0 0 0.15 0.15 {}
N 510 1540 510 1600 {lab=VCM}
N 570 1540 570 1600 {lab=BIN}
C {lab_pin.sym} 540 1500 0 0 {name=l46 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 540 1640 0 0 {name=l47 sig_type=std_logic lab=P2DB}
N 570 1540 660 1540 {lab=BIN}
N 660 1420 660 1540 {lab=BIN}
T {MiN2n, MiN2p: Cin bottom plate to VCM in phase 2: +k u
(MiN2p: p half: twice the n width, L 0.35 is the lvt minimum)} 20 1530 0 0 0.2 0.2 {}
N 660 1420 730 1420 {lab=BIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1400 1 0 {name=CinN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1440 1 0 {name=CinN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X hide_texts=true}
N 730 1400 730 1420 {lab=BIN}
N 730 1420 730 1440 {lab=BIN}
N 790 1400 790 1420 {lab=TOP1N}
N 790 1420 790 1440 {lab=TOP1N}
N 790 1420 880 1420 {lab=TOP1N}
T {CinN0, CinN1 (5 x 5 um each): CinN = 2 units
(106 fF): k = Cin/Cf1 = 1/12 keeps the peak
state at 0.29 FS; each its own instance:
own mismatch draw} 672 1320 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 1240 3 1 {name=l48 sig_type=std_logic lab=TOP1N}
N 880 1240 880 1300 {lab=TOP1N}
N 880 1300 880 1420 {lab=TOP1N}
N 880 1420 880 1540 {lab=TOP1N}
N 880 1540 880 1880 {lab=TOP1N}
N 880 1300 970 1300 {lab=TOP1N}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 1280 3 1 {name=MtNg L=0.15 W=8 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MtNg 8/0.15} 1010 1245 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1260 0 0 {name=l49 sig_type=std_logic lab=P2}
N 1030 1300 1120 1300 {lab=VGN}
C {lab_pin.sym} 1120 1240 3 1 {name=l50 sig_type=std_logic lab=VGN}
N 1120 1240 1120 1300 {lab=VGN}
N 1120 1300 1210 1300 {lab=VGN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1240 1280 1 0 {name=MrNn L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1240 1380 3 0 {name=MrNp L=0.35 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MrNn 1/0.15} 1250 1245 0 0 0.15 0.15 {}
T {MrNp 2/0.35} 1250 1390 0 0 0.15 0.15 {}
N 1210 1300 1210 1360 {lab=VGN}
N 1270 1300 1270 1360 {lab=V1N}
C {lab_pin.sym} 1240 1260 0 0 {name=l51 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1240 1400 0 0 {name=l52 sig_type=std_logic lab=RSTB}
N 1270 1300 1360 1300 {lab=V1N}
C {lab_pin.sym} 1360 1300 0 1 {name=l53 sig_type=std_logic lab=V1N}
T {MrNn, MrNp: RST shorts Cf1: the integrator resets to its input
common mode (MrNp: p half: twice the n width, L 0.35 is the lvt minimum)} 1460 1240 0 0 0.2 0.2 {}
T {MtNg: virtual-ground switch (F6): 5 pF top node, 0.3 k at ss 0 C,
tau 1.5 ns} 1460 1290 0 0 0.2 0.2 {}
N 880 1540 970 1540 {lab=TOP1N}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 1520 3 1 {name=MtNcn L=0.15 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 1620 1 1 {name=MtNcp L=0.35 W=8 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MtNcn 4/0.15} 1010 1485 0 0 0.15 0.15 {}
T {MtNcp 8/0.35} 1010 1630 0 0 0.15 0.15 {}
N 970 1540 970 1600 {lab=TOP1N}
N 1030 1540 1030 1600 {lab=VCM}
C {lab_pin.sym} 1000 1500 0 0 {name=l54 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1000 1640 0 0 {name=l55 sig_type=std_logic lab=P1B}
N 1030 1540 1120 1540 {lab=VCM}
C {lab_pin.sym} 1120 1540 0 1 {name=l56 sig_type=std_logic lab=VCM}
T {MtNcn, MtNcp: top node to VCM in phase 1, opens before 1d
(bottom-plate sampling) (MtNcp: p half: twice the n width,
L 0.35 is the lvt minimum)} 1200 1530 0 0 0.2 0.2 {}

C {lab_pin.sym} 400 1780 0 0 {name=l57 sig_type=std_logic lab=VCM}
N 400 1780 510 1780 {lab=VCM}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 1760 1 0 {name=MdN1n L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 1860 3 0 {name=MdN1p L=0.35 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MdN1n 1/0.15} 550 1725 0 0 0.15 0.15 {}
T {MdN1p 2/0.35} 550 1870 0 0 0.15 0.15 {}
N 510 1780 510 1840 {lab=VCM}
N 570 1780 570 1840 {lab=BDN}
C {lab_pin.sym} 540 1740 0 0 {name=l58 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 540 1880 0 0 {name=l59 sig_type=std_logic lab=P1DB}
N 570 1780 610 1780 {lab=BDN}
C {lab_wire.sym} 610 1780 0 1 {name=l60 sig_type=std_logic lab=BDN}
N 610 1780 660 1780 {lab=BDN}
N 660 1780 660 1880 {lab=BDN}
N 660 1880 660 2070 {lab=BDN}
T {MdN1n, MdN1p: DAC capacitor cleared to VCM in phase 1
(MdN1p: p half: twice the n width, L 0.35 is the lvt minimum)} 20 1770 0 0 0.2 0.2 {}
N 660 1880 730 1880 {lab=BDN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1860 1 0 {name=CdacN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1900 1 0 {name=CdacN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X hide_texts=true}
N 730 1860 730 1880 {lab=BDN}
N 730 1880 730 1900 {lab=BDN}
N 790 1860 790 1880 {lab=TOP1N}
N 790 1880 790 1900 {lab=TOP1N}
N 790 1880 880 1880 {lab=TOP1N}
T {CdacN0, CdacN1 (5 x 5 um each):
CdacN = Cin: the DAC's full scale is the
rails, +-VDD differential; each its own
instance: own mismatch draw} 672 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 520 2020 0 0 {name=MdNu L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 520 2120 0 0 {name=MdNd L=0.15 W=0.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1990 3 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2150 1 1 {name=l62 sig_type=std_logic lab=VSS}
N 540 2050 540 2070 {lab=BDN}
N 540 2070 540 2090 {lab=BDN}
N 540 2070 660 2070 {lab=BDN}
N 460 2120 500 2120 {lab=D}
C {lab_pin.sym} 460 2120 0 0 {name=l63 sig_type=std_logic lab=D}
T {MdNu: rail switch: hvt, one of the pair is off in power-down (standard Vt leaked 27 nA at ff 70 C); ~2 k into 106 fF, 0.2 ns
MdNd: rail switch to VSS after the decision} 400 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 360 1970 0 0 {name=Mipdb L=0.15 W=1.3 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 360 2070 0 0 {name=Midb L=0.15 W=0.65 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1940 3 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2100 1 1 {name=l65 sig_type=std_logic lab=VSS}
N 380 2000 380 2020 {lab=DBN}
N 380 2020 380 2040 {lab=DBN}
N 380 2020 440 2020 {lab=DBN}
C {lab_wire.sym} 440 2020 0 1 {name=l66 sig_type=std_logic lab=DBN}
N 440 2020 500 2020 {lab=DBN}
N 340 1970 340 2020 {lab=DB}
N 340 2020 340 2070 {lab=DB}
N 280 2020 340 2020 {lab=DB}
C {lab_pin.sym} 280 2020 0 0 {name=l67 sig_type=std_logic lab=DB}
T {Midb, Mipdb: DBN = not DB for the N-side DAC pull-up;
hvt p (off in power-down on one side); p twice n} 20 2100 0 0 0.2 0.2 {}
T {Estimated wiring: each branch plate node runs 50 um from its capacitor to its switches, at 0.1 fF/um: 5 fF.} -400 2410 0 0 0.3 0.3 {}
C {capa.sym} -300 2550 0 0 {name=CWBIP m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 2520 0 0 {name=lwBIP sig_type=std_logic lab=BIP}
C {lab_pin.sym} -300 2580 0 0 {name=lwvBIP sig_type=std_logic lab=VSS}
C {capa.sym} -100 2550 0 0 {name=CWBIN m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -100 2520 0 0 {name=lwBIN sig_type=std_logic lab=BIN}
C {lab_pin.sym} -100 2580 0 0 {name=lwvBIN sig_type=std_logic lab=VSS}
C {capa.sym} 100 2550 0 0 {name=CWBDP m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 100 2520 0 0 {name=lwBDP sig_type=std_logic lab=BDP}
C {lab_pin.sym} 100 2580 0 0 {name=lwvBDP sig_type=std_logic lab=VSS}
C {capa.sym} 300 2550 0 0 {name=CWBDN m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 2520 0 0 {name=lwBDN sig_type=std_logic lab=BDN}
C {lab_pin.sym} 300 2580 0 0 {name=lwvBDN sig_type=std_logic lab=VSS}
T {Estimated unit fringe: the drawn tuning array's extraction gives each 5 x 5 um unit 2.55 fF from its top plate to its own bottom plate,
beside the model's area capacitance (the same for every unit). Until this cell is drawn with the same unit, each group of units carries it here,
so that its ratios to the array's units (Cin and Cdac against Cf1) are those of the drawn units: 2 units, 5.1 fF.} -400 2700 0 0 0.3 0.3 {}
C {capa.sym} -300 2840 0 0 {name=CUINP m=1 value=5.1f footprint=1206 device="unit fringe estimate"}
C {lab_pin.sym} -300 2810 0 0 {name=luCUINPt sig_type=std_logic lab=TOP1P}
C {lab_pin.sym} -300 2870 0 0 {name=luCUINPb sig_type=std_logic lab=BIP}
C {capa.sym} -100 2840 0 0 {name=CUINN m=1 value=5.1f footprint=1206 device="unit fringe estimate"}
C {lab_pin.sym} -100 2810 0 0 {name=luCUINNt sig_type=std_logic lab=TOP1N}
C {lab_pin.sym} -100 2870 0 0 {name=luCUINNb sig_type=std_logic lab=BIN}
C {capa.sym} 100 2840 0 0 {name=CUDACP m=1 value=5.1f footprint=1206 device="unit fringe estimate"}
C {lab_pin.sym} 100 2810 0 0 {name=luCUDACPt sig_type=std_logic lab=TOP1P}
C {lab_pin.sym} 100 2870 0 0 {name=luCUDACPb sig_type=std_logic lab=BDP}
C {capa.sym} 300 2840 0 0 {name=CUDACN m=1 value=5.1f footprint=1206 device="unit fringe estimate"}
C {lab_pin.sym} 300 2810 0 0 {name=luCUDACNt sig_type=std_logic lab=TOP1N}
C {lab_pin.sym} 300 2870 0 0 {name=luCUDACNb sig_type=std_logic lab=BDN}
