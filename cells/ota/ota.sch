v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: each device's size and its reason stand beside it.} -400 -260 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=FN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input pair, 40 uA each: weak inversion gm/Id ~25; W*L 200 um2 for 0.34 mV pair sigma (3.36 mV*um per device); standard Vt keeps tail Vds ~0.2 V at ss 0 C} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M2 L=1 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=FP}
C {lab_pin.sym} -20 220 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 250 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 220 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input pair, matched to XM1 (its own instance)} 90 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M0 L=3 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 440 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 470 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail 80 uA = 8 bias units (2 um W per uA at L=3, Vov ~0.1 V: saturated with the ~0.2 V left under the pair at ss 0 C)} 90 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M3 L=3 W=360 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l13 sig_type=std_logic lab=FP}
C {lab_pin.sym} -20 660 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 660 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {top source 90 uA (4 um W per uA at L=3, Vov ~0.135 V): Vsd ~0.26 V is twice Vov for ro; W*L 1080 um2 for its offset share} 90 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M4 L=3 W=360 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l17 sig_type=std_logic lab=FN}
C {lab_pin.sym} -20 880 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 850 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 880 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {top source, matched to XM3} 90 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=M5 L=1.5 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1100 0 0 {name=l22 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 1070 0 1 {name=l23 sig_type=std_logic lab=FP}
C {lab_pin.sym} 20 1100 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {PMOS cascode 50 uA, lvt (low Vgs), Vdsat ~0.17 V; L=1.5 for gm*ro ~100} 90 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1320 0 0 {name=M6 L=1.5 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 1320 0 0 {name=l26 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 1290 0 1 {name=l27 sig_type=std_logic lab=FN}
C {lab_pin.sym} 20 1320 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {PMOS cascode, matched to XM5} 90 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M7 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1540 0 0 {name=l30 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 1570 0 1 {name=l31 sig_type=std_logic lab=NP}
C {lab_pin.sym} 20 1540 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {NMOS cascode 50 uA, Vdsat ~0.11 V} 90 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M8 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 580 0 0 0 {name=l34 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 620 30 0 1 {name=l35 sig_type=std_logic lab=NN}
C {lab_pin.sym} 620 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {NMOS cascode, matched to XM7} 690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M9 L=3 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l37 sig_type=std_logic lab=NP}
C {lab_pin.sym} 580 220 0 0 {name=l38 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 620 250 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 220 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {controlled sink 10 uA (20% of the branch): CMFB control node drives only this, so CMC carries ~0.35 pF of gate, not 2 pF} 690 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=M11 L=3 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l41 sig_type=std_logic lab=NP}
C {lab_pin.sym} 580 440 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 470 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 440 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {fixed sink 40 uA = 4 bias units (2 um W per uA at L=3, Vov ~0.1 V); W*L 240 um2 for offset} 690 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=M10 L=3 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l45 sig_type=std_logic lab=NN}
C {lab_pin.sym} 580 660 0 0 {name=l46 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 620 690 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 660 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {controlled sink, matched to XM9} 690 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 880 0 0 {name=M12 L=3 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l49 sig_type=std_logic lab=NN}
C {lab_pin.sym} 580 880 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 910 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 880 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {fixed sink, matched to XM11} 690 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1100 0 0 {name=CCP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 1 {name=l53 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 600 1130 0 1 {name=l54 sig_type=std_logic lab=CMC}
T {CMFB sense Cc (OUTP side), unit 1 of 4: 0.44 pF in all against ~0.4 pF of sink gate keeps the CM loop gain} 690 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1320 0 0 {name=CCP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1290 0 1 {name=l55 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 600 1350 0 1 {name=l56 sig_type=std_logic lab=CMC}
T {CMFB sense Cc (OUTP side), unit 2 of 4: 0.44 pF in all against ~0.4 pF of sink gate keeps the CM loop gain} 690 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1540 0 0 {name=CCP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1510 0 1 {name=l57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 600 1570 0 1 {name=l58 sig_type=std_logic lab=CMC}
T {CMFB sense Cc (OUTP side), unit 3 of 4: 0.44 pF in all against ~0.4 pF of sink gate keeps the CM loop gain} 690 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CCP4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l59 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1200 30 0 1 {name=l60 sig_type=std_logic lab=CMC}
T {CMFB sense Cc (OUTP side), unit 4 of 4: 0.44 pF in all against ~0.4 pF of sink gate keeps the CM loop gain} 1290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 220 0 0 {name=CCN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 190 0 1 {name=l61 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1200 250 0 1 {name=l62 sig_type=std_logic lab=CMC}
T {CMFB sense Cc (OUTN side), unit 1 of 4: 0.44 pF in all against ~0.4 pF of sink gate keeps the CM loop gain} 1290 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 440 0 0 {name=CCN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 410 0 1 {name=l63 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1200 470 0 1 {name=l64 sig_type=std_logic lab=CMC}
T {CMFB sense Cc (OUTN side), unit 2 of 4: 0.44 pF in all against ~0.4 pF of sink gate keeps the CM loop gain} 1290 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 660 0 0 {name=CCN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 630 0 1 {name=l65 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1200 690 0 1 {name=l66 sig_type=std_logic lab=CMC}
T {CMFB sense Cc (OUTN side), unit 3 of 4: 0.44 pF in all against ~0.4 pF of sink gate keeps the CM loop gain} 1290 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 880 0 0 {name=CCN4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 850 0 1 {name=l67 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1200 910 0 1 {name=l68 sig_type=std_logic lab=CMC}
T {CMFB sense Cc (OUTN side), unit 4 of 4: 0.44 pF in all against ~0.4 pF of sink gate keeps the CM loop gain} 1290 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=CSP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 1 {name=l69 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1200 1130 0 1 {name=l70 sig_type=std_logic lab=SCP}
T {CMFB refresh Cs (OUTP side), unit 1 of 4: Cs = Cc moves the CM error ~30% a clock} 1290 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1320 0 0 {name=CSP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1290 0 1 {name=l71 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1200 1350 0 1 {name=l72 sig_type=std_logic lab=SCP}
T {CMFB refresh Cs (OUTP side), unit 2 of 4: Cs = Cc moves the CM error ~30% a clock} 1290 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1540 0 0 {name=CSP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1510 0 1 {name=l73 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1200 1570 0 1 {name=l74 sig_type=std_logic lab=SCP}
T {CMFB refresh Cs (OUTP side), unit 3 of 4: Cs = Cc moves the CM error ~30% a clock} 1290 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CSP4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l75 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1800 30 0 1 {name=l76 sig_type=std_logic lab=SCP}
T {CMFB refresh Cs (OUTP side), unit 4 of 4: Cs = Cc moves the CM error ~30% a clock} 1890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 220 0 0 {name=CSN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 190 0 1 {name=l77 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1800 250 0 1 {name=l78 sig_type=std_logic lab=SCN}
T {CMFB refresh Cs (OUTN side), unit 1 of 4: Cs = Cc moves the CM error ~30% a clock} 1890 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 440 0 0 {name=CSN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 410 0 1 {name=l79 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1800 470 0 1 {name=l80 sig_type=std_logic lab=SCN}
T {CMFB refresh Cs (OUTN side), unit 2 of 4: Cs = Cc moves the CM error ~30% a clock} 1890 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 660 0 0 {name=CSN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 630 0 1 {name=l81 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1800 690 0 1 {name=l82 sig_type=std_logic lab=SCN}
T {CMFB refresh Cs (OUTN side), unit 3 of 4: Cs = Cc moves the CM error ~30% a clock} 1890 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 880 0 0 {name=CSN4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 850 0 1 {name=l83 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1800 910 0 1 {name=l84 sig_type=std_logic lab=SCN}
T {CMFB refresh Cs (OUTN side), unit 4 of 4: Cs = Cc moves the CM error ~30% a clock} 1890 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1100 0 0 {name=S1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l85 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1780 1100 0 0 {name=l86 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1820 1130 0 1 {name=l87 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1820 1100 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {phase 2: Cs top to VCM; lvt TG, ~10 kOhm worst, tau 0.6 ns with Cs} 1890 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1320 0 0 {name=S1P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1350 0 1 {name=l89 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1780 1320 0 0 {name=l90 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1820 1290 0 1 {name=l91 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1820 1320 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {phase 2 TG, PMOS half} 1890 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1540 0 0 {name=S2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l93 sig_type=std_logic lab=SCP}
C {lab_pin.sym} 1780 1540 0 0 {name=l94 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1820 1570 0 1 {name=l95 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 1540 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {phase 2: Cs bottom to VBN (refresh level)} 1890 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=S2P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l97 sig_type=std_logic lab=SCP}
C {lab_pin.sym} 2380 0 0 0 {name=l98 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 2420 -30 0 1 {name=l99 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 0 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {phase 2 TG, PMOS half} 2490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 220 0 0 {name=S3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l101 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2380 220 0 0 {name=l102 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2420 250 0 1 {name=l103 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2420 220 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {phase 1: Cs across Cc (top to OUTP), while the output holds} 2490 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 440 0 0 {name=S3P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l105 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2380 440 0 0 {name=l106 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2420 410 0 1 {name=l107 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2420 440 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {phase 1 TG, PMOS half} 2490 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 660 0 0 {name=S4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l109 sig_type=std_logic lab=SCP}
C {lab_pin.sym} 2380 660 0 0 {name=l110 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2420 690 0 1 {name=l111 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2420 660 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {phase 1: Cs bottom to CMC} 2490 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 880 0 0 {name=S4P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 910 0 1 {name=l113 sig_type=std_logic lab=SCP}
C {lab_pin.sym} 2380 880 0 0 {name=l114 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2420 850 0 1 {name=l115 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2420 880 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {phase 1 TG, PMOS half} 2490 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1100 0 0 {name=S5N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l117 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2380 1100 0 0 {name=l118 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2420 1130 0 1 {name=l119 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2420 1100 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {as XS1N, OUTN side} 2490 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1320 0 0 {name=S5P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1350 0 1 {name=l121 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2380 1320 0 0 {name=l122 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 2420 1290 0 1 {name=l123 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2420 1320 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {as XS1P, OUTN side} 2490 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1540 0 0 {name=S6N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1510 0 1 {name=l125 sig_type=std_logic lab=SCN}
C {lab_pin.sym} 2380 1540 0 0 {name=l126 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2420 1570 0 1 {name=l127 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 1540 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {as XS2N, OUTN side} 2490 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=S6P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l129 sig_type=std_logic lab=SCN}
C {lab_pin.sym} 2980 0 0 0 {name=l130 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 3020 -30 0 1 {name=l131 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020 0 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {as XS2P, OUTN side} 3090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 220 0 0 {name=S7N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l133 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2980 220 0 0 {name=l134 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3020 250 0 1 {name=l135 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3020 220 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {as XS3N, OUTN side} 3090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 440 0 0 {name=S7P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l137 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2980 440 0 0 {name=l138 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 3020 410 0 1 {name=l139 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3020 440 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {as XS3P, OUTN side} 3090 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 660 0 0 {name=S8N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=l141 sig_type=std_logic lab=SCN}
C {lab_pin.sym} 2980 660 0 0 {name=l142 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3020 690 0 1 {name=l143 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 3020 660 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {as XS4N, OUTN side} 3090 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 880 0 0 {name=S8P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 910 0 1 {name=l145 sig_type=std_logic lab=SCN}
C {lab_pin.sym} 2980 880 0 0 {name=l146 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 3020 850 0 1 {name=l147 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 3020 880 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {as XS4P, OUTN side} 3090 870 0 0 0.2 0.2 {}
