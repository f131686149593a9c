Sharne offset: comparator and OTA1 input-referred offsets of one mismatch sample (F4)
* Prints cmp_offset_mv and ota1_offset_mv; run with --samples N for their spread.
*
* Comparator (cmp_offset_mv): the comparator cell with clkgen's phases and the sum network of one side as
* tune_array draws it: 48 units from a plate that samples a source in phase 1 (P1D) and goes to VCM in
* phase 2 (P2D), as Cyq does with v2, 39 units to VCM (the sign bank, at VCM in phase 2), 10 fF of wiring,
* and the lvt reset switch to VCM in phase 1. So each sum node floats when the strobe fires, as in the loop.
* Each run is one clock from the DC point, where HOLD holds the comparator (precharged, latch at d = -1):
* phase 1 resets the sum nodes and the plates sample x, phase 2 decides. A bisection over x, one run a
* step, from +-40.96 mV in ten steps, leaves a bracket of 0.08 mV in x (0.083 mV at the sum nodes). The sum
* nodes' differential is read 0.5 ns before each strobe; the offset is the mid-point of the last readings
* either side of the trip, so its resolution is 0.083 mV and its error at most half that. The run fails
* unless decisions fell on both sides and the last bracket is within 0.1 mV. On the samples tried at tight
* tolerances the trips after a 0, after a 1 and from the held state lay within two such steps (0.17 mV), near
* the simulator's own consistency of one step (docs/design-notes.md), so the held state stands for all.
* It is the offset of the comparator at its sum nodes: the input pair, the latch and the strobe path, read
* from the sum nodes' own voltage (the reset switches' charge injection moves the input, not the trip).
* Sign: SUMP - SUMN at the trip (positive: the comparator needs SUMP above SUMN to decide 1, D high).
* Tolerances: reltol 1e-3, chgtol 1e-15, Gear, steps of at most 50 ns: the trips then came within one step
* of those at reltol 1e-4 and 20 ns steps; at chgtol 1e-14 they moved by up to three (docs/design-notes.md).
*
* OTA1 (ota1_offset_mv): a DC point of OTA1 in cell 1's phase-2 feedback (stab's network: Cf = 24 units from
* each output to the far input, the other 66 units of the virtual-ground node to VCM), bias from the bias
* block, P2 high. The capacitors are open at DC, so 1 MH inductors close the unity feedback that the
* integrator's charge balance gives over many clocks, and the switched CMFB's settle point is held as stab
* holds it. The virtual-ground differential is then the input-referred offset (within offset/A): it is what
* phase 2 leaves on the top plates each clock, the charge Vos*(sum of C on the node) that the loop
* integrates, since the integrator has no offset cancellation. Input and output common mode sit at VCM, as
* in phase 2. Sign: V(INP) - V(INN) of OTA1 with its output balanced. Charge injection of the phase
* switches is not in this figure.
*
* the sign-off tool supplies vdd, the models of the corner, the seed and the cells

.param vcm={vdd/2}
.param nin1=66 ncf=24

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcms vcms 0 {vcm}
Rcm vcms vcm 100

* ---------------- comparator with clkgen's phases ----------------
* CLK 2 MHz, 1 ns edges through 100 Ohm, low at the DC point (phase 2 of the clock before); it rises at
* 20 ns (phase 1), phase 2 from about 270 ns; each phase line carries 0.5 pF of switch gates
Vck cks 0 PULSE(0 {vdd} 20n 1n 1n 249n 500n)
Rck cks clk 100
Xg vdd vss clk p1 p1b p2 p2b p1d p1db p2d p2db clkgen
Cp1 p1 0 0.5p
Cp1b p1b 0 0.5p
Cp2 p2 0 0.5p
Cp2b p2b 0 0.5p
Cp1d p1d 0 0.5p
Cp1db p1db 0 0.5p
Cp2d p2d 0 0.5p
Cp2db p2db 0 0.5p

* x (volts at the sum nodes, differential): the plates sample VCM -+ g*x/2 in phase 1 and return to VCM in
* phase 2, so the sum nodes step by about +-x/2; g = 87/48 with the node's other load: 1.96
.param g=1.96
Vx nx 0 0
Esp srcp vcms nx 0 {-g/2}
Esn srcn vcms nx 0 {g/2}

.subckt sumside sum src vcm p1 p1b p1d p1db p2d p2db vdd vss
* Cyq: 48 units, its plate to the source in phase 1 and to VCM in phase 2 through lvt gates (tune_array)
Xcq sum pl sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=48
XMa pl p1d src vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMb pl p1db src vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMc pl p2d vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMd pl p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* the sign bank and Cyb: 39 units whose plates sit at VCM in phase 2
Xcb sum vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=39
* the reset switch to VCM in phase 1 (tune_array)
XMrn sum p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrp sum p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wiring to the comparator's pair, 100 um at 0.1 fF/um (resonator.spice)
Cw sum vss 10f
.ends sumside

