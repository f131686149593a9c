v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcmbuf: the VCM buffer; each device's size and its reason stand beside it.} 100 -860 0 0 0.4 0.4 {}
T {A five-transistor OTA in unity feedback drives every plate that returns to VCM and the OTAs' CMFB; VREF, the bias block's
divider, stays unloaded (a gate). M1 (VREF) is the non-inverting input: more of the tail through M1 pulls D1 down, M4 sources more
and VCM rises; M2's gate is VCM itself. The load capacitance (CD1..CD6, the wire, the plates) is the compensation: the loop's
only low pole is at VCM; the mirror pole at D1 is near 17 MHz (gm3 ~0.13 mS on ~1.2 pF, estimate). Loop gain 39 dB; closed-loop
output resistance about 1/gm1, 1.7 to 1.9 kOhm. Phase margin 84 to 85 deg with the phase-2 plates, 78 to 80 deg with CD1..CD6 alone.
PD high: MH opens the supply (VBN is at VSS too), MPD holds VCM at VSS, and nothing fights it.} 100 -800 0 0 0.2 0.2 {}
C {iopin.sym} 120 -460 0 1 {name=p1 lab=VDD}
C {iopin.sym} 120 80 0 1 {name=p2 lab=VSS}
C {ipin.sym} 120 -120 0 0 {name=p3 lab=VREF}
C {ipin.sym} 120 0 0 0 {name=p4 lab=VBN}
C {ipin.sym} 120 160 0 0 {name=p5 lab=VCN}
C {ipin.sym} 120 -400 0 0 {name=p6 lab=PD}
C {opin.sym} 1740 -190 0 0 {name=p7 lab=VCM}
T {VCN: the bias block's NMOS cascode gate, not used here: a cascode under the pair would need ~0.35 V,
and the lvt pair leaves the tail only 0.31 V at ss 0 C} 160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -400 0 0 {name=MH L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -400 0 1 {name=l1 sig_type=std_logic lab=VDD}
T {MH: power-down header, hvt: the one PMOS that holds the supply in power-down (PD high,
Vsg = 0). W 20 L 0.5: ~0.6 kOhm on, ~30 mV at 50 uA.} 470 -450 0 0 0.2 0.2 {}
C {lab_wire.sym} 490 -320 0 0 {name=l2 sig_type=std_logic lab=SRC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -260 0 1 {name=M3 L=4 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -260 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -260 0 0 {name=M4 L=4 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 -260 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 440 -260 0 0 {name=l5 sig_type=std_logic lab=D1}
T {M3, M4: PMOS mirror, lvt, 25 uA each. W 24 L 4 puts D1 (Vdd - Vsg) within 0.16 V of VCM at every
corner, so M1 and M2 and the mirror see nearly equal Vds (systematic offset -1.7 to +1.5 mV); L 4 for ro
and matching. M4 matched to M3.} 640 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -120 0 0 {name=M1 L=2 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -120 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -120 0 1 {name=M2 L=2 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 -120 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {M1, M2: input pair, lvt, 25 uA each. W 200 L 2 (W/L 100) is weak inversion, gm/Id 21 to 24:
gm1 0.52 to 0.60 mS sets the loop (unity gain gm1/2 pi C, 2.0 to 2.6 MHz with the plates). lvt leaves
0.31 V or more across the tail at ss 0 C. W*L 400 um2 a device: offset sigma 0.44 mV. M2 matched to M1.} 700 -80 0 0 0.2 0.2 {}
C {lab_wire.sym} 490 -60 0 0 {name=l8 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MT L=3 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {MT: tail 50 uA = 5 bias units off VBN (2 um W per uA at L 3, as the OTA's tail); 0.31 to 0.46 V
across it over the corners against a Vdsat of ~0.11 V. 50 uA buys gm1: a clock's charge settles in half a clock.} 500 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -160 0 0 {name=CD1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -160 0 0 {name=CD2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -160 0 0 {name=CD3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -160 0 0 {name=CD4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -160 0 0 {name=CD5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -160 0 0 {name=CD6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {CD1..CD6: output decoupling, 6 x 1.8 pF (30 x 30 um MIM), 10.8 pF: the loop's dominant pole when no plate
hangs on VCM (the phase gaps), and the first nanoseconds' store against the plates' charge. Moved from the
divider node, which keeps 2 units to filter its own noise (37 kOhm on 3.6 pF: 1.2 MHz, 34 uV rms).} 880 -290 0 0 0.2 0.2 {}
C {capa.sym} 1500 -160 0 0 {name=CW m=1 value=0.2p footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 -130 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {CW: wire estimate: 2000 um x 0.1 fF/um (VCM runs to sc1, sc2, the array and both OTAs)} 1430 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -100 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -100 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -100 0 0 {name=l18 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1640 -70 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {MPD: power-down, VCM to VSS (the bias block's own pull-down now holds VREF).
MH is open and VBN at VSS by then, so nothing fights it. W 1 L 0.15: ~1 kOhm.} 1430 20 0 0 0.2 0.2 {}
N 120 -460 420 -460 {}
N 420 -460 420 -430 {}
N 120 -400 380 -400 {}
N 120 -120 240 -120 {}
N 120 0 380 0 {}
N 120 80 420 80 {}
N 420 30 420 80 {}
N 420 -370 420 -320 {}
N 280 -320 420 -320 {}
N 420 -320 560 -320 {}
N 280 -320 280 -290 {}
N 560 -320 560 -290 {}
N 320 -260 360 -260 {}
N 360 -260 520 -260 {}
N 360 -260 360 -200 {}
N 280 -200 360 -200 {}
N 280 -230 280 -200 {}
N 280 -200 280 -150 {}
N 560 -230 560 -190 {}
N 560 -190 560 -150 {}
N 560 -190 660 -190 {}
N 600 -120 660 -120 {}
N 660 -120 660 -190 {}
N 280 -90 280 -60 {}
N 560 -90 560 -60 {}
N 280 -60 420 -60 {}
N 420 -60 560 -60 {}
N 420 -60 420 -30 {}
N 660 -190 900 -190 {}
N 900 -190 1000 -190 {}
N 1000 -190 1100 -190 {}
N 1100 -190 1200 -190 {}
N 1200 -190 1300 -190 {}
N 1300 -190 1400 -190 {}
N 1400 -190 1500 -190 {}
N 1500 -190 1640 -190 {}
N 1640 -190 1740 -190 {}
N 1640 -190 1640 -130 {}
