* vcmbuf_char: the VCM buffer with the bias block and the plates' load: power-down, start-up, quiescent point,
* recovery from charge events, and the loop with the decoupling alone.
* Run from a folder holding corner.spice (the corner's model lines, .temp and .param vdd, as the sign-off tool
* writes them at the head of its runs) and the sign-off tool's .spiceinit (ngbehavior=hsa, ng_nomodcheck,
* num_threads=1) with the project's root in its sourcepath, for build/xschem's netlists; after make netlists:
*   ngspice -b ROOT/benches/vcmbuf_char.sp
* The circuit: the bias block (IBIAS 10 uA from t = 0) gives VREF, VBN and VCN; the buffer (its own supply source,
* vddb) drives VCM. PD is high until 5 us (the datasheet's 5 us of IBIAS before PD falls), then low.
* Load: what phase 2 at code 4 puts on VCM (the most plates: every tuning group deselected), each group through
* its own lvt gate held on, far plates at ground: per side Cin 2 units (gate W 1), Cr2 + Cx12 48 (two W 2 gates),
* Cr1 24 (W 2), Cx21 24 (W 4), the single unit 1 (W 4), the tuning groups 38 (W 15.2 in all), Cyq and the y unit
* 49 (two W 12 gates), the y groups 38 (W 38 in all); and the OTAs' CMFB sampling capacitors, 16 units on W 0.42
* gates. 448 + 16 units of cap_mim_m3_1 W=5 L=5, about 27 pF, besides the buffer's own 10.8 pF and 0.2 pF.
* Charge events: +1 pC at 25 us and -1 pC at 32 us, each as 100 uA for 10 ns into VCM. Size: the common-mode
* charge of one clock, the ~27 pF of plates a phase times up to 20 mV of common-mode difference between VCM and
* the nodes they come from (the OTAs' outputs are VCM +-10 mV by their CMFB, the input VCM +-0.1 V on 0.23 pF),
* both phases' worth at once and rounded up (0.5 pC to 1 pC).
* Figures (name = value):
*   idd_pd_na        the buffer's supply current with PD high (operating point at t = 0)
*   vcm_pd_mv        VCM with PD high (held at VSS by MPD)
*   startup_us       from PD falling to VCM's last entry within 5 mV of its final value (the value at 24.9 us)
*   vref_startup_us  the same for VREF (the divider), for comparison
*   iq_ua            the buffer's supply current, settled (average over 20 to 24.9 us)
*   offset_mv        VCM - VREF, settled (systematic; no mismatch in a corner run)
*   evt_peak_mv      largest excursion of VCM after a 1 pC event (worse of the two signs)
*   evt_half_mv      VCM's error 250 ns after the event (half a clock: the next sampling instant), worse sign
*   evt_recover_ns   from the event to VCM's last exit from 0.5 mV of its value before it, worse sign
*   pm_light_deg     the buffer's phase margin with its own decoupling alone (the plates' gates open: the phase
*                    gaps), by the stab bench's method (Blackman at VCM, XM2's gate transconductance cancelled)
*   fu_light_mhz     the unity-gain frequency in that case
* Each figure comes from a measure that ran; a missing one stops the deck with quit 1.
.include corner.spice
.include build/xschem/bias.spice
.include build/xschem/vcmbuf.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg
vpd pd 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
xbias vdd 0 ibias pd vbn vcn vcp vbp vref bias_ok bias
xvcm vddb 0 vref vbn vcn pd vcm vcmbuf

.subckt tg a b g gb vdd vss wn=2
* lvt transmission gate as in the cells: nfet W = wn at L 0.15, pfet 2 wn at L 0.35
xn a g b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W={2*wn} nf=1 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
.ends
.subckt grp vcm g gb vdd vss wn=2 n=1
* n plate units through one gate of W wn, far plate at ground
xs vcm b g gb vdd vss tg wn={wn}
xc b 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={n}
.ends
.subckt side vcm g gb vdd vss
xcin vcm g gb vdd vss grp wn=1 n=2
xcr2 vcm g gb vdd vss grp wn=4 n=48
xcr1 vcm g gb vdd vss grp wn=2 n=24
xcx21 vcm g gb vdd vss grp wn=4 n=24
xbu vcm g gb vdd vss grp wn=4 n=1
xgrp vcm g gb vdd vss grp wn=15.2 n=38
xyq vcm g gb vdd vss grp wn=24 n=49
xyg vcm g gb vdd vss grp wn=38 n=38
.ends
* the plates' gates: on (phase 2 held); opened for the light-load loop
vg g 0 {vdd}
vgb gb 0 0
xsp vcm g gb vdd 0 side
xsn vcm g gb vdd 0 side
xcmfb vcm g gb vdd 0 grp wn=1.68 n=16

