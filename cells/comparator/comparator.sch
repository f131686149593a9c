v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sharne comparator: StrongARM with a NAND SR latch. Decides in phase 2 once P2D has let the sum nodes settle;
held in precharge, tail off, latch at d = -1 (DOUT = 0, D = DB = 0) while HOLD or PD is high.
HOLD comes from the sequencer: RST one clock later, so the first phase 2 after reset takes no decision.} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -360 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=P2D}
C {ipin.sym} -400 -320 0 0 {name=p6 lab=HOLD}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=PD}
C {opin.sym} -400 -280 0 0 {name=p8 lab=DOUT}
C {opin.sym} -400 -260 0 0 {name=p9 lab=D}
C {opin.sym} -400 -240 0 0 {name=p10 lab=DB}
T {INP = SUMP, INN = SUMN: INP above INN pulls outa low first, D rises, q = 1, DOUT = 1 (d = +1)} -400 -220 0 0 0.2 0.2 {}

T {StrongARM} 0 -420 0 0 0.3 0.3 {}
N 0 -350 100 -350 {lab=VDD}
N 100 -350 300 -350 {lab=VDD}
N 300 -350 400 -350 {lab=VDD}
N 0 -330 0 -350 {lab=VDD}
N 100 -330 100 -350 {lab=VDD}
N 300 -330 300 -350 {lab=VDD}
N 400 -330 400 -350 {lab=VDD}
C {lab_pin.sym} 0 -350 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} -20 -300 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {M8, M9: precharge outa, outb to VDD while the strobe is low; min L, hvt for power-down leakage} -340 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 120 -300 0 1 {name=M6 L=0.5 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -300 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M6, M7: latch p, L 0.5 for matching; they regenerate to the rail and then carry no current} 150 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 420 -300 0 1 {name=M9 L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -40 -300 0 0 {name=l2 sig_type=std_logic lab=stb}
C {lab_pin.sym} 440 -300 0 1 {name=l3 sig_type=std_logic lab=stb}
N 0 -270 0 -250 {lab=outa}
N 0 -250 100 -250 {lab=outa}
N 100 -270 100 -250 {lab=outa}
N 100 -250 100 -230 {lab=outa}
N 100 -250 260 -250 {lab=outa}
N 0 -250 -60 -250 {lab=outa}
C {lab_pin.sym} -60 -250 0 0 {name=l4 sig_type=std_logic lab=outa}
N 400 -270 400 -240 {lab=outb}
N 400 -240 300 -240 {lab=outb}
N 300 -270 300 -240 {lab=outb}
N 300 -240 300 -230 {lab=outb}
N 300 -240 140 -240 {lab=outb}
N 400 -240 460 -240 {lab=outb}
C {lab_pin.sym} 460 -240 0 1 {name=l5 sig_type=std_logic lab=outb}
N 140 -300 140 -240 {lab=outb}
N 140 -240 140 -200 {lab=outb}
N 260 -300 260 -250 {lab=outa}
N 260 -250 260 -200 {lab=outa}
C {sky130_fd_pr/nfet3_01v8.sym} 120 -200 0 1 {name=M4 L=0.5 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 280 -200 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M4, M5: latch n, L 0.5 for matching (its sigma is divided by the input pair's gain)} 150 -190 0 0 0.15 0.15 {}
N 100 -170 100 -150 {lab=xa}
N 100 -150 100 -130 {lab=xa}
N 0 -150 100 -150 {lab=xa}
N 300 -170 300 -150 {lab=xb}
N 300 -150 300 -130 {lab=xb}
N 400 -150 300 -150 {lab=xb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} -20 -180 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 420 -180 0 1 {name=M11 L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {M10, M11: precharge xa, xb: clear the last decision's memory, equal kickback on both sides} -340 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -210 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -210 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -180 0 0 {name=l8 sig_type=std_logic lab=stb}
C {lab_pin.sym} 440 -180 0 1 {name=l9 sig_type=std_logic lab=stb}
C {sky130_fd_pr/nfet3_01v8.sym} 80 -100 0 0 {name=M1 L=1 W=24 nf=6 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -100 0 1 {name=M2 L=1 W=24 nf=6 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M1, M2: input pair, W*L = 24 um2 each for an offset sigma near 1 mV (Avt about 3.4 mV um);
standard Vt keeps about 0.3 V of overdrive at VCM = 0.855 V, ss 0 C} -340 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 60 -100 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 -100 0 1 {name=l11 sig_type=std_logic lab=INN}
N 100 -70 100 -50 {lab=tail}
N 100 -50 200 -50 {lab=tail}
N 300 -70 300 -50 {lab=tail}
N 300 -50 200 -50 {lab=tail}
N 200 -50 200 -30 {lab=tail}
C {sky130_fd_pr/nfet3_01v8.sym} 180 0 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M3: clocked tail, off in precharge and hold; decision about 1.5 ns for 1 mV at ss 0 C} 230 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 0 0 0 {name=l12 sig_type=std_logic lab=stb}
C {lab_pin.sym} 200 30 0 1 {name=l13 sig_type=std_logic lab=VSS}

T {D and DB: the DAC's drive, straight from the StrongARM
(both low in precharge and hold)} 620 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 720 -300 0 0 {name=M13 L=0.15 W=2.5 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 720 -220 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M12, M13: D = not outa, 50 fF of DAC switch gates in under 1 ns} 790 -250 0 0 0.15 0.15 {}
N 740 -270 740 -260 {lab=D}
N 740 -260 740 -250 {lab=D}
N 740 -260 780 -260 {lab=D}
C {lab_pin.sym} 780 -260 0 1 {name=l14 sig_type=std_logic lab=D}
N 700 -300 700 -260 {lab=outa}
N 700 -260 700 -220 {lab=outa}
N 700 -260 660 -260 {lab=outa}
C {lab_pin.sym} 660 -260 0 0 {name=l15 sig_type=std_logic lab=outa}
C {lab_pin.sym} 740 -330 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -190 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 720 -100 0 0 {name=M15 L=0.15 W=2.5 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 720 -20 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M14, M15: DB = not outb, the same as D's so the latch's load is symmetric} 790 -50 0 0 0.15 0.15 {}
N 740 -70 740 -60 {lab=DB}
N 740 -60 740 -50 {lab=DB}
N 740 -60 780 -60 {lab=DB}
C {lab_pin.sym} 780 -60 0 1 {name=l18 sig_type=std_logic lab=DB}
N 700 -100 700 -60 {lab=outb}
N 700 -60 700 -20 {lab=outb}
N 700 -60 660 -60 {lab=outb}
C {lab_pin.sym} 660 -60 0 0 {name=l19 sig_type=std_logic lab=outb}
C {lab_pin.sym} 740 -130 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 10 0 1 {name=l21 sig_type=std_logic lab=VSS}

T {SR latch: q = NAND(outa, qb), qb = NAND(outb, q, holdb). Holds d from one decision to the next;
holdb low forces qb = 1, so q = 0 (d = -1) with outa precharged. All W 0.84 L 0.15, hvt p for leakage.} 960 -440 0 0 0.3 0.3 {}
N 1020 -350 1120 -350 {lab=VDD}
N 1020 -330 1020 -350 {lab=VDD}
N 1120 -330 1120 -350 {lab=VDD}
C {lab_pin.sym} 1020 -350 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1000 -300 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1100 -300 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l23 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1080 -300 0 0 {name=l24 sig_type=std_logic lab=qb}
N 1020 -270 1020 -250 {lab=q}
N 1120 -270 1120 -250 {lab=q}
N 1020 -250 1120 -250 {lab=q}
N 1120 -250 1160 -250 {lab=q}
C {lab_pin.sym} 1160 -250 0 1 {name=l25 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -220 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -220 0 0 {name=l26 sig_type=std_logic lab=qb}
N 1020 -190 1020 -170 {lab=q_s0}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -140 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -140 0 0 {name=l27 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1020 -110 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1320 -350 1420 -350 {lab=VDD}
N 1420 -350 1520 -350 {lab=VDD}
N 1320 -330 1320 -350 {lab=VDD}
N 1420 -330 1420 -350 {lab=VDD}
N 1520 -330 1520 -350 {lab=VDD}
C {lab_pin.sym} 1320 -350 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1300 -300 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1400 -300 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1500 -300 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l30 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1380 -300 0 0 {name=l31 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 -300 0 0 {name=l32 sig_type=std_logic lab=holdb}
N 1320 -270 1320 -250 {lab=qb}
N 1420 -270 1420 -250 {lab=qb}
N 1520 -270 1520 -250 {lab=qb}
N 1320 -250 1420 -250 {lab=qb}
N 1420 -250 1520 -250 {lab=qb}
N 1520 -250 1560 -250 {lab=qb}
C {lab_pin.sym} 1560 -250 0 1 {name=l33 sig_type=std_logic lab=qb}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -220 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -220 0 0 {name=l34 sig_type=std_logic lab=holdb}
N 1320 -190 1320 -170 {lab=qb_s1}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -140 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -140 0 0 {name=l35 sig_type=std_logic lab=q}
N 1320 -110 1320 -90 {lab=qb_s0}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -60 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -60 0 0 {name=l36 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1320 -30 0 1 {name=l37 sig_type=std_logic lab=VSS}

T {DOUT: two inverters from q (min size, then 50 fF in under 1 ns);
a dummy inverter on qb loads it as qbuf loads q} 1640 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1700 -300 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 -220 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1680 -300 1680 -260 {lab=q}
N 1680 -260 1680 -220 {lab=q}
N 1680 -260 1640 -260 {lab=q}
C {lab_pin.sym} 1640 -260 0 0 {name=l38 sig_type=std_logic lab=q}
N 1720 -270 1720 -260 {lab=qbuf}
N 1720 -260 1720 -250 {lab=qbuf}
N 1720 -260 1820 -260 {lab=qbuf}
C {lab_pin.sym} 1720 -330 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -190 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1840 -300 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1840 -220 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 -300 1820 -260 {lab=qbuf}
N 1820 -260 1820 -220 {lab=qbuf}
N 1860 -270 1860 -260 {lab=DOUT}
N 1860 -260 1860 -250 {lab=DOUT}
N 1860 -260 1900 -260 {lab=DOUT}
C {lab_pin.sym} 1900 -260 0 1 {name=l41 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 1860 -330 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 -190 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1700 -100 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 -20 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M28, M29: dummy load on qb, the same as M26, M27 on q} 1770 -50 0 0 0.15 0.15 {}
N 1680 -100 1680 -60 {lab=qb}
N 1680 -60 1680 -20 {lab=qb}
N 1680 -60 1640 -60 {lab=qb}
C {lab_pin.sym} 1640 -60 0 0 {name=l44 sig_type=std_logic lab=qb}
N 1720 -70 1720 -60 {lab=qbdum}
N 1720 -60 1720 -50 {lab=qbdum}
C {lab_pin.sym} 1720 -130 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 10 0 1 {name=l46 sig_type=std_logic lab=VSS}

T {Strobe: stb = P2D delayed by four L 2.5 inverters, AND P2D, AND not held. It rises once the sum nodes
have settled after 2d (about 9 ns at ff 70 C to 14 ns at ss 0 C) and ends as P2D falls, before 1d
meets the next states.} 620 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 720 200 0 0 {name=M33 L=2.5 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 720 280 0 0 {name=M32 L=2.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 200 700 240 {lab=P2D}
N 700 240 700 280 {lab=P2D}
N 700 240 660 240 {lab=P2D}
C {lab_pin.sym} 660 240 0 0 {name=l47 sig_type=std_logic lab=P2D}
N 740 230 740 240 {lab=dl0}
N 740 240 740 250 {lab=dl0}
N 740 240 840 240 {lab=dl0}
C {lab_pin.sym} 740 170 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 310 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 860 200 0 0 {name=M35 L=2.5 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 860 280 0 0 {name=M34 L=2.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 840 200 840 240 {lab=dl0}
N 840 240 840 280 {lab=dl0}
N 880 230 880 240 {lab=dl1}
N 880 240 880 250 {lab=dl1}
N 880 240 980 240 {lab=dl1}
C {lab_pin.sym} 880 170 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 310 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1000 200 0 0 {name=M37 L=2.5 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 280 0 0 {name=M36 L=2.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 200 980 240 {lab=dl1}
N 980 240 980 280 {lab=dl1}
N 1020 230 1020 240 {lab=dl2}
N 1020 240 1020 250 {lab=dl2}
N 1020 240 1120 240 {lab=dl2}
C {lab_pin.sym} 1020 170 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 310 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1140 200 0 0 {name=M39 L=2.5 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 280 0 0 {name=M38 L=2.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M32 to M39: L 2.5 and minimum W: a slow, small delay} 700 330 0 0 0.15 0.15 {}
N 1120 200 1120 240 {lab=dl2}
N 1120 240 1120 280 {lab=dl2}
N 1160 230 1160 240 {lab=p2dl}
N 1160 240 1160 250 {lab=p2dl}
N 1160 240 1200 240 {lab=p2dl}
C {lab_pin.sym} 1200 240 0 1 {name=l54 sig_type=std_logic lab=p2dl}
C {lab_pin.sym} 1160 170 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 310 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 1320 150 1420 150 {lab=VDD}
N 1420 150 1520 150 {lab=VDD}
N 1320 170 1320 150 {lab=VDD}
N 1420 170 1420 150 {lab=VDD}
N 1520 170 1520 150 {lab=VDD}
C {lab_pin.sym} 1320 150 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1300 200 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1400 200 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1500 200 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l58 sig_type=std_logic lab=p2dl}
C {lab_pin.sym} 1380 200 0 0 {name=l59 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1480 200 0 0 {name=l60 sig_type=std_logic lab=holdb}
N 1320 230 1320 250 {lab=stbb}
N 1420 230 1420 250 {lab=stbb}
N 1520 230 1520 250 {lab=stbb}
N 1320 250 1420 250 {lab=stbb}
N 1420 250 1520 250 {lab=stbb}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 280 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 280 0 0 {name=l61 sig_type=std_logic lab=holdb}
N 1320 310 1320 330 {lab=stbb_s1}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 360 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 360 0 0 {name=l62 sig_type=std_logic lab=P2D}
N 1320 390 1320 410 {lab=stbb_s0}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 440 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 440 0 0 {name=l63 sig_type=std_logic lab=p2dl}
C {lab_pin.sym} 1320 470 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {M40 to M45: NAND3, W 0.84 (its load is one inverter)} 1350 430 0 0 0.15 0.15 {}
N 1520 250 1600 250 {lab=stbb}
N 1600 250 1600 240 {lab=stbb}
N 1600 240 1680 240 {lab=stbb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1700 200 0 0 {name=M47 L=0.15 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 280 0 0 {name=M46 L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M46, M47: strobe driver: the tail gate and four precharge gates (about 15 fF) in about 0.2 ns each way} 1770 290 0 0 0.15 0.15 {}
N 1680 200 1680 240 {lab=stbb}
N 1680 240 1680 280 {lab=stbb}
N 1720 230 1720 240 {lab=stb}
N 1720 240 1720 250 {lab=stb}
N 1720 240 1760 240 {lab=stb}
C {lab_pin.sym} 1760 240 0 1 {name=l65 sig_type=std_logic lab=stb}
C {lab_pin.sym} 1720 170 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 310 0 1 {name=l67 sig_type=std_logic lab=VSS}

T {Hold: holdn = NOR(HOLD, PD), taken into holdb by a latch that is open only while P2D is low, so holdb
never changes while P2D is high and a strobe can only start at P2D rising. HOLD falls 1 to 3 ns after CLK rises,
while P2D is still high (it falls 2 to 5 ns after phase 2): without the latch that edge strobed the StrongARM
in phase 1 and took a decision (comparator_char). PD forces holdb low through both paths, latch open or shut.} -400 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 720 450 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 740 420 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 450 0 0 {name=l69 sig_type=std_logic lab=PD}
N 740 480 740 500 {lab=hs1}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 720 530 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 700 530 0 0 {name=l70 sig_type=std_logic lab=HOLD}
N 740 560 740 580 {lab=holdn}
N 740 580 840 580 {lab=holdn}
N 840 580 900 580 {lab=holdn}
C {lab_pin.sym} 900 580 0 1 {name=l71 sig_type=std_logic lab=holdn}
C {sky130_fd_pr/nfet3_01v8.sym} 720 610 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 610 0 0 {name=l72 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/nfet3_01v8.sym} 820 610 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 610 0 0 {name=l73 sig_type=std_logic lab=PD}
N 740 640 740 660 {lab=VSS}
N 840 640 840 660 {lab=VSS}
N 740 660 840 660 {lab=VSS}
C {lab_pin.sym} 740 660 0 0 {name=l74 sig_type=std_logic lab=VSS}
N 900 580 1020 580 {lab=holdn}
N 1020 580 1120 580 {lab=holdn}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 610 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 610 0 0 {name=l90 sig_type=std_logic lab=dl0}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1100 610 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1080 610 0 0 {name=l91 sig_type=std_logic lab=P2D}
T {M52, M53: the latch's input gate, open while P2D is low (dl0 is P2D's complement); min size, it drives two gates} 960 520 0 0 0.15 0.15 {}
N 1020 640 1020 660 {lab=holdb}
N 1120 640 1120 660 {lab=holdb}
N 1020 660 1120 660 {lab=holdb}
N 1120 660 1160 660 {lab=holdb}
N 1160 660 1160 640 {lab=holdb}
N 1160 640 1200 640 {lab=holdb}
C {lab_pin.sym} 1020 660 0 0 {name=l92 sig_type=std_logic lab=holdb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1220 600 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 680 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1200 600 1200 640 {lab=holdb}
N 1200 640 1200 680 {lab=holdb}
N 1240 630 1240 640 {lab=hbar}
N 1240 640 1240 650 {lab=hbar}
N 1240 640 1280 640 {lab=hbar}
C {lab_pin.sym} 1280 640 0 1 {name=l93 sig_type=std_logic lab=hbar}
C {lab_pin.sym} 1240 570 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 710 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1380 560 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1360 560 0 0 {name=l96 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1400 530 0 1 {name=l97 sig_type=std_logic lab=VDD}
N 1400 590 1400 610 {lab=hfs}
C {lab_pin.sym} 1400 590 0 1 {name=l98 sig_type=std_logic lab=hfs}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1380 640 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1360 640 0 0 {name=l99 sig_type=std_logic lab=hbar}
N 1400 670 1400 690 {lab=hfb}
N 1400 690 1500 690 {lab=hfb}
N 1500 690 1540 690 {lab=hfb}
N 1540 690 1640 690 {lab=hfb}
N 1640 690 1740 690 {lab=hfb}
C {lab_pin.sym} 1540 690 0 1 {name=l100 sig_type=std_logic lab=hfb}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 720 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 720 0 0 {name=l101 sig_type=std_logic lab=hbar}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 720 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 720 0 0 {name=l102 sig_type=std_logic lab=PD}
N 1400 750 1400 770 {lab=VSS}
N 1500 750 1500 770 {lab=VSS}
N 1400 770 1500 770 {lab=VSS}
C {lab_pin.sym} 1400 770 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {M54 to M59: the latch's keeper, an inverter and NOR(hbar, PD): PD clears the latch while it is shut; min size} 1300 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 720 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 720 0 0 {name=l104 sig_type=std_logic lab=P2D}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1720 720 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1700 720 0 0 {name=l105 sig_type=std_logic lab=dl0}
N 1640 750 1640 770 {lab=holdb}
N 1740 750 1740 770 {lab=holdb}
N 1640 770 1740 770 {lab=holdb}
C {lab_pin.sym} 1740 770 0 1 {name=l106 sig_type=std_logic lab=holdb}
T {M60, M61: the keeper's gate, shut while P2D is low} 1600 800 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -150 0 0 {name=l75 sig_type=std_logic lab=xa}
C {lab_pin.sym} 400 -150 0 1 {name=l76 sig_type=std_logic lab=xb}
C {lab_pin.sym} 200 -50 0 1 {name=l77 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 -190 0 1 {name=l78 sig_type=std_logic lab=q_s0}
C {lab_pin.sym} 1320 -190 0 1 {name=l79 sig_type=std_logic lab=qb_s1}
C {lab_pin.sym} 1320 -110 0 1 {name=l80 sig_type=std_logic lab=qb_s0}
C {lab_pin.sym} 1720 -260 0 1 {name=l81 sig_type=std_logic lab=qbuf}
C {lab_pin.sym} 1720 -60 0 1 {name=l82 sig_type=std_logic lab=qbdum}
C {lab_pin.sym} 740 240 0 1 {name=l83 sig_type=std_logic lab=dl0}
C {lab_pin.sym} 880 240 0 1 {name=l84 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 1020 240 0 1 {name=l85 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 1520 250 0 1 {name=l86 sig_type=std_logic lab=stbb}
C {lab_pin.sym} 1320 310 0 1 {name=l87 sig_type=std_logic lab=stbb_s1}
C {lab_pin.sym} 1320 390 0 1 {name=l88 sig_type=std_logic lab=stbb_s0}
C {lab_pin.sym} 740 480 0 1 {name=l89 sig_type=std_logic lab=hs1}
T {Estimated wiring: the latch outputs outa and outb run 30 um inside the cell, at 0.1 fF/um: 3 fF each.} -400 1030 0 0 0.3 0.3 {}
C {capa.sym} -300 1170 0 0 {name=CWouta m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 1140 0 0 {name=lwouta sig_type=std_logic lab=outa}
C {lab_pin.sym} -300 1200 0 0 {name=lwvouta sig_type=std_logic lab=VSS}
C {capa.sym} -100 1170 0 0 {name=CWoutb m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -100 1140 0 0 {name=lwoutb sig_type=std_logic lab=outb}
C {lab_pin.sym} -100 1200 0 0 {name=lwvoutb sig_type=std_logic lab=VSS}
