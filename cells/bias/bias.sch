v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: each device's size and its reason stand beside it.} -400 -560 0 0 0.4 0.4 {}
T {Bias generator: from the 10 uA IBIAS, the bias rails VBN, VCN, VCP, VBP of the OTAs; VREF, the VCM divider that the VCM buffer (cells/vcmbuf) follows; BIAS_OK.
IBIAS enters through MSW into the wide-swing cascode mirror MC0 / M0 (M0's gate is VBN, taken above the cascode). The VBP leg (M1, MC1,
MPC1, MP1) mirrors it into the PMOS unit MP1, whose gate VBP is taken above its cascode MPC1. The VCN leg (MP2 into MN2A over MN2B) sets
the NMOS cascode gate VCN, the VCP leg (MN3 under MP3A over MP3B) the PMOS cascode gate VCP. SU trickles current into VCN for start-up.
BIAS_OK: M4 sinks IBIAS/4 against the resistor RK; three inverters square the trip. Power-down (PD high): MSW opens, PD1, PD2 pull
VBN, VCN to VSS, PU1, PU2 pull VBP, VCP to VDD, the divider's switches MVT, MVB open and MVP pulls VREF to VSS.} -400 -500 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=PD}
C {opin.sym} -400 -120 0 0 {name=p5 lab=VBN}
C {opin.sym} -400 -100 0 0 {name=p6 lab=VCN}
C {opin.sym} -400 -80 0 0 {name=p7 lab=VCP}
C {opin.sym} -400 -60 0 0 {name=p8 lab=VBP}
C {opin.sym} -400 -40 0 0 {name=p9 lab=VREF}
C {opin.sym} -400 -20 0 0 {name=p10 lab=BIAS_OK}

T {PD inverter} -180 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} -80 250 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -80 350 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 220 3 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 380 1 1 {name=l2 sig_type=std_logic lab=VSS}
N -60 280 -60 300 {lab=PDB}
N -60 300 -60 320 {lab=PDB}
N -60 300 20 300 {lab=PDB}
C {lab_pin.sym} 20 300 0 1 {name=l3 sig_type=std_logic lab=PDB}
N -100 250 -100 300 {lab=PD}
N -100 300 -100 350 {lab=PD}
N -160 300 -100 300 {lab=PD}
C {lab_pin.sym} -160 300 0 0 {name=l4 sig_type=std_logic lab=PD}
T {MI1, MI2: PD inverter; MI1 hvt: it holds VDD off
in power-down (a standard-Vt W=1 leaks 27 nA at ff 70 C)} -260 440 0 0 0.15 0.15 {}

T {Input mirror} 140 -60 0 0 0.3 0.3 {}
T {VBP leg} 460 -60 0 0 0.3 0.3 {}
T {VCN leg and start-up} 760 -60 0 0 0.3 0.3 {}
T {VCP leg} 1120 -60 0 0 0.3 0.3 {}
T {Power-down switches} 1360 -60 0 0 0.3 0.3 {}
N 380 40 520 40 {lab=VDD}
N 520 40 820 40 {lab=VDD}
N 820 40 1000 40 {lab=VDD}
N 1000 40 1180 40 {lab=VDD}
N 1180 40 1420 40 {lab=VDD}
N 1420 40 1620 40 {lab=VDD}
C {lab_pin.sym} 380 40 0 0 {name=l5 sig_type=std_logic lab=VDD}
N 140 560 220 560 {lab=VSS}
N 220 560 520 560 {lab=VSS}
N 520 560 820 560 {lab=VSS}
N 820 560 1180 560 {lab=VSS}
N 1180 560 1420 560 {lab=VSS}
N 1420 560 1620 560 {lab=VSS}
C {lab_pin.sym} 140 560 0 0 {name=l6 sig_type=std_logic lab=VSS}