* charge events into VCM
ievt 0 vcm dc 0 pwl(0 0 25u 0 25.0005u 100u 25.0095u 100u 25.01u 0 32u 0 32.0005u -100u 32.0095u -100u 32.01u 0)
* loop measurement, as in the stab bench: AC current into VCM, and a VCCS that cancels XM2's gate transconductance
ivcm 0 vcm dc 0 ac 0
evh vh1 0 vcm 0 1
rvh vh1 vh2 1
cvh vh2 0 1
gvcm xvcm.tail vcm vh1 vh2 0

.control
set num_threads=1
set noaskquit
let bad = 0
* ---- power-down: the operating point at t = 0 (PD high, IBIAS on) ----
op
let ipd = -1e9*i(vddb)
let vddv = v(vdd)
set vddvs = "$&vddv"
let vpdm = 1000*v(vcm)
set ipdv = "$&ipd"
set vpdv = "$&vpdm"
* ---- start-up, settled point, charge events ----
tran 1n 40u 0 5n
if length(time) < 100
  echo vcmbuf_char: ERROR transient failed
  quit 1
end
let vfin = -1
let rfin = -1
let vpre = -1
let iqa = 1
let h1 = -1
let h2 = -1
meas tran vfin find v(vcm) at=24.9u
meas tran rfin find v(vref) at=24.9u
meas tran vpre find v(vcm) at=20u
meas tran iqa avg i(vddb) from=20u to=24.9u
meas tran h1 find v(vcm) at=25.25u
meas tran h2 find v(vcm) at=32.25u
if vfin < 0 | rfin < 0 | vpre < 0 | iqa > 0 | h1 < 0 | h2 < 0
  echo vcmbuf_char: ERROR no settled point
  quit 1
end
if abs(vfin - vpre) > 0.5e-3
  echo vcmbuf_char: ERROR VCM still moving at 20 to 24.9 us, no final value
  let bad = 1
end
let err = abs(v(vcm) - vfin)
let rerr = abs(v(vref) - rfin)
* last time before 24.9 us that VCM (VREF) was more than 5 mV from its final value
let late = (time lt 24.9u) & (err gt 5e-3)
let tst = vecmax(late*time) - 5u
let rlate = (time lt 24.9u) & (rerr gt 5e-3)
let tsr = vecmax(rlate*time) - 5u
* events: error against the settled value, each in its own window
let w1 = (time gt 25u) & (time lt 31.9u)
let w2 = (time gt 32u) & (time lt 39.9u)
let pk1 = vecmax(w1*err)
let pk2 = vecmax(w2*err)
let rc1 = vecmax(w1*(err gt 0.5e-3)*time) - 25u
let rc2 = vecmax(w2*(err gt 0.5e-3)*time) - 32u
let pkv = 1000*max(pk1, pk2)
let hv = 1000*max(abs(h1 - vfin), abs(h2 - vfin))
let rcv = 1e9*max(rc1, rc2)
let iqv = -1e6*iqa
let offv = 1000*(vfin - rfin)
let tstv = 1e6*tst
let tsrv = 1e6*tsr
if tst < 0 | tsr < 0 | rc1 < 0 | rc2 < 0
  echo vcmbuf_char: ERROR a window held no point
  let bad = 1
end
set tstvv = "$&tstv"
set tsrvv = "$&tsrv"
set iqvv = "$&iqv"
set offvv = "$&offv"
set pkvv = "$&pkv"
set hvv = "$&hv"
set rcvv = "$&rcv"
* ---- the loop with the decoupling alone (plates' gates open), after PD has fallen ----
alter @vpd[pwl] = [ 0 0 1u 0 ]
alter @vg[dc] = 0
alter @vgb[dc] = $vddvs
op
let gm2 = @m.xvcm.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
if gm2 < 1e-5
  echo vcmbuf_char: ERROR no transconductance read from XM2
  quit 1
end
set gm2v = "$&gm2"
alter @ivcm[acmag] = 1
ac dec 40 1e4 1e10
let zv = v(vcm)
set plzv = $curplot
alter @gvcm[gain] = $gm2v
ac dec 40 1e4 1e10
let tv = v(vcm)/{$plzv}.zv - 1
let tv_db = db(tv)
let tv_ph = 180/pi*cph(tv)
let fuv = -1
let phv = -1000
meas ac fuv when tv_db=0 fall=1
meas ac phv find tv_ph at=fuv
if fuv < 0 | phv < -999
  echo vcmbuf_char: ERROR light-load loop: no unity-gain crossing
  quit 1
end
let pml = 180 + phv
let ful = fuv/1e6
if bad > 0
  echo vcmbuf_char: ERROR a measure failed, no figures printed
  quit 1
end
echo idd_pd_na = $ipdv
echo vcm_pd_mv = $vpdv
echo startup_us = $tstvv
echo vref_startup_us = $tsrvv
echo iq_ua = $iqvv
echo offset_mv = $offvv
echo evt_peak_mv = $pkvv
echo evt_half_mv = $hvv
echo evt_recover_ns = $rcvv
echo pm_light_deg = $&pml
echo fu_light_mhz = $&ful
quit 0
.endc
.end