Xsp sump srcp vcm p1 p1b p1d p1db p2d p2db vdd vss sumside
Xsn sumn srcn vcm p1 p1b p1d p1db p2d p2db vdd vss sumside
* HOLD high at the DC point, released 2 ns after CLK's first rise as the sequencer releases it: every run
* starts from the comparator's held state (precharged, latch set to d = -1) and decides in clock 0
Vholds holds 0 PWL(0 {vdd} 22n {vdd} 23n 0)
Rhold holds hold 100
Vpd pd 0 0
Xc vdd vss sump sumn p2d hold pd dout d db comparator
* D and DB: 200 um of wiring and sc1's DAC inverters; DOUT: the pin
Cd d 0 40f
Cdb db 0 40f
Cdout dout 0 50f

* ---------------- OTA1 in cell 1's phase-2 network, DC ----------------
Ibias vdd ibias 10u
Ribias vdd ibias 10meg
Vpdb pdb 0 0
Xbias vdd vss ibias pdb vbn vcn vcp vbp vcmb bias_ok bias
.nodeset v(vbn)=0.65 v(vcn)=1.0 v(vcp)=0.85 v(vbp)=0.63 v(vcmb)={vdd/2}
* phase 2 held: P2 high, P1 low, for the OTA's CMFB switches
Vq2 q2 0 {vdd}
Vq2b q2b 0 0
Vq1 q1 0 0
Vq1b q1b 0 {vdd}
Xota vdd vss inp inn outp outn vcmb vbn vcn vcp vbp q1 q1b q2 q2b ota
* Cf from each output to the far input; the rest of the node's capacitors to VCM through a 500 Ohm switch
Xcfp outp inn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={ncf}
Xcfn outn inp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={ncf}
Xcip inp dp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={nin1}
Rsp dp vcmb 500
Xcin inn dn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={nin1}
Rsn dn vcmb 500
Cwp outp vss 0.2p
Cwn outn vss 0.2p
* DC unity feedback (open above 10 kHz)
Ldp outp inn 1e6
Ldn outn inp 1e6
* the switched CMFB's settle point (stab): CMC - VBN = output CM - VCM
Bsrv srv 0 V = v(vbn) + (v(outp) + v(outn))/2 - v(vcmb)
Lsrv srv xota.cmc 1e6

.options method=gear reltol=1e-3 chgtol=1e-15
.control
set num_threads=1
set noaskquit
* control values live in the constants plot, which every analysis's plot sees
setplot const
let vos = 0
let mid = 0
let lo = -40.96e-3
let hi = 40.96e-3
let vlo = -1000
let vhi = 1000
let xm = 0
let n = 0

* ---- OTA1: DC point ----
op
let vocm = (v(outp) + v(outn))/2 - v(vcmb)
if abs(vocm) > 0.05
  echo offset: ERROR OTA1 output common mode $&vocm V from VCM
  quit 1
end
let voo = (v(outp) - v(outn))*1e3
let vos = (v(inp) - v(inn))*1e3
let mid = v(vdd)/2
echo OTA1 DC: input $&vos mV, output differential $&voo mV, output CM - VCM $&vocm V

* ---- comparator: a bisection of one-clock runs ----
save sump sumn d db xc.stb
while n < 10
  let xm = (lo + hi)/2
  alter vx dc = xm
  tran 100p 400n 0 50n
  let ts = -1
  let vpb = -1000
  let vnb = -1000
  let dend = -1000
  let dbend = -1000
  meas tran ts when v(xc.stb)=$&mid rise=1 td=200n
  if ts < 250e-9 | ts > 360e-9
    echo offset: ERROR no strobe in step $&n
    quit 1
  end
  let tb = ts - 0.5e-9
  let tr = ts + 30e-9
  meas tran vpb find v(sump) at=$&tb
  meas tran vnb find v(sumn) at=$&tb
  meas tran dend find v(d) at=$&tr
  meas tran dbend find v(db) at=$&tr
  if vpb < -999 | vnb < -999 | dend < -999 | dbend < -999
    echo offset: ERROR a measure failed in step $&n
    quit 1
  end
  let vin = (vpb - vnb)*1e3
  let dk = -1
  if dend > mid & dbend < mid
    let dk = 1
    let hi = xm
    let vhi = vin
  end
  if dbend > mid & dend < mid
    let dk = 0
    let lo = xm
    let vlo = vin
  end
  if dk < 0
    echo offset: ERROR no decision in step $&n (D $&dend V, DB $&dbend V)
    quit 1
  end
  echo step $&n: sum nodes $&vin mV, decision $&dk
  destroy $curplot
  let n = n + 1
end
if vlo < -999 | vhi > 999
  echo offset: ERROR every decision fell one way: the offset is beyond +-40 mV
  quit 1
end
let step = vhi - vlo
if step > 0.1 | step <= 0
  echo offset: ERROR the last bracket is $&step mV, not within 0.1 mV
  quit 1
end
let cmp = (vlo + vhi)/2
echo cmp_offset_mv = $&cmp
echo ota1_offset_mv = $&vos
quit 0
.endc
.end
