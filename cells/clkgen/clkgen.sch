v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen: each device's size and its reason stand beside it.} -400 -1900 0 0 0.4 0.4 {}
T {Two-phase non-overlapping clock generator. Phase 1 is CLK high, phase 2 CLK low.
Each phase is a NOR (p1a = NOR(ckb, fb2), p2a = NOR(ck, fb1)) driving its switch drivers P and PB directly and,
through a four-inverter delay line, the delayed drivers PD and PDB. Every driver pair takes its true side through an
always-on TG and its complement through an inverter of the same delay, so the pair switches together.
PD, delayed again by two long-L inverters (fb1, fb2), holds the other phase's NOR low: a phase starts only after the
other phase's delayed copy has fallen. Phase 1 is drawn above the CLK receiver, phase 2 below it.} -400 -1840 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -140 0 0 {name=p4 lab=P1}
C {opin.sym} -400 -120 0 0 {name=p5 lab=P1B}
C {opin.sym} -400 -100 0 0 {name=p6 lab=P2}
C {opin.sym} -400 -80 0 0 {name=p7 lab=P2B}
C {opin.sym} -400 -60 0 0 {name=p8 lab=P1D}
C {opin.sym} -400 -40 0 0 {name=p9 lab=P1DB}
C {opin.sym} -400 -20 0 0 {name=p10 lab=P2D}
C {opin.sym} -400 0 0 0 {name=p11 lab=P2DB}

T {CLK receiver} -120 -160 0 0 0.3 0.3 {}
C {lab_pin.sym} -120 0 0 0 {name=l101 sig_type=std_logic lab=CLK}
N -120 0 -40 0 {lab=CLK}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} -20 -50 0 0 {name=M2 L=0.15 W=2.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -20 50 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 -20 0 0 {lab=ckb}
N 0 0 0 20 {lab=ckb}
N -40 -50 -40 0 {lab=CLK}
N -40 0 -40 50 {lab=CLK}
C {lab_pin.sym} 0 -80 3 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 80 1 1 {name=l103 sig_type=std_logic lab=VSS}
N 0 0 20 0 {lab=ckb}
N 20 0 120 0 {lab=ckb}
N 120 0 160 0 {lab=ckb}
C {lab_wire.sym} 20 0 0 1 {name=l104 sig_type=std_logic lab=ckb}
N 120 0 120 -700 {lab=ckb}
N 120 -700 340 -700 {lab=ckb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 180 -50 0 0 {name=M4 L=0.15 W=2.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 180 50 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 -20 200 0 {lab=ck}
N 200 0 200 20 {lab=ck}
N 160 -50 160 0 {lab=ckb}
N 160 0 160 50 {lab=ckb}
C {lab_pin.sym} 200 -80 3 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 80 1 1 {name=l106 sig_type=std_logic lab=VSS}
N 200 0 220 0 {lab=ck}
N 220 0 340 0 {lab=ck}
C {lab_wire.sym} 220 0 0 1 {name=l107 sig_type=std_logic lab=ck}
N 340 0 340 450 {lab=ck}
T {M1, M2: CLK receiver: 2 fF load
on the bench source, fans out to
NOR and 2nd inverter} -40 160 0 0 0.15 0.15 {}
T {M3, M4: CLK true for the
phase-2 NOR} 160 160 0 0 0.15 0.15 {}

T {Phase 1: NOR and delay line} 400 -900 0 0 0.3 0.3 {}
T {P1, P1B drivers (from p1a)} 880 -1560 0 0 0.3 0.3 {}
T {P1D, P1DB drivers (from p1d3) and the feedback delay to the phase-2 NOR} 1880 -1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 420 -750 0 0 {name=M7 L=0.15 W=3.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 420 -650 0 0 {name=M8 L=0.15 W=3.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 -550 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 680 -550 0 1 {name=M6 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -780 3 1 {name=l108 sig_type=std_logic lab=VDD}
N 440 -720 440 -700 {lab=p1a_s}
N 440 -700 440 -680 {lab=p1a_s}
C {lab_pin.sym} 440 -700 0 1 {name=l109 sig_type=std_logic lab=p1a_s}
N 440 -620 440 -600 {lab=p1a}
N 440 -600 440 -580 {lab=p1a}
N 440 -600 660 -600 {lab=p1a}
N 660 -600 660 -580 {lab=p1a}
N 660 -600 800 -600 {lab=p1a}
C {lab_pin.sym} 440 -520 1 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -520 1 1 {name=l111 sig_type=std_logic lab=VSS}
N 400 -750 340 -750 {lab=ckb}
N 340 -750 340 -700 {lab=ckb}
N 340 -700 340 -550 {lab=ckb}
N 340 -550 400 -550 {lab=ckb}
C {lab_pin.sym} 400 -650 0 0 {name=l112 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 700 -550 0 1 {name=l113 sig_type=std_logic lab=fb2}
T {M5..M8: p1 non-overlap NOR: p stack (M7, M8) 3.6x n
(M5, M6) for equal edges into ~20 fF} 340 -440 0 0 0.15 0.15 {}
N 800 -600 800 -780 {lab=p1a}
N 800 -780 800 -960 {lab=p1a}
N 800 -960 800 -1320 {lab=p1a}
C {lab_pin.sym} 800 -780 0 0 {name=l114 sig_type=std_logic lab=p1a}
N 800 -600 960 -600 {lab=p1a}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 980 -650 0 0 {name=M22 L=1.4 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 980 -550 0 0 {name=M21 L=1.4 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 -620 1000 -600 {lab=p1d0}
N 1000 -600 1000 -580 {lab=p1d0}
N 960 -650 960 -600 {lab=p1a}
N 960 -600 960 -550 {lab=p1a}
C {lab_pin.sym} 1000 -680 3 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -520 1 1 {name=l116 sig_type=std_logic lab=VSS}
N 1000 -600 1020 -600 {lab=p1d0}
N 1020 -600 1160 -600 {lab=p1d0}
C {lab_wire.sym} 1020 -600 0 1 {name=l117 sig_type=std_logic lab=p1d0}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1180 -650 0 0 {name=M24 L=1.4 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 -550 0 0 {name=M23 L=1.4 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1200 -620 1200 -600 {lab=p1d1}
N 1200 -600 1200 -580 {lab=p1d1}
N 1160 -650 1160 -600 {lab=p1d0}
N 1160 -600 1160 -550 {lab=p1d0}
C {lab_pin.sym} 1200 -680 3 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -520 1 1 {name=l119 sig_type=std_logic lab=VSS}
N 1200 -600 1220 -600 {lab=p1d1}
N 1220 -600 1360 -600 {lab=p1d1}
C {lab_wire.sym} 1220 -600 0 1 {name=l120 sig_type=std_logic lab=p1d1}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1380 -650 0 0 {name=M26 L=1.4 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 -550 0 0 {name=M25 L=1.4 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1400 -620 1400 -600 {lab=p1d2}
N 1400 -600 1400 -580 {lab=p1d2}
N 1360 -650 1360 -600 {lab=p1d1}
N 1360 -600 1360 -550 {lab=p1d1}
C {lab_pin.sym} 1400 -680 3 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -520 1 1 {name=l122 sig_type=std_logic lab=VSS}
N 1400 -600 1420 -600 {lab=p1d2}
N 1420 -600 1560 -600 {lab=p1d2}
C {lab_wire.sym} 1420 -600 0 1 {name=l123 sig_type=std_logic lab=p1d2}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1580 -650 0 0 {name=M28 L=0.15 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 -550 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1600 -620 1600 -600 {lab=p1d3}
N 1600 -600 1600 -580 {lab=p1d3}
N 1560 -650 1560 -600 {lab=p1d2}
N 1560 -600 1560 -550 {lab=p1d2}
C {lab_pin.sym} 1600 -680 3 1 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 -520 1 1 {name=l125 sig_type=std_logic lab=VSS}
N 1600 -600 1620 -600 {lab=p1d3}
N 1620 -600 1800 -600 {lab=p1d3}
C {lab_wire.sym} 1620 -600 0 1 {name=l126 sig_type=std_logic lab=p1d3}
T {M21..M26: p1->p1D delay stages 1 to 3: L 1.4 sets P1D/P2D falling
2.5 ns (ff 70 C) to 4.0 ns (ss 70 C) after the phase} 960 -440 0 0 0.15 0.15 {}
T {M27, M28: p1->p1D delay stage 4: short L,
sharp edge into the buffer keeps
P1D/P1DB skew small} 1560 -440 0 0 0.15 0.15 {}
N 1800 -600 1800 -960 {lab=p1d3}
N 1800 -960 1800 -1320 {lab=p1d3}
N 800 -960 890 -960 {lab=p1a}
C {sky130_fd_pr/nfet3_01v8.sym} 920 -980 3 1 {name=M9 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 920 -880 1 1 {name=M10 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X hide_texts=true}
N 890 -960 890 -900 {lab=p1a}
N 950 -960 950 -900 {lab=p1t}
C {lab_pin.sym} 920 -1000 3 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -860 1 1 {name=l128 sig_type=std_logic lab=VSS}
T {M9} 960 -1010 0 0 0.15 0.15 {}
T {M10} 960 -890 0 0 0.15 0.15 {}
N 950 -960 970 -960 {lab=p1t}
N 970 -960 1080 -960 {lab=p1t}
C {lab_wire.sym} 970 -960 0 1 {name=l129 sig_type=std_logic lab=p1t}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1100 -1010 0 0 {name=M14 L=0.15 W=2.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 -910 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 -980 1120 -960 {lab=p1px}
N 1120 -960 1120 -940 {lab=p1px}
N 1080 -1010 1080 -960 {lab=p1t}
N 1080 -960 1080 -910 {lab=p1t}
C {lab_pin.sym} 1120 -1040 3 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -880 1 1 {name=l131 sig_type=std_logic lab=VSS}
N 1120 -960 1140 -960 {lab=p1px}
N 1140 -960 1280 -960 {lab=p1px}
C {lab_wire.sym} 1140 -960 0 1 {name=l132 sig_type=std_logic lab=p1px}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1300 -1010 0 0 {name=M18 L=0.15 W=7.5 nf=3 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -910 0 0 {name=M17 L=0.15 W=3 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 -980 1320 -960 {lab=P1}
N 1320 -960 1320 -940 {lab=P1}
N 1280 -1010 1280 -960 {lab=p1px}
N 1280 -960 1280 -910 {lab=p1px}
C {lab_pin.sym} 1320 -1040 3 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -880 1 1 {name=l134 sig_type=std_logic lab=VSS}
N 1320 -960 1440 -960 {lab=P1}
C {lab_pin.sym} 1440 -960 0 1 {name=l135 sig_type=std_logic lab=P1}
T {M9, M10: P1: always-on TG, delay
matches the P1B path's first inverter} 880 -800 0 0 0.15 0.15 {}
T {M13, M14: P1 predriver: fan-out ~4
into the final stage} 1080 -800 0 0 0.15 0.15 {}
T {M17, M18: P1 driver: 10-90% edge
1.4 ns into 0.5 pF at ss 0 C 1.71 V
(<=2 ns)} 1280 -800 0 0 0.15 0.15 {}
N 1800 -960 1890 -960 {lab=p1d3}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 -980 3 1 {name=M29 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1920 -880 1 1 {name=M30 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X hide_texts=true}
N 1890 -960 1890 -900 {lab=p1d3}
N 1950 -960 1950 -900 {lab=p1Dt}
C {lab_pin.sym} 1920 -1000 3 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -860 1 1 {name=l137 sig_type=std_logic lab=VSS}
T {M29} 1960 -1010 0 0 0.15 0.15 {}
T {M30} 1960 -890 0 0 0.15 0.15 {}
N 1950 -960 1970 -960 {lab=p1Dt}
N 1970 -960 2080 -960 {lab=p1Dt}
C {lab_wire.sym} 1970 -960 0 1 {name=l138 sig_type=std_logic lab=p1Dt}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2100 -1010 0 0 {name=M34 L=0.15 W=2.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 -910 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2120 -980 2120 -960 {lab=p1Dpx}
N 2120 -960 2120 -940 {lab=p1Dpx}
N 2080 -1010 2080 -960 {lab=p1Dt}
N 2080 -960 2080 -910 {lab=p1Dt}
C {lab_pin.sym} 2120 -1040 3 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -880 1 1 {name=l140 sig_type=std_logic lab=VSS}
N 2120 -960 2140 -960 {lab=p1Dpx}
N 2140 -960 2280 -960 {lab=p1Dpx}
C {lab_wire.sym} 2140 -960 0 1 {name=l141 sig_type=std_logic lab=p1Dpx}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2300 -1010 0 0 {name=M38 L=0.15 W=7.5 nf=3 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 -910 0 0 {name=M37 L=0.15 W=3 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2320 -980 2320 -960 {lab=P1D}
N 2320 -960 2320 -940 {lab=P1D}
N 2280 -1010 2280 -960 {lab=p1Dpx}
N 2280 -960 2280 -910 {lab=p1Dpx}
C {lab_pin.sym} 2320 -1040 3 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -880 1 1 {name=l143 sig_type=std_logic lab=VSS}
N 2320 -960 2340 -960 {lab=P1D}
N 2340 -960 2560 -960 {lab=P1D}
C {lab_wire.sym} 2340 -960 0 1 {name=l144 sig_type=std_logic lab=P1D}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2580 -1010 0 0 {name=M78 L=2.6 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2580 -910 0 0 {name=M77 L=2.6 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2600 -980 2600 -960 {lab=p1f0}
N 2600 -960 2600 -940 {lab=p1f0}
N 2560 -1010 2560 -960 {lab=P1D}
N 2560 -960 2560 -910 {lab=P1D}
C {lab_pin.sym} 2600 -1040 3 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 -880 1 1 {name=l146 sig_type=std_logic lab=VSS}
N 2600 -960 2620 -960 {lab=p1f0}
N 2620 -960 2760 -960 {lab=p1f0}
C {lab_wire.sym} 2620 -960 0 1 {name=l147 sig_type=std_logic lab=p1f0}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2780 -1010 0 0 {name=M80 L=2.6 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2780 -910 0 0 {name=M79 L=2.6 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2800 -980 2800 -960 {lab=fb1}
N 2800 -960 2800 -940 {lab=fb1}
N 2760 -1010 2760 -960 {lab=p1f0}
N 2760 -960 2760 -910 {lab=p1f0}
C {lab_pin.sym} 2800 -1040 3 1 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 -880 1 1 {name=l149 sig_type=std_logic lab=VSS}
N 2800 -960 2920 -960 {lab=fb1}
C {lab_pin.sym} 2920 -960 0 1 {name=l150 sig_type=std_logic lab=fb1}
T {M29, M30: P1D: always-on TG, delay
matches the P1DB path's first inverter} 1880 -800 0 0 0.15 0.15 {}
T {M33, M34: P1D predriver: fan-out ~4
into the final stage} 2080 -800 0 0 0.15 0.15 {}
T {M37, M38: P1D driver: 10-90% edge
1.4 ns into 0.5 pF at ss 0 C 1.71 V
(<=2 ns)} 2280 -800 0 0 0.15 0.15 {}
T {M77..M80: feedback delays 1 and 2: L 2.6 widens
the gap to 7.4 ns at ff 70 C (12 ns at ss);
fb1 holds the other phase's NOR low until P1D has fallen} 2560 -800 0 0 0.15 0.15 {}
N 800 -1320 880 -1320 {lab=p1a}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 900 -1370 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 -1270 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 -1340 920 -1320 {lab=p1n}
N 920 -1320 920 -1300 {lab=p1n}
N 880 -1370 880 -1320 {lab=p1a}
N 880 -1320 880 -1270 {lab=p1a}
C {lab_pin.sym} 920 -1400 3 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -1240 1 1 {name=l152 sig_type=std_logic lab=VSS}
N 920 -1320 940 -1320 {lab=p1n}
N 940 -1320 1080 -1320 {lab=p1n}
C {lab_wire.sym} 940 -1320 0 1 {name=l153 sig_type=std_logic lab=p1n}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1100 -1370 0 0 {name=M16 L=0.15 W=2.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 -1270 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 -1340 1120 -1320 {lab=p1pxb}
N 1120 -1320 1120 -1300 {lab=p1pxb}
N 1080 -1370 1080 -1320 {lab=p1n}
N 1080 -1320 1080 -1270 {lab=p1n}
C {lab_pin.sym} 1120 -1400 3 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -1240 1 1 {name=l155 sig_type=std_logic lab=VSS}
N 1120 -1320 1140 -1320 {lab=p1pxb}
N 1140 -1320 1280 -1320 {lab=p1pxb}
C {lab_wire.sym} 1140 -1320 0 1 {name=l156 sig_type=std_logic lab=p1pxb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1300 -1370 0 0 {name=M20 L=0.15 W=7.5 nf=3 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -1270 0 0 {name=M19 L=0.15 W=3 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 -1340 1320 -1320 {lab=P1B}
N 1320 -1320 1320 -1300 {lab=P1B}
N 1280 -1370 1280 -1320 {lab=p1pxb}
N 1280 -1320 1280 -1270 {lab=p1pxb}
C {lab_pin.sym} 1320 -1400 3 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -1240 1 1 {name=l158 sig_type=std_logic lab=VSS}
N 1320 -1320 1440 -1320 {lab=P1B}
C {lab_pin.sym} 1440 -1320 0 1 {name=l159 sig_type=std_logic lab=P1B}
T {M11, M12: P1B: first inverter,
min size} 880 -1160 0 0 0.15 0.15 {}
T {M15, M16: P1B predriver:
same as P1's} 1080 -1160 0 0 0.15 0.15 {}
T {M19, M20: P1B driver: same as
P1's, equal edges} 1280 -1160 0 0 0.15 0.15 {}
N 1800 -1320 1880 -1320 {lab=p1d3}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1900 -1370 0 0 {name=M32 L=0.15 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 -1270 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 -1340 1920 -1320 {lab=p1Dn}
N 1920 -1320 1920 -1300 {lab=p1Dn}
N 1880 -1370 1880 -1320 {lab=p1d3}
N 1880 -1320 1880 -1270 {lab=p1d3}
C {lab_pin.sym} 1920 -1400 3 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -1240 1 1 {name=l161 sig_type=std_logic lab=VSS}
N 1920 -1320 1940 -1320 {lab=p1Dn}
N 1940 -1320 2080 -1320 {lab=p1Dn}
C {lab_wire.sym} 1940 -1320 0 1 {name=l162 sig_type=std_logic lab=p1Dn}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2100 -1370 0 0 {name=M36 L=0.15 W=2.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 -1270 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2120 -1340 2120 -1320 {lab=p1Dpxb}
N 2120 -1320 2120 -1300 {lab=p1Dpxb}
N 2080 -1370 2080 -1320 {lab=p1Dn}
N 2080 -1320 2080 -1270 {lab=p1Dn}
C {lab_pin.sym} 2120 -1400 3 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -1240 1 1 {name=l164 sig_type=std_logic lab=VSS}
N 2120 -1320 2140 -1320 {lab=p1Dpxb}
N 2140 -1320 2280 -1320 {lab=p1Dpxb}
C {lab_wire.sym} 2140 -1320 0 1 {name=l165 sig_type=std_logic lab=p1Dpxb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2300 -1370 0 0 {name=M40 L=0.15 W=7.5 nf=3 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 -1270 0 0 {name=M39 L=0.15 W=3 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2320 -1340 2320 -1320 {lab=P1DB}
N 2320 -1320 2320 -1300 {lab=P1DB}
N 2280 -1370 2280 -1320 {lab=p1Dpxb}
N 2280 -1320 2280 -1270 {lab=p1Dpxb}
C {lab_pin.sym} 2320 -1400 3 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -1240 1 1 {name=l167 sig_type=std_logic lab=VSS}
N 2320 -1320 2440 -1320 {lab=P1DB}
C {lab_pin.sym} 2440 -1320 0 1 {name=l168 sig_type=std_logic lab=P1DB}
T {M31, M32: P1DB: first inverter,
min size} 1880 -1160 0 0 0.15 0.15 {}
T {M35, M36: P1DB predriver:
same as P1D's} 2080 -1160 0 0 0.15 0.15 {}
T {M39, M40: P1DB driver: same as
P1D's, equal edges} 2280 -1160 0 0 0.15 0.15 {}

T {Phase 2: NOR and delay line} 400 300 0 0 0.3 0.3 {}
T {P2, P2B drivers (from p2a)} 880 1520 0 0 0.3 0.3 {}
T {P2D, P2DB drivers (from p2d3) and the feedback delay to the phase-1 NOR} 1880 1520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 420 450 0 0 {name=M43 L=0.15 W=3.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 420 550 0 0 {name=M44 L=0.15 W=3.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 650 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 680 650 0 1 {name=M42 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 420 3 1 {name=l169 sig_type=std_logic lab=VDD}
N 440 480 440 500 {lab=p2a_s}
N 440 500 440 520 {lab=p2a_s}
C {lab_pin.sym} 440 500 0 1 {name=l170 sig_type=std_logic lab=p2a_s}
N 440 580 440 600 {lab=p2a}
N 440 600 440 620 {lab=p2a}
N 440 600 660 600 {lab=p2a}
N 660 600 660 620 {lab=p2a}
N 660 600 800 600 {lab=p2a}
C {lab_pin.sym} 440 680 1 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 680 1 1 {name=l172 sig_type=std_logic lab=VSS}
N 400 450 340 450 {lab=ck}
N 340 450 340 500 {lab=ck}
N 340 500 340 650 {lab=ck}
N 340 650 400 650 {lab=ck}
C {lab_pin.sym} 400 550 0 0 {name=l173 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 700 650 0 1 {name=l174 sig_type=std_logic lab=fb1}
T {M41..M44: p2 non-overlap NOR: p stack (M43, M44) 3.6x n
(M41, M42) for equal edges into ~20 fF} 340 760 0 0 0.15 0.15 {}
N 800 600 800 780 {lab=p2a}
N 800 780 800 960 {lab=p2a}
N 800 960 800 1320 {lab=p2a}
C {lab_pin.sym} 800 780 0 0 {name=l175 sig_type=std_logic lab=p2a}
N 800 600 960 600 {lab=p2a}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 980 550 0 0 {name=M58 L=1.4 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 980 650 0 0 {name=M57 L=1.4 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 580 1000 600 {lab=p2d0}
N 1000 600 1000 620 {lab=p2d0}
N 960 550 960 600 {lab=p2a}
N 960 600 960 650 {lab=p2a}
C {lab_pin.sym} 1000 520 3 1 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 680 1 1 {name=l177 sig_type=std_logic lab=VSS}
N 1000 600 1020 600 {lab=p2d0}
N 1020 600 1160 600 {lab=p2d0}
C {lab_wire.sym} 1020 600 0 1 {name=l178 sig_type=std_logic lab=p2d0}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1180 550 0 0 {name=M60 L=1.4 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 650 0 0 {name=M59 L=1.4 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1200 580 1200 600 {lab=p2d1}
N 1200 600 1200 620 {lab=p2d1}
N 1160 550 1160 600 {lab=p2d0}
N 1160 600 1160 650 {lab=p2d0}
C {lab_pin.sym} 1200 520 3 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 680 1 1 {name=l180 sig_type=std_logic lab=VSS}
N 1200 600 1220 600 {lab=p2d1}
N 1220 600 1360 600 {lab=p2d1}
C {lab_wire.sym} 1220 600 0 1 {name=l181 sig_type=std_logic lab=p2d1}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1380 550 0 0 {name=M62 L=1.4 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 650 0 0 {name=M61 L=1.4 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1400 580 1400 600 {lab=p2d2}
N 1400 600 1400 620 {lab=p2d2}
N 1360 550 1360 600 {lab=p2d1}
N 1360 600 1360 650 {lab=p2d1}
C {lab_pin.sym} 1400 520 3 1 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 680 1 1 {name=l183 sig_type=std_logic lab=VSS}
N 1400 600 1420 600 {lab=p2d2}
N 1420 600 1560 600 {lab=p2d2}
C {lab_wire.sym} 1420 600 0 1 {name=l184 sig_type=std_logic lab=p2d2}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1580 550 0 0 {name=M64 L=0.15 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 650 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1600 580 1600 600 {lab=p2d3}
N 1600 600 1600 620 {lab=p2d3}
N 1560 550 1560 600 {lab=p2d2}
N 1560 600 1560 650 {lab=p2d2}
C {lab_pin.sym} 1600 520 3 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 680 1 1 {name=l186 sig_type=std_logic lab=VSS}
N 1600 600 1620 600 {lab=p2d3}
N 1620 600 1800 600 {lab=p2d3}
C {lab_wire.sym} 1620 600 0 1 {name=l187 sig_type=std_logic lab=p2d3}
T {M57..M62: p2->p2D delay stages 1 to 3: L 1.4 sets P1D/P2D falling
2.5 ns (ff 70 C) to 4.0 ns (ss 70 C) after the phase} 960 760 0 0 0.15 0.15 {}
T {M63, M64: p2->p2D delay stage 4: short L,
sharp edge into the buffer keeps
P2D/P2DB skew small} 1560 760 0 0 0.15 0.15 {}
N 1800 600 1800 960 {lab=p2d3}
N 1800 960 1800 1320 {lab=p2d3}
N 800 960 890 960 {lab=p2a}
C {sky130_fd_pr/nfet3_01v8.sym} 920 940 3 1 {name=M45 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 920 1040 1 1 {name=M46 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X hide_texts=true}
N 890 960 890 1020 {lab=p2a}
N 950 960 950 1020 {lab=p2t}
C {lab_pin.sym} 920 920 3 1 {name=l188 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1060 1 1 {name=l189 sig_type=std_logic lab=VSS}
T {M45} 960 910 0 0 0.15 0.15 {}
T {M46} 960 1030 0 0 0.15 0.15 {}
N 950 960 970 960 {lab=p2t}
N 970 960 1080 960 {lab=p2t}
C {lab_wire.sym} 970 960 0 1 {name=l190 sig_type=std_logic lab=p2t}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1100 910 0 0 {name=M50 L=0.15 W=2.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 1010 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 940 1120 960 {lab=p2px}
N 1120 960 1120 980 {lab=p2px}
N 1080 910 1080 960 {lab=p2t}
N 1080 960 1080 1010 {lab=p2t}
C {lab_pin.sym} 1120 880 3 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1040 1 1 {name=l192 sig_type=std_logic lab=VSS}
N 1120 960 1140 960 {lab=p2px}
N 1140 960 1280 960 {lab=p2px}
C {lab_wire.sym} 1140 960 0 1 {name=l193 sig_type=std_logic lab=p2px}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1300 910 0 0 {name=M54 L=0.15 W=7.5 nf=3 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 1010 0 0 {name=M53 L=0.15 W=3 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 940 1320 960 {lab=P2}
N 1320 960 1320 980 {lab=P2}
N 1280 910 1280 960 {lab=p2px}
N 1280 960 1280 1010 {lab=p2px}
C {lab_pin.sym} 1320 880 3 1 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1040 1 1 {name=l195 sig_type=std_logic lab=VSS}
N 1320 960 1440 960 {lab=P2}
C {lab_pin.sym} 1440 960 0 1 {name=l196 sig_type=std_logic lab=P2}
T {M45, M46: P2: always-on TG, delay
matches the P2B path's first inverter} 880 1120 0 0 0.15 0.15 {}
T {M49, M50: P2 predriver: fan-out ~4
into the final stage} 1080 1120 0 0 0.15 0.15 {}
T {M53, M54: P2 driver: 10-90% edge
1.4 ns into 0.5 pF at ss 0 C 1.71 V
(<=2 ns)} 1280 1120 0 0 0.15 0.15 {}
N 1800 960 1890 960 {lab=p2d3}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 940 3 1 {name=M65 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1920 1040 1 1 {name=M66 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X hide_texts=true}
N 1890 960 1890 1020 {lab=p2d3}
N 1950 960 1950 1020 {lab=p2Dt}
C {lab_pin.sym} 1920 920 3 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 1060 1 1 {name=l198 sig_type=std_logic lab=VSS}
T {M65} 1960 910 0 0 0.15 0.15 {}
T {M66} 1960 1030 0 0 0.15 0.15 {}
N 1950 960 1970 960 {lab=p2Dt}
N 1970 960 2080 960 {lab=p2Dt}
C {lab_wire.sym} 1970 960 0 1 {name=l199 sig_type=std_logic lab=p2Dt}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2100 910 0 0 {name=M70 L=0.15 W=2.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 1010 0 0 {name=M69 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2120 940 2120 960 {lab=p2Dpx}
N 2120 960 2120 980 {lab=p2Dpx}
N 2080 910 2080 960 {lab=p2Dt}
N 2080 960 2080 1010 {lab=p2Dt}
C {lab_pin.sym} 2120 880 3 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1040 1 1 {name=l201 sig_type=std_logic lab=VSS}
N 2120 960 2140 960 {lab=p2Dpx}
N 2140 960 2280 960 {lab=p2Dpx}
C {lab_wire.sym} 2140 960 0 1 {name=l202 sig_type=std_logic lab=p2Dpx}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2300 910 0 0 {name=M74 L=0.15 W=7.5 nf=3 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 1010 0 0 {name=M73 L=0.15 W=3 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2320 940 2320 960 {lab=P2D}
N 2320 960 2320 980 {lab=P2D}
N 2280 910 2280 960 {lab=p2Dpx}
N 2280 960 2280 1010 {lab=p2Dpx}
C {lab_pin.sym} 2320 880 3 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1040 1 1 {name=l204 sig_type=std_logic lab=VSS}
N 2320 960 2340 960 {lab=P2D}
N 2340 960 2560 960 {lab=P2D}
C {lab_wire.sym} 2340 960 0 1 {name=l205 sig_type=std_logic lab=P2D}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2580 910 0 0 {name=M82 L=2.6 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2580 1010 0 0 {name=M81 L=2.6 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2600 940 2600 960 {lab=p2f0}
N 2600 960 2600 980 {lab=p2f0}
N 2560 910 2560 960 {lab=P2D}
N 2560 960 2560 1010 {lab=P2D}
C {lab_pin.sym} 2600 880 3 1 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 1040 1 1 {name=l207 sig_type=std_logic lab=VSS}
N 2600 960 2620 960 {lab=p2f0}
N 2620 960 2760 960 {lab=p2f0}
C {lab_wire.sym} 2620 960 0 1 {name=l208 sig_type=std_logic lab=p2f0}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2780 910 0 0 {name=M84 L=2.6 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2780 1010 0 0 {name=M83 L=2.6 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2800 940 2800 960 {lab=fb2}
N 2800 960 2800 980 {lab=fb2}
N 2760 910 2760 960 {lab=p2f0}
N 2760 960 2760 1010 {lab=p2f0}
C {lab_pin.sym} 2800 880 3 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 1040 1 1 {name=l210 sig_type=std_logic lab=VSS}
N 2800 960 2920 960 {lab=fb2}
C {lab_pin.sym} 2920 960 0 1 {name=l211 sig_type=std_logic lab=fb2}
T {M65, M66: P2D: always-on TG, delay
matches the P2DB path's first inverter} 1880 1120 0 0 0.15 0.15 {}
T {M69, M70: P2D predriver: fan-out ~4
into the final stage} 2080 1120 0 0 0.15 0.15 {}
T {M73, M74: P2D driver: 10-90% edge
1.4 ns into 0.5 pF at ss 0 C 1.71 V
(<=2 ns)} 2280 1120 0 0 0.15 0.15 {}
T {M81..M84: feedback delays 1 and 2: L 2.6 widens
the gap to 7.4 ns at ff 70 C (12 ns at ss);
fb2 holds the other phase's NOR low until P2D has fallen} 2560 1120 0 0 0.15 0.15 {}
N 800 1320 880 1320 {lab=p2a}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 900 1270 0 0 {name=M48 L=0.15 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 1370 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 1300 920 1320 {lab=p2n}
N 920 1320 920 1340 {lab=p2n}
N 880 1270 880 1320 {lab=p2a}
N 880 1320 880 1370 {lab=p2a}
C {lab_pin.sym} 920 1240 3 1 {name=l212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1400 1 1 {name=l213 sig_type=std_logic lab=VSS}
N 920 1320 940 1320 {lab=p2n}
N 940 1320 1080 1320 {lab=p2n}
C {lab_wire.sym} 940 1320 0 1 {name=l214 sig_type=std_logic lab=p2n}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1100 1270 0 0 {name=M52 L=0.15 W=2.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 1370 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 1300 1120 1320 {lab=p2pxb}
N 1120 1320 1120 1340 {lab=p2pxb}
N 1080 1270 1080 1320 {lab=p2n}
N 1080 1320 1080 1370 {lab=p2n}
C {lab_pin.sym} 1120 1240 3 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1400 1 1 {name=l216 sig_type=std_logic lab=VSS}
N 1120 1320 1140 1320 {lab=p2pxb}
N 1140 1320 1280 1320 {lab=p2pxb}
C {lab_wire.sym} 1140 1320 0 1 {name=l217 sig_type=std_logic lab=p2pxb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1300 1270 0 0 {name=M56 L=0.15 W=7.5 nf=3 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 1370 0 0 {name=M55 L=0.15 W=3 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 1300 1320 1320 {lab=P2B}
N 1320 1320 1320 1340 {lab=P2B}
N 1280 1270 1280 1320 {lab=p2pxb}
N 1280 1320 1280 1370 {lab=p2pxb}
C {lab_pin.sym} 1320 1240 3 1 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1400 1 1 {name=l219 sig_type=std_logic lab=VSS}
N 1320 1320 1440 1320 {lab=P2B}
C {lab_pin.sym} 1440 1320 0 1 {name=l220 sig_type=std_logic lab=P2B}
T {M47, M48: P2B: first inverter,
min size} 880 1480 0 0 0.15 0.15 {}
T {M51, M52: P2B predriver:
same as P2's} 1080 1480 0 0 0.15 0.15 {}
T {M55, M56: P2B driver: same as
P2's, equal edges} 1280 1480 0 0 0.15 0.15 {}
N 1800 1320 1880 1320 {lab=p2d3}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1900 1270 0 0 {name=M68 L=0.15 W=1.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 1370 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 1300 1920 1320 {lab=p2Dn}
N 1920 1320 1920 1340 {lab=p2Dn}
N 1880 1270 1880 1320 {lab=p2d3}
N 1880 1320 1880 1370 {lab=p2d3}
C {lab_pin.sym} 1920 1240 3 1 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 1400 1 1 {name=l222 sig_type=std_logic lab=VSS}
N 1920 1320 1940 1320 {lab=p2Dn}
N 1940 1320 2080 1320 {lab=p2Dn}
C {lab_wire.sym} 1940 1320 0 1 {name=l223 sig_type=std_logic lab=p2Dn}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2100 1270 0 0 {name=M72 L=0.15 W=2.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 1370 0 0 {name=M71 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2120 1300 2120 1320 {lab=p2Dpxb}
N 2120 1320 2120 1340 {lab=p2Dpxb}
N 2080 1270 2080 1320 {lab=p2Dn}
N 2080 1320 2080 1370 {lab=p2Dn}
C {lab_pin.sym} 2120 1240 3 1 {name=l224 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1400 1 1 {name=l225 sig_type=std_logic lab=VSS}
N 2120 1320 2140 1320 {lab=p2Dpxb}
N 2140 1320 2280 1320 {lab=p2Dpxb}
C {lab_wire.sym} 2140 1320 0 1 {name=l226 sig_type=std_logic lab=p2Dpxb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2300 1270 0 0 {name=M76 L=0.15 W=7.5 nf=3 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 1370 0 0 {name=M75 L=0.15 W=3 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2320 1300 2320 1320 {lab=P2DB}
N 2320 1320 2320 1340 {lab=P2DB}
N 2280 1270 2280 1320 {lab=p2Dpxb}
N 2280 1320 2280 1370 {lab=p2Dpxb}
C {lab_pin.sym} 2320 1240 3 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1400 1 1 {name=l228 sig_type=std_logic lab=VSS}
N 2320 1320 2440 1320 {lab=P2DB}
C {lab_pin.sym} 2440 1320 0 1 {name=l229 sig_type=std_logic lab=P2DB}
T {M67, M68: P2DB: first inverter,
min size} 1880 1480 0 0 0.15 0.15 {}
T {M71, M72: P2DB predriver:
same as P2D's} 2080 1480 0 0 0.15 0.15 {}
T {M75, M76: P2DB driver: same as
P2D's, equal edges} 2280 1480 0 0 0.15 0.15 {}