C {lab_pin.sym} 220 100 3 1 {name=l7 sig_type=std_logic lab=IBIAS}
N 220 100 220 170 {lab=IBIAS}
C {sky130_fd_pr/nfet3_01v8.sym} 200 200 0 0 {name=MSW L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l8 sig_type=std_logic lab=PDB}
N 220 230 220 300 {lab=VBN}
N 220 300 220 370 {lab=VBN}
N 220 300 320 300 {lab=VBN}
C {lab_pin.sym} 320 300 0 1 {name=l9 sig_type=std_logic lab=VBN}
N 320 300 320 500 {lab=VBN}
C {sky130_fd_pr/nfet3_01v8.sym} 200 400 0 0 {name=MC0 L=1 W=8 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l10 sig_type=std_logic lab=VCN}
N 220 430 220 450 {lab=XIN}
C {lab_wire.sym} 220 450 0 0 {name=l11 sig_type=std_logic lab=XIN}
N 220 450 220 470 {lab=XIN}
C {sky130_fd_pr/nfet3_01v8.sym} 240 500 0 1 {name=M0 L=3 W=20 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 530 220 560 {lab=VSS}
N 260 500 320 500 {lab=VBN}
N 320 500 480 500 {lab=VBN}

C {sky130_fd_pr/pfet3_01v8.sym} 540 100 0 1 {name=MP1 L=3 W=40 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 520 40 520 70 {lab=VDD}
N 520 130 520 150 {lab=PB}
C {lab_wire.sym} 520 150 0 0 {name=l12 sig_type=std_logic lab=PB}
N 520 150 520 170 {lab=PB}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 200 0 0 {name=MPC1 L=1.5 W=24 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l13 sig_type=std_logic lab=VCP}
N 520 230 520 260 {lab=VBP}
N 520 260 520 310 {lab=VBP}
N 520 260 620 260 {lab=VBP}
C {lab_pin.sym} 620 260 0 1 {name=l14 sig_type=std_logic lab=VBP}
N 620 100 620 260 {lab=VBP}
N 560 100 620 100 {lab=VBP}
N 620 100 780 100 {lab=VBP}
C {sky130_fd_pr/nfet3_01v8.sym} 500 340 0 0 {name=MC1 L=1 W=8 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 340 0 0 {name=l15 sig_type=std_logic lab=VCN}
N 520 370 520 420 {lab=XB}
C {lab_wire.sym} 520 420 0 0 {name=l16 sig_type=std_logic lab=XB}
N 520 420 520 470 {lab=XB}
C {sky130_fd_pr/nfet3_01v8.sym} 500 500 0 0 {name=M1 L=3 W=20 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 530 520 560 {lab=VSS}

C {sky130_fd_pr/pfet3_01v8.sym} 800 100 0 0 {name=MP2 L=3 W=20 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 40 820 70 {lab=VDD}
N 820 130 820 240 {lab=VCN}
N 820 240 820 310 {lab=VCN}
N 820 240 900 240 {lab=VCN}
N 900 240 900 340 {lab=VCN}
N 900 340 900 500 {lab=VCN}
N 900 240 1000 240 {lab=VCN}
C {lab_pin.sym} 1000 240 0 1 {name=l17 sig_type=std_logic lab=VCN}
C {sky130_fd_pr/nfet3_01v8.sym} 840 340 0 1 {name=MN2A L=1 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 860 340 900 340 {lab=VCN}
N 820 370 820 420 {lab=M2}
C {lab_wire.sym} 820 420 0 0 {name=l18 sig_type=std_logic lab=M2}
N 820 420 820 470 {lab=M2}
C {sky130_fd_pr/nfet3_01v8.sym} 840 500 0 1 {name=MN2B L=2 W=0.8 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 860 500 900 500 {lab=VCN}
N 820 530 820 560 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 100 0 1 {name=SU L=8 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1000 40 1000 70 {lab=VDD}
N 1000 130 1000 240 {lab=VCN}
C {lab_pin.sym} 1040 100 0 1 {name=l19 sig_type=std_logic lab=PD}

C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 100 0 1 {name=MP3B L=1 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1180 40 1180 70 {lab=VDD}
N 1180 130 1180 150 {lab=M3}
C {lab_wire.sym} 1180 150 0 0 {name=l20 sig_type=std_logic lab=M3}
N 1180 150 1180 170 {lab=M3}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 200 0 1 {name=MP3A L=1.5 W=12 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1180 230 1180 260 {lab=VCP}
N 1180 260 1180 470 {lab=VCP}
N 1180 260 1260 260 {lab=VCP}
C {lab_pin.sym} 1260 260 0 1 {name=l21 sig_type=std_logic lab=VCP}
N 1260 200 1260 260 {lab=VCP}
N 1260 100 1260 200 {lab=VCP}
N 1220 200 1260 200 {lab=VCP}
N 1220 100 1260 100 {lab=VCP}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 500 0 0 {name=MN3 L=3 W=10 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 500 0 0 {name=l22 sig_type=std_logic lab=VBN}
N 1180 530 1180 560 {lab=VSS}

C {sky130_fd_pr/pfet3_01v8.sym} 1400 100 0 0 {name=PU1 L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1420 40 1420 70 {lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l23 sig_type=std_logic lab=PDB}
N 1420 130 1420 170 {lab=VBP}
C {lab_pin.sym} 1420 170 0 1 {name=l24 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 100 0 0 {name=PU2 L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 40 1620 70 {lab=VDD}
C {lab_pin.sym} 1580 100 0 0 {name=l25 sig_type=std_logic lab=PDB}
N 1620 130 1620 170 {lab=VCP}
C {lab_pin.sym} 1620 170 0 1 {name=l26 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 500 0 0 {name=PD1 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 430 3 1 {name=l27 sig_type=std_logic lab=VBN}
N 1420 430 1420 470 {lab=VBN}
C {lab_pin.sym} 1380 500 0 0 {name=l28 sig_type=std_logic lab=PD}
N 1420 530 1420 560 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 500 0 0 {name=PD2 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 3 1 {name=l29 sig_type=std_logic lab=VCN}
N 1620 430 1620 470 {lab=VCN}
C {lab_pin.sym} 1580 500 0 0 {name=l30 sig_type=std_logic lab=PD}
N 1620 530 1620 560 {lab=VSS}

T {MSW: IBIAS input switch: opens in power-down so the pin
draws nothing and floats up; ~1 kOhm on
MC0: input cascode, 10 uA at the OTA NMOS cascodes'
density (W=40 for 50 uA)
M0: bias unit: 10 uA, 2 um W per uA at L=3 (the OTA tail
and sinks' density); its gate is VBN, taken above the
cascode (wide swing)} 100 600 0 0 0.15 0.15 {}
T {MP1: PMOS bias unit: 10 uA, 4 um W per uA at L=3
(the OTA top sources' density); gate VBP taken above
its cascode
MPC1: PMOS cascode replica, 10 uA at the OTA PMOS
cascodes' density (W=120 for 50 uA)
MC1: VBP leg cascode, as XMC0
M1: VBP leg sink, one unit, 10 uA} 420 600 0 0 0.15 0.15 {}
T {MP2: VCN leg source, 5 uA
MN2A: VCN: cascode replica at 5 uA (same density as
the OTA cascodes)
MN2B: VCN: narrow long device under the replica sets
the OTA sinks' Vds to ~0.22 V (twice their Vov, for ro)
SU: start-up trickle (~0.3 uA) into VCN: without it
VCN=0 / VBP=VDD is a second stable state (cascodes off,
no leg current), e.g. after power-down; off in power-down} 740 600 0 0 0.15 0.15 {}
T {MP3B: VCP: lvt device above the replica sets
the top sources' Vsd to ~0.26 V (twice their Vov)
MP3A: VCP: PMOS cascode replica at 5 uA
MN3: VCP leg sink, 5 uA} 1100 600 0 0 0.15 0.15 {}
T {PU1: power-down: VBP to VDD
PU2: power-down: VCP to VDD
PD1: power-down: VBN to VSS
PD2: power-down: VCN to VSS} 1380 600 0 0 0.15 0.15 {}

T {BIAS_OK sense} 1760 -60 0 0 0.3 0.3 {}
C {lab_pin.sym} 1820 40 3 1 {name=l31 sig_type=std_logic lab=VDD}
N 1820 40 1820 70 {lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 100 0 0 {name=RK1 L=90 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RK1 0.35/90} 1835 85 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 1820 130 1820 140 {lab=K1}
C {lab_wire.sym} 1820 140 0 1 {name=l33 sig_type=std_logic lab=K1}
N 1820 140 1820 150 {lab=K1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 180 0 0 {name=RK2 L=90 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RK2 0.35/90} 1835 165 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 180 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 1820 210 1820 220 {lab=K2}
C {lab_wire.sym} 1820 220 0 1 {name=l35 sig_type=std_logic lab=K2}
N 1820 220 1820 230 {lab=K2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 260 0 0 {name=RK3 L=90 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RK3 0.35/90} 1835 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 1820 290 1820 300 {lab=K3}
C {lab_wire.sym} 1820 300 0 1 {name=l37 sig_type=std_logic lab=K3}
N 1820 300 1820 310 {lab=K3}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 340 0 0 {name=RK4 L=90 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RK4 0.35/90} 1835 325 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 340 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 1820 370 1820 380 {lab=K4}
C {lab_wire.sym} 1820 380 0 1 {name=l39 sig_type=std_logic lab=K4}
N 1820 380 1820 390 {lab=K4}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 420 0 0 {name=RK5 L=90 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RK5 0.35/90} 1835 405 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 420 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 1820 450 1820 460 {lab=K5}
C {lab_wire.sym} 1820 460 0 1 {name=l41 sig_type=std_logic lab=K5}
N 1820 460 1820 470 {lab=K5}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 500 0 0 {name=RK6 L=90 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RK6 0.35/90} 1835 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 500 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 1820 530 1820 540 {lab=K6}
C {lab_wire.sym} 1820 540 0 1 {name=l43 sig_type=std_logic lab=K6}
N 1820 540 1820 550 {lab=K6}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 580 0 0 {name=RK7 L=90 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RK7 0.35/90} 1835 565 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 580 0 0 {name=l44 sig_type=std_logic lab=VSS}
N 1820 610 1820 620 {lab=K7}
C {lab_wire.sym} 1820 620 0 1 {name=l45 sig_type=std_logic lab=K7}
N 1820 620 1820 630 {lab=K7}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 660 0 0 {name=RK8 L=90 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RK8 0.35/90} 1835 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 660 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {RK1..RK8: BIAS_OK load, segment n of 8
(~84 kOhm each), body to VSS} 1940 300 0 0 0.2 0.2 {}
N 1820 690 1820 715 {lab=X}
N 1820 715 1820 740 {lab=X}
N 1820 715 1870 715 {lab=X}
C {lab_wire.sym} 1870 715 0 1 {name=l47 sig_type=std_logic lab=X}
N 1870 715 1920 715 {lab=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 770 0 0 {name=M4 L=3 W=5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 770 0 0 {name=l48 sig_type=std_logic lab=VBN}
N 1820 800 1820 830 {lab=VSS}
N 1820 830 1960 830 {lab=VSS}
N 1960 830 2140 830 {lab=VSS}
N 2140 830 2320 830 {lab=VSS}
C {lab_pin.sym} 1820 830 0 0 {name=l49 sig_type=std_logic lab=VSS}
N 1920 610 1960 610 {lab=VDD}
N 1960 610 2140 610 {lab=VDD}
N 2140 610 2320 610 {lab=VDD}
C {lab_pin.sym} 1920 610 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1940 665 0 0 {name=MK1 L=1 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1940 765 0 0 {name=MK2 L=1 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1960 610 1960 635 {lab=VDD}
N 1960 795 1960 830 {lab=VSS}
N 1920 665 1920 715 {lab=X}
N 1920 715 1920 765 {lab=X}
N 1960 695 1960 715 {lab=Y}
N 1960 715 1960 735 {lab=Y}
N 1960 715 2030 715 {lab=Y}
C {lab_wire.sym} 2030 715 0 1 {name=l51 sig_type=std_logic lab=Y}
N 2030 715 2100 715 {lab=Y}
C {sky130_fd_pr/pfet3_01v8.sym} 2120 665 0 0 {name=MK3 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2120 765 0 0 {name=MK4 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2140 610 2140 635 {lab=VDD}
N 2140 795 2140 830 {lab=VSS}
N 2100 665 2100 715 {lab=Y}
N 2100 715 2100 765 {lab=Y}
N 2140 695 2140 715 {lab=Z}
N 2140 715 2140 735 {lab=Z}
N 2140 715 2210 715 {lab=Z}
C {lab_wire.sym} 2210 715 0 1 {name=l52 sig_type=std_logic lab=Z}
N 2210 715 2280 715 {lab=Z}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2300 665 0 0 {name=MK5 L=0.15 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 765 0 0 {name=MK6 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2320 610 2320 635 {lab=VDD}
N 2320 795 2320 830 {lab=VSS}
N 2280 665 2280 715 {lab=Z}
N 2280 715 2280 765 {lab=Z}
N 2320 695 2320 715 {lab=BIAS_OK}
N 2320 715 2320 735 {lab=BIAS_OK}
N 2320 715 2400 715 {lab=BIAS_OK}
C {lab_pin.sym} 2400 715 0 1 {name=l53 sig_type=std_logic lab=BIAS_OK}
T {M4: BIAS_OK sense: mirrored IBIAS/4 = 2.5 uA against RK (trips near 1.25 uA, half nominal)
MK1, MK2: BIAS_OK first inverter, MK1 long L to limit crossbar current while X moves slowly
MK3, MK4: BIAS_OK second inverter
MK5, MK6: BIAS_OK driver; MK5 hvt: off in power-down, where a standard-Vt W=2 leaks 45 nA at ff 70 C} 1700 880 0 0 0.2 0.2 {}

T {VCM reference: divider and filter} 2560 -60 0 0 0.3 0.3 {}
C {lab_pin.sym} 2620 40 3 1 {name=l54 sig_type=std_logic lab=VDD}
N 2620 40 2620 70 {lab=VDD}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2600 100 0 0 {name=MVT L=0.15 W=8 nf=2 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2580 100 0 0 {name=l55 sig_type=std_logic lab=PD}
N 2620 130 2620 140 {lab=RT}
C {lab_wire.sym} 2620 140 0 1 {name=l56 sig_type=std_logic lab=RT}
N 2620 140 2620 150 {lab=RT}
T {MVT: VCM divider top switch, ~0.7 kOhm on (both halves of the divider see the same switch
drop to within 0.5 mV); hvt: off in power-down, where a standard-Vt W=8 leaks 168 nA at ff 70 C} 2740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2620 180 0 0 {name=RT1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RT1 0.35/20} 2635 165 0 0 0.15 0.15 {}
C {lab_pin.sym} 2600 180 0 0 {name=l57 sig_type=std_logic lab=VSS}
N 2620 210 2620 220 {lab=T1}
C {lab_wire.sym} 2620 220 0 1 {name=l58 sig_type=std_logic lab=T1}
N 2620 220 2620 230 {lab=T1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2620 260 0 0 {name=RT2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RT2 0.35/20} 2635 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 2600 260 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 2620 290 2620 300 {lab=T2}
C {lab_wire.sym} 2620 300 0 1 {name=l60 sig_type=std_logic lab=T2}
N 2620 300 2620 310 {lab=T2}
C {sky130_fd_pr/res_high_po_0p35.sym} 2620 340 0 0 {name=RT3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RT3 0.35/20} 2635 325 0 0 0.15 0.15 {}
C {lab_pin.sym} 2600 340 0 0 {name=l61 sig_type=std_logic lab=VSS}
N 2620 370 2620 380 {lab=T3}
C {lab_wire.sym} 2620 380 0 1 {name=l62 sig_type=std_logic lab=T3}
N 2620 380 2620 390 {lab=T3}
C {sky130_fd_pr/res_high_po_0p35.sym} 2620 420 0 0 {name=RT4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RT4 0.35/20} 2635 405 0 0 0.15 0.15 {}
C {lab_pin.sym} 2600 420 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {RT1..RT4: VCM divider upper half, segment n of 4 (~19 kOhm each, ~12 uA): 37 kOhm Thevenin, from when it drove
the plates itself; now unloaded (the buffer's gate), it could be four times longer for 3 uA; body to VSS} 2720 240 0 0 0.2 0.2 {}
N 2620 450 2620 470 {lab=VREF}
N 2620 470 2620 490 {lab=VREF}
C {sky130_fd_pr/res_high_po_0p35.sym} 2620 520 0 0 {name=RB1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RB1 0.35/20} 2635 505 0 0 0.15 0.15 {}
C {lab_pin.sym} 2600 520 0 0 {name=l64 sig_type=std_logic lab=VSS}
N 2620 550 2620 560 {lab=B1}
C {lab_wire.sym} 2620 560 0 1 {name=l65 sig_type=std_logic lab=B1}
N 2620 560 2620 570 {lab=B1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2620 600 0 0 {name=RB2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RB2 0.35/20} 2635 585 0 0 0.15 0.15 {}
C {lab_pin.sym} 2600 600 0 0 {name=l66 sig_type=std_logic lab=VSS}
N 2620 630 2620 640 {lab=B2}
C {lab_wire.sym} 2620 640 0 1 {name=l67 sig_type=std_logic lab=B2}
N 2620 640 2620 650 {lab=B2}
C {sky130_fd_pr/res_high_po_0p35.sym} 2620 680 0 0 {name=RB3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RB3 0.35/20} 2635 665 0 0 0.15 0.15 {}
C {lab_pin.sym} 2600 680 0 0 {name=l68 sig_type=std_logic lab=VSS}
N 2620 710 2620 720 {lab=B3}
C {lab_wire.sym} 2620 720 0 1 {name=l69 sig_type=std_logic lab=B3}
N 2620 720 2620 730 {lab=B3}
C {sky130_fd_pr/res_high_po_0p35.sym} 2620 760 0 0 {name=RB4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1 hide_texts=true}
T {RB4 0.35/20} 2635 745 0 0 0.15 0.15 {}
C {lab_pin.sym} 2600 760 0 0 {name=l70 sig_type=std_logic lab=VSS}
N 2620 790 2620 800 {lab=RB}
C {lab_wire.sym} 2620 800 0 1 {name=l71 sig_type=std_logic lab=RB}
N 2620 800 2620 810 {lab=RB}
T {RB1..RB4: VCM divider lower half, segment n of 4, matched to the upper; body to VSS} 2720 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 840 0 0 {name=MVB L=0.15 W=4 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 840 0 0 {name=l72 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2620 870 1 1 {name=l73 sig_type=std_logic lab=VSS}
T {MVB: VCM divider bottom switch, ~0.4 kOhm on, matched to XMVT's on-resistance} 2720 830 0 0 0.2 0.2 {}
N 2620 470 2760 470 {lab=VREF}
N 2760 470 2880 470 {lab=VREF}
N 2880 470 2980 470 {lab=VREF}
N 2980 470 3080 470 {lab=VREF}
C {lab_pin.sym} 3080 470 0 1 {name=l74 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet3_01v8.sym} 2740 530 0 0 {name=MVP L=0.15 W=0.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 530 0 0 {name=l75 sig_type=std_logic lab=PD}
N 2760 470 2760 500 {lab=VREF}
N 2760 560 2760 600 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 520 0 0 {name=CD1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2980 520 0 0 {name=CD2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X hide_texts=true}
T {CD1} 2890 505 0 0 0.15 0.15 {}
T {CD2} 2990 505 0 0 0.15 0.15 {}
N 2880 470 2880 490 {lab=VREF}
N 2980 470 2980 490 {lab=VREF}
N 2880 550 2880 600 {lab=VSS}
N 2980 550 2980 600 {lab=VSS}
N 2760 600 2880 600 {lab=VSS}
N 2880 600 2980 600 {lab=VSS}
N 2980 600 3080 600 {lab=VSS}
C {lab_pin.sym} 3080 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {MVP: power-down: VREF to VSS
CD1, CD2 (30 x 30 um each, 3.6 pF): the reference's filter, 0.13 us with the 37 kOhm divider, about 34 uV rms of its
noise; the plates' decoupling is at the buffer's output (cells/vcmbuf)} 2760 620 0 0 0.2 0.2 {}
T {Estimated wiring: each bias line runs about 400 um to both OTAs and the VCM buffer, at 0.1 fF/um: 40 fF each.} -400 1130 0 0 0.3 0.3 {}
C {capa.sym} -300 1270 0 0 {name=CWVBN m=1 value=40f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 1240 0 0 {name=lwVBN sig_type=std_logic lab=VBN}
C {lab_pin.sym} -300 1300 0 0 {name=lwvVBN sig_type=std_logic lab=VSS}
C {capa.sym} -100 1270 0 0 {name=CWVCN m=1 value=40f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -100 1240 0 0 {name=lwVCN sig_type=std_logic lab=VCN}
C {lab_pin.sym} -100 1300 0 0 {name=lwvVCN sig_type=std_logic lab=VSS}
C {capa.sym} 100 1270 0 0 {name=CWVCP m=1 value=40f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 100 1240 0 0 {name=lwVCP sig_type=std_logic lab=VCP}
C {lab_pin.sym} 100 1300 0 0 {name=lwvVCP sig_type=std_logic lab=VSS}
C {capa.sym} 300 1270 0 0 {name=CWVBP m=1 value=40f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 1240 0 0 {name=lwVBP sig_type=std_logic lab=VBP}
C {lab_pin.sym} 300 1300 0 0 {name=lwvVBP sig_type=std_logic lab=VSS}
