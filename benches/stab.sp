* stab: phase margin of each OTA in its delay cell's phase-2 (charge transfer) feedback, differential and common mode,
* and of the VCM buffer with the plates that phase 2 puts on VCM
* Cell 1: Cf1 = 24 units a side, ~90 units in all on the virtual-ground node, 0.2 pF wiring at each output.
* Cell 2: Cf2 = 24 units a side, ~50 units in all on the virtual-ground node, 0.2 pF wiring at each output.
* Unit: cap_mim_m3_1 W=5 L=5. Phase 2 static: P2 = VDD, P1 = VSS (the OTA's CMFB refresh capacitors sit on VCM/VBN).
* Differential loop: Middlebrook double injection (voltage and current, equivalent to Tian's method) at the OTA inputs,
*   antisymmetric on the two sides; T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Common-mode loop: return ratio of the CMFB sinks from Blackman's impedance relation at the CMFB control node xotaN.cmc:
*   Z_cl = Z_dead/(1 + T) (the short-circuit return ratio is zero there: a grounded control node drives no sink current);
*   Z_dead is taken with the sinks' drains held at AC ground (capacitors that are open at DC), so T_cm = Z_dead/Z_cl - 1.
*   (A series break of that node is impossible from outside the cell, since only kit devices stand inside it.)
* DC point: 1 MH inductors from each output to the far side of its Cf (open in the AC band, DC unity feedback) and a DC-only
*   path that holds the control node where the switched CMFB settles (CMC - Vocm = VBN - VCM); both are open above 10 kHz.
* VCM buffer (vcmbuf): the divider's VREF drives it, and its output VCM drives everything on VCM here: the OTAs'
*   CMFB sampling capacitors (inside the OTAs, phase 2), the cells' plates in cell_load, and the rest of what phase 2
*   at code 4 puts on VCM (the most: every tuning group deselected) in vcm_plates, each through its own lvt gate.
*   Loop gain by Blackman's impedance relation at VCM: Z_vcm = Z_dead (1 + T_sc)/(1 + T). The reference element is
*   XM2's gate transconductance (VCM's only path back into the loop); with VCM shorted it is dead, so T_sc = 0, and
*   T = Z_dead/Z_vcm - 1. Z_dead is taken with that transconductance cancelled by a VCCS of -gm2 (gm2 from the
*   operating point) between XM2's drain (VCM) and source (xvcm.tail), controlled by VCM's AC voltage only.
*   Cross-check, echoed only: the closed-loop response H from VREF, T ~ H/(1 - H) (a follower).
* Prints pm_dm_deg and pm_cm_deg, the worst of the two OTAs, and pm_vcm_deg; aborts with an error if any measure fails.

* the sign-off tool supplies vdd, the models of the corner and the cells (signoff sim signoff/sharne.toml stab)
.param nin1=66 nin2=26 ncf=24

vdd vdd 0 {vdd}
vss vss 0 0
* bench current reference into the bias block, through a PMOS-like 10 MOhm source impedance
ibias vdd ibias 10u
ribias vdd ibias 10meg
vpd pd 0 0
xbias vdd vss ibias pd vbn vcn vcp vbp vref bias_ok bias
* the VCM buffer; vrin (0 V) lets the cross-check drive its input
vrin vrefin vref dc 0 ac 0
xvcm vdd vss vrefin vbn vcn pd vcm vcmbuf
* starting guesses for the bias nodes (the operating point is found from them; nothing is forced)
.nodeset v(vbn)=0.65 v(vcn)=1.0 v(vcp)=0.85 v(vbp)=0.63 v(vref)={vdd/2} v(vcm)={vdd/2}
* phase 2 held: P2 high, P1 low (through 100 Ohm, the clock driver's impedance)
vp2 p2s 0 {vdd}
rp2 p2s p2 100
vp2b p2bs 0 0
rp2b p2bs p2b 100
vp1 p1s 0 0
rp1 p1s p1 100
vp1b p1bs 0 {vdd}
rp1b p1bs p1b 100

.subckt cell_load outp outn inp_x inn_x vcm vss nin=66 ncf=24
* feedback capacitors Cf: OUTP -> INN, OUTN -> INP
xcfp outp inn_x sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={ncf}
xcfn outn inp_x sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={ncf}
* the rest of the switched capacitors on each virtual-ground node, driven plates to VCM through a 500 Ohm switch
xcip inp_x dp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={nin}
rsp dp vcm 500
xcin inn_x dn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={nin}
rsn dn vcm 500
* wiring and switch parasitics at each output
cwp outp vss 0.2p
cwn outn vss 0.2p
* DC-only unity feedback (1 MH: above 10 kHz it is open)
ldp outp inn_x 1e6
ldn outn inp_x 1e6
.ends

.subckt probe_loop inp_x inn_x inp inn
* injection points between the feedback network (a side, inp_x/inn_x) and the OTA inputs (b side, inp/inn)
vtp inp inp_x dc 0 ac 0
vtn inn inn_x dc 0 ac 0
itp 0 inp_x dc 0 ac 0
itn 0 inn_x dc 0 ac 0
.ends

.subckt tg a b g gb vdd vss wn=2
* lvt transmission gate as in the cells: nfet W = wn at L 0.15, pfet 2 wn at L 0.35
xn a g b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W={2*wn} nf=1 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
.ends

.subckt vcm_plates vcm g gb vdd vss
* One side of what phase 2 at code 4 puts on VCM beyond cell_load's plates (cell_load holds 66 of the 89 units
* that cell 1's virtual ground takes from VCM, and 26 of cell 2's 48), each group through its own gate; far plates
* at AC ground (virtual grounds, and the floating sum node taken as ground: the larger load).
* cell 1, the rest of its virtual-ground plates: 23 units on the tuning groups' gates (0.4 um of W a unit)
xs1 vcm b1 g gb vdd vss tg wn=9.2
xc1 b1 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=23
* cell 2, the rest of Cr2 and Cx12: 22 units on one of their W 2 gates
xs2 vcm b2 g gb vdd vss tg wn=2
xc2 b2 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=22
* the comparator's sum network: Cyq (48 units) and the single y unit on W 12 gates, the deselected y groups
* (38 units) on their group gates (1 um of W a unit)
xs3 vcm b3 g gb vdd vss tg wn=12
xc3 b3 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=49
xs4 vcm b4 g gb vdd vss tg wn=38
xc4 b4 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=38
.ends
xvpp vcm p2 p2b vdd vss vcm_plates
xvpn vcm p2 p2b vdd vss vcm_plates
* VCM loop: AC current injection at VCM, and the cancelling VCCS (gain 0 but in the dead run); its control is VCM's
* voltage high-passed at 0.16 Hz, so it carries nothing at the operating point
ivcm 0 vcm dc 0 ac 0
evh vh1 0 vcm 0 1
rvh vh1 vh2 1
cvh vh2 0 1
gvcm xvcm.tail vcm vh1 vh2 0

* ---- OTA 1 in cell 1 ----
xota1 vdd vss inp1 inn1 outp1 outn1 vcm vbn vcn vcp vbp p1 p1b p2 p2b ota
xl1 outp1 outn1 inp1x inn1x vcm vss cell_load nin={nin1} ncf={ncf}
vt1p inp1 inp1x dc 0 ac 0
vt1n inn1 inn1x dc 0 ac 0
it1p 0 inp1x dc 0 ac 0
it1n 0 inn1x dc 0 ac 0
bsrv1 srv1 0 v = v(vbn) + (v(outp1) + v(outn1))/2 - v(vcm)
lsrv1 srv1 xota1.cmc 1e6
icm1 0 xota1.cmc dc 0 ac 0
cdead1p xota1.np 0 1e-21
cdead1n xota1.nn 0 1e-21

* ---- OTA 2 in cell 2 ----
xota2 vdd vss inp2 inn2 outp2 outn2 vcm vbn vcn vcp vbp p1 p1b p2 p2b ota
xl2 outp2 outn2 inp2x inn2x vcm vss cell_load nin={nin2} ncf={ncf}
vt2p inp2 inp2x dc 0 ac 0
vt2n inn2 inn2x dc 0 ac 0
it2p 0 inp2x dc 0 ac 0
it2n 0 inn2x dc 0 ac 0
bsrv2 srv2 0 v = v(vbn) + (v(outp2) + v(outn2))/2 - v(vcm)
lsrv2 srv2 xota2.cmc 1e6
icm2 0 xota2.cmc dc 0 ac 0
cdead2p xota2.np 0 1e-21
cdead2n xota2.nn 0 1e-21

.control
set num_threads=1
set noaskquit
let pmdm = 1000
let pmcm = 1000
let pmv = 1000
let bad = 0
op
if abs(v(outp1) - v(vcm)) > 0.05 | abs(v(outp2) - v(vcm)) > 0.05
  echo stab: ERROR operating point: outputs not at VCM
  let bad = 1
end
if abs(v(vcm) - v(vref)) > 0.02
  echo stab: ERROR operating point: the VCM buffer is not following VREF
  let bad = 1
end
let gm2 = @m.xvcm.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
if gm2 < 1e-5
  echo stab: ERROR no transconductance read from the VCM buffer's XM2
  let bad = 1
end
set gm2v = "$&gm2"
let vcmoff = 1000*(v(vcm) - v(vref))
echo VCM buffer operating point: VCM - VREF = $&vcmoff mV, gm2 = $&gm2 S
foreach k 1 2
  * run 1: differential voltage injection
  alter @vt{$k}p[acmag] = 0.5
  alter @vt{$k}n[acmag] = -0.5
  ac dec 40 1e4 1e10
  let va = v(inp{$k}x) - v(inn{$k}x)
  let vb = v(inp{$k}) - v(inn{$k})
  let tv = -va/vb
  set plv = $curplot
  alter @vt{$k}p[acmag] = 0
  alter @vt{$k}n[acmag] = 0
  * run 2: differential current injection into the a side
  alter @it{$k}p[acmag] = 0.5
  alter @it{$k}n[acmag] = -0.5
  ac dec 40 1e4 1e10
  * current from the a side into the b side through the probe, differential
  let il = -(i(vt{$k}p) - i(vt{$k}n))
  let id = il - 1
  let ti = -id/il
  alter @it{$k}p[acmag] = 0
  alter @it{$k}n[acmag] = 0
  let tdm = (ti * {$plv}.tv - 1)/({$plv}.tv + ti + 2)
  let tdm_db = db(tdm)
  let tdm_ph = 180/pi*cph(tdm)
  let fu = -1
  let ph = -1000
  meas ac fu when tdm_db=0 fall=1
  meas ac ph find tdm_ph at=fu
  if fu < 0 | ph < -999
    echo stab: ERROR differential loop of OTA $k: no unity-gain crossing
    let bad = 1
  else
    let pm = 180 + ph
    * phase may start near 0 or near -360 after unwrapping; bring it into (-180, 180]
    if pm > 180
      let pm = pm - 360
    end
    echo OTA $k differential: unity-gain $&fu Hz, phase margin $&pm deg
    if pm < pmdm
      let pmdm = pm
    end
  end
  * run 3: common mode, current into the CMFB control node, loop alive
  alter @icm{$k}[acmag] = 1
  ac dec 40 1e4 1e10
  let zcl = v(xota{$k}.cmc)
  set plz = $curplot
  * run 4: the same with the sinks' drains at AC ground (dead loop)
  alter cdead{$k}p 1
  alter cdead{$k}n 1
  ac dec 40 1e4 1e10
  let zd = v(xota{$k}.cmc)
  alter cdead{$k}p 1e-21
  alter cdead{$k}n 1e-21
  alter @icm{$k}[acmag] = 0
  let tcm = zd/{$plz}.zcl - 1
  let tcm_db = db(tcm)
  let tcm_ph = 180/pi*cph(tcm)
  let fuc = -1
  let phc = -1000
  meas ac fuc when tcm_db=0 fall=1
  meas ac phc find tcm_ph at=fuc
  if fuc < 0 | phc < -999
    echo stab: ERROR common-mode loop of OTA $k: no unity-gain crossing
    let bad = 1
  else
    let pmc = 180 + phc
    if pmc > 180
      let pmc = pmc - 360
    end
    echo OTA $k common mode: unity-gain $&fuc Hz, phase margin $&pmc deg
    if pmc < pmcm
      let pmcm = pmc
    end
  end
end
* VCM buffer: run 1, current into VCM with the loop alive
alter @ivcm[acmag] = 1
ac dec 40 1e4 1e10
let zv = v(vcm)
set plzv = $curplot
* run 2, the same with XM2's gate transconductance cancelled (dead loop)
alter @gvcm[gain] = $gm2v
ac dec 40 1e4 1e10
let zvd = v(vcm)
alter @gvcm[gain] = 0
alter @ivcm[acmag] = 0
let tv = zvd/{$plzv}.zv - 1
let tv_db = db(tv)
let tv_ph = 180/pi*cph(tv)
let fuv = -1
let phv = -1000
let tv0 = -1000
meas ac fuv when tv_db=0 fall=1
meas ac phv find tv_ph at=fuv
meas ac tv0 find tv_db at=1e4
if fuv < 0 | phv < -999 | tv0 < -999
  echo stab: ERROR VCM buffer loop: no unity-gain crossing
  let bad = 1
else
  let pmv = 180 + phv
  if pmv > 180
    let pmv = pmv - 360
  end
  echo VCM buffer: loop gain $&tv0 dB at 10 kHz, unity-gain $&fuv Hz, phase margin $&pmv deg
end
* cross-check: closed-loop response from VREF, T ~ H/(1 - H)
alter @vrin[acmag] = 1
ac dec 40 1e4 1e10
alter @vrin[acmag] = 0
let hv = v(vcm)/v(vrefin)
let th = hv/(1 - hv)
let th_db = db(th)
let th_ph = 180/pi*cph(th)
let fuh = -1
let phh = -1000
meas ac fuh when th_db=0 fall=1
meas ac phh find th_ph at=fuh
if fuh > 0 & phh > -999
  let pmh = 180 + phh
  echo VCM buffer cross-check from the closed-loop response: unity-gain $&fuh Hz, phase margin $&pmh deg
end
if bad > 0 | pmdm > 999 | pmcm > 999 | pmv > 999
  echo stab: ERROR a measure failed, no figures printed
  quit 1
end
echo pm_dm_deg = $&pmdm
echo pm_cm_deg = $&pmcm
echo pm_vcm_deg = $&pmv
quit 0
.endc
.end
