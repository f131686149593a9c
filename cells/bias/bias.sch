v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: each device's size and its reason stand beside it.} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=PD}
C {opin.sym} -400 -120 0 0 {name=p5 lab=VBN}
C {opin.sym} -400 -100 0 0 {name=p6 lab=VCN}
C {opin.sym} -400 -80 0 0 {name=p7 lab=VCP}
C {opin.sym} -400 -60 0 0 {name=p8 lab=VBP}
C {opin.sym} -400 -40 0 0 {name=p9 lab=VCM}
C {opin.sym} -400 -20 0 0 {name=p10 lab=BIAS_OK}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {PD inverter; hvt: it holds VDD off in power-down (a standard-Vt W=1 leaks 27 nA at ff 70 C)} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -20 220 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 250 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {PD inverter} 90 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MSW L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 440 0 0 {name=l10 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 470 0 1 {name=l11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 440 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {IBIAS input switch: opens in power-down so the pin draws nothing and floats up; ~1 kOhm on} 90 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MC0 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 660 0 0 {name=l14 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 690 0 1 {name=l15 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 20 660 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {input cascode, 10 uA at the OTA NMOS cascodes' density (W=40 for 50 uA)} 90 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M0 L=3 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l17 sig_type=std_logic lab=XIN}
C {lab_pin.sym} -20 880 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 910 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {bias unit: 10 uA, 2 um W per uA at L=3 (the OTA tail and sinks' density); its gate is VBN, taken above the cascode (wide swing)} 90 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M1 L=3 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l21 sig_type=std_logic lab=XB}
C {lab_pin.sym} -20 1100 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {VBP leg sink, one unit, 10 uA} 90 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MC1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l25 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 1320 0 0 {name=l26 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 1350 0 1 {name=l27 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 1320 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {VBP leg cascode, as XMC0} 90 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1540 0 0 {name=MPC1 L=1.5 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l29 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 1540 0 0 {name=l30 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 1510 0 1 {name=l31 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1540 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {PMOS cascode replica, 10 uA at the OTA PMOS cascodes' density (W=120 for 50 uA)} 90 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1 L=3 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l33 sig_type=std_logic lab=PB}
C {lab_pin.sym} 580 0 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -30 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {PMOS bias unit: 10 uA, 4 um W per uA at L=3 (the OTA top sources' density); gate VBP taken above its cascode} 690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=MP2 L=3 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l37 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 580 220 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 190 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 220 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {VCN leg source, 5 uA} 690 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=MN2A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l41 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 580 440 0 0 {name=l42 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 620 470 0 1 {name=l43 sig_type=std_logic lab=M2}
C {lab_pin.sym} 620 440 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {VCN: cascode replica at 5 uA (same density as the OTA cascodes)} 690 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MN2B L=2 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l45 sig_type=std_logic lab=M2}
C {lab_pin.sym} 580 660 0 0 {name=l46 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 620 690 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 660 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {VCN: narrow long device under the replica sets the OTA sinks' Vds to ~0.22 V (twice their Vov, for ro)} 690 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 880 0 0 {name=SU L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 910 0 1 {name=l49 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 580 880 0 0 {name=l50 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 850 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 880 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {start-up trickle (~0.3 uA) into VCN: without it VCN=0 / VBP=VDD is a second stable state (cascodes off, no leg current), e.g. after power-down; off in power-down} 690 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MN3 L=3 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l53 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 580 1100 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 1130 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1100 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {VCP leg sink, 5 uA} 690 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1320 0 0 {name=MP3A L=1.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1350 0 1 {name=l57 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 580 1320 0 0 {name=l58 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 620 1290 0 1 {name=l59 sig_type=std_logic lab=M3}
C {lab_pin.sym} 620 1320 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {VCP: PMOS cascode replica at 5 uA} 690 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1540 0 0 {name=MP3B L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l61 sig_type=std_logic lab=M3}
C {lab_pin.sym} 580 1540 0 0 {name=l62 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 620 1510 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1540 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {VCP: lvt device above the replica sets the top sources' Vsd to ~0.26 V (twice their Vov)} 690 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=3 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l65 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 0 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 30 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {BIAS_OK sense: mirrored IBIAS/4 = 2.5 uA against RK (trips near 1.25 uA, half nominal)} 1290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 220 0 0 {name=RK1 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 250 0 1 {name=l69 sig_type=std_logic lab=K1}
C {lab_pin.sym} 1200 190 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 220 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {BIAS_OK load, segment 1 of 8 (~84 kOhm each)} 1290 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 440 0 0 {name=RK2 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 1 {name=l72 sig_type=std_logic lab=K2}
C {lab_pin.sym} 1200 410 0 1 {name=l73 sig_type=std_logic lab=K1}
C {lab_pin.sym} 1180 440 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {BIAS_OK load, segment 2 of 8 (~84 kOhm each)} 1290 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 660 0 0 {name=RK3 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 690 0 1 {name=l75 sig_type=std_logic lab=K3}
C {lab_pin.sym} 1200 630 0 1 {name=l76 sig_type=std_logic lab=K2}
C {lab_pin.sym} 1180 660 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {BIAS_OK load, segment 3 of 8 (~84 kOhm each)} 1290 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 880 0 0 {name=RK4 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 910 0 1 {name=l78 sig_type=std_logic lab=K4}
C {lab_pin.sym} 1200 850 0 1 {name=l79 sig_type=std_logic lab=K3}
C {lab_pin.sym} 1180 880 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {BIAS_OK load, segment 4 of 8 (~84 kOhm each)} 1290 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1100 0 0 {name=RK5 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1130 0 1 {name=l81 sig_type=std_logic lab=K5}
C {lab_pin.sym} 1200 1070 0 1 {name=l82 sig_type=std_logic lab=K4}
C {lab_pin.sym} 1180 1100 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {BIAS_OK load, segment 5 of 8 (~84 kOhm each)} 1290 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1320 0 0 {name=RK6 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1350 0 1 {name=l84 sig_type=std_logic lab=K6}
C {lab_pin.sym} 1200 1290 0 1 {name=l85 sig_type=std_logic lab=K5}
C {lab_pin.sym} 1180 1320 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {BIAS_OK load, segment 6 of 8 (~84 kOhm each)} 1290 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1540 0 0 {name=RK7 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1570 0 1 {name=l87 sig_type=std_logic lab=K7}
C {lab_pin.sym} 1200 1510 0 1 {name=l88 sig_type=std_logic lab=K6}
C {lab_pin.sym} 1180 1540 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {BIAS_OK load, segment 7 of 8 (~84 kOhm each)} 1290 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=RK8 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 30 0 1 {name=l90 sig_type=std_logic lab=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l91 sig_type=std_logic lab=K7}
C {lab_pin.sym} 1780 0 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {BIAS_OK load, segment 8 of 8 (~84 kOhm each)} 1890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=MK1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 250 0 1 {name=l93 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1780 220 0 0 {name=l94 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 190 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 220 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {BIAS_OK first inverter, long L to limit crossbar current while X moves slowly} 1890 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MK2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l97 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1780 440 0 0 {name=l98 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 470 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 440 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {BIAS_OK first inverter} 1890 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=MK3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l101 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1780 660 0 0 {name=l102 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1820 630 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 660 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {BIAS_OK second inverter} 1890 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=MK4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l105 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1780 880 0 0 {name=l106 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1820 910 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 880 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {BIAS_OK second inverter} 1890 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 1100 0 0 {name=MK5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 1 {name=l109 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 1780 1100 0 0 {name=l110 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1820 1070 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1100 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {BIAS_OK driver; hvt: off in power-down, where a standard-Vt W=2 leaks 45 nA at ff 70 C} 1890 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=MK6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l113 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 1780 1320 0 0 {name=l114 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1820 1350 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1320 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {BIAS_OK driver} 1890 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1540 0 0 {name=PD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l117 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1780 1540 0 0 {name=l118 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1820 1570 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1540 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {power-down: VBN to VSS} 1890 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=PD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l121 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2380 0 0 0 {name=l122 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2420 30 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {power-down: VCN to VSS} 2490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 220 0 0 {name=PU1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 250 0 1 {name=l125 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2380 220 0 0 {name=l126 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2420 190 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 220 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {power-down: VBP to VDD} 2490 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 440 0 0 {name=PU2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l129 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2380 440 0 0 {name=l130 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2420 410 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 440 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {power-down: VCP to VDD} 2490 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 660 0 0 {name=MVT L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2420 690 0 1 {name=l133 sig_type=std_logic lab=RT}
C {lab_pin.sym} 2380 660 0 0 {name=l134 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2420 630 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 660 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {VCM divider top switch, ~0.7 kOhm on (both halves of the divider see the same switch drop to within 0.5 mV); hvt: off in power-down, where a standard-Vt W=8 leaks 168 nA at ff 70 C} 2490 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 880 0 0 {name=RT1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 910 0 1 {name=l137 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2400 850 0 1 {name=l138 sig_type=std_logic lab=RT}
C {lab_pin.sym} 2380 880 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {VCM divider upper half, segment 1 of 4 (~19 kOhm each, ~12 uA): 37 kOhm Thevenin, so the switched capacitors cannot pump VCM (at 150 kOhm it drifted 0.1 V, wake run)} 2490 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 1100 0 0 {name=RT2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1130 0 1 {name=l140 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2400 1070 0 1 {name=l141 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2380 1100 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {VCM divider upper half, segment 2 of 4 (~19 kOhm each, ~12 uA): 37 kOhm Thevenin, so the switched capacitors cannot pump VCM (at 150 kOhm it drifted 0.1 V, wake run)} 2490 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 1320 0 0 {name=RT3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1350 0 1 {name=l143 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2400 1290 0 1 {name=l144 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2380 1320 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {VCM divider upper half, segment 3 of 4 (~19 kOhm each, ~12 uA): 37 kOhm Thevenin, so the switched capacitors cannot pump VCM (at 150 kOhm it drifted 0.1 V, wake run)} 2490 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 1540 0 0 {name=RT4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1570 0 1 {name=l146 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2400 1510 0 1 {name=l147 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2380 1540 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {VCM divider upper half, segment 4 of 4 (~19 kOhm each, ~12 uA): 37 kOhm Thevenin, so the switched capacitors cannot pump VCM (at 150 kOhm it drifted 0.1 V, wake run)} 2490 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 0 0 0 {name=RB1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 30 0 1 {name=l149 sig_type=std_logic lab=B1}
C {lab_pin.sym} 3000 -30 0 1 {name=l150 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2980 0 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {VCM divider lower half, segment 1 of 4, matched to the upper} 3090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 220 0 0 {name=RB2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 250 0 1 {name=l152 sig_type=std_logic lab=B2}
C {lab_pin.sym} 3000 190 0 1 {name=l153 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2980 220 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {VCM divider lower half, segment 2 of 4, matched to the upper} 3090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 440 0 0 {name=RB3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 470 0 1 {name=l155 sig_type=std_logic lab=B3}
C {lab_pin.sym} 3000 410 0 1 {name=l156 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2980 440 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {VCM divider lower half, segment 3 of 4, matched to the upper} 3090 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 660 0 0 {name=RB4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 690 0 1 {name=l158 sig_type=std_logic lab=RB}
C {lab_pin.sym} 3000 630 0 1 {name=l159 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2980 660 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {VCM divider lower half, segment 4 of 4, matched to the upper} 3090 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 880 0 0 {name=MVB L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 850 0 1 {name=l161 sig_type=std_logic lab=RB}
C {lab_pin.sym} 2980 880 0 0 {name=l162 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3020 910 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 880 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {VCM divider bottom switch, ~0.4 kOhm on, matched to XMVT's on-resistance} 3090 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1100 0 0 {name=MVP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 1 {name=l165 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2980 1100 0 0 {name=l166 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3020 1130 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1100 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {power-down: VCM to VSS} 3090 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1320 0 0 {name=CD1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 1290 0 1 {name=l169 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3000 1350 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {VCM decoupling 1 of 8 (1.8 pF each, 14.4 pF: tau ~2.2 us with the 150 kOhm divider)} 3090 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1540 0 0 {name=CD2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 1510 0 1 {name=l171 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3000 1570 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {VCM decoupling 2 of 8 (1.8 pF each, 14.4 pF: tau ~2.2 us with the 150 kOhm divider)} 3090 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 0 0 0 {name=CD3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l173 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3600 30 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {VCM decoupling 3 of 8 (1.8 pF each, 14.4 pF: tau ~2.2 us with the 150 kOhm divider)} 3690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 220 0 0 {name=CD4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 190 0 1 {name=l175 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3600 250 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {VCM decoupling 4 of 8 (1.8 pF each, 14.4 pF: tau ~2.2 us with the 150 kOhm divider)} 3690 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 440 0 0 {name=CD5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 410 0 1 {name=l177 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3600 470 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {VCM decoupling 5 of 8 (1.8 pF each, 14.4 pF: tau ~2.2 us with the 150 kOhm divider)} 3690 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 660 0 0 {name=CD6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 630 0 1 {name=l179 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3600 690 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {VCM decoupling 6 of 8 (1.8 pF each, 14.4 pF: tau ~2.2 us with the 150 kOhm divider)} 3690 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 880 0 0 {name=CD7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 850 0 1 {name=l181 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3600 910 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {VCM decoupling 7 of 8 (1.8 pF each, 14.4 pF: tau ~2.2 us with the 150 kOhm divider)} 3690 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1100 0 0 {name=CD8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 1070 0 1 {name=l183 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3600 1130 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {VCM decoupling 8 of 8 (1.8 pF each, 14.4 pF: tau ~2.2 us with the 150 kOhm divider)} 3690 1090 0 0 0.2 0.2 {}
