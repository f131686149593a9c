* stab: phase margin of each OTA in its delay cell's phase-2 (charge transfer) feedback, differential and common mode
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
* Prints pm_dm_deg and pm_cm_deg, the worst of the two OTAs; aborts with an error if any measure fails.

* the sign-off tool supplies vdd, the models of the corner and the cells (signoff sim signoff/sharne.toml stab)
.param nin1=66 nin2=26 ncf=24

vdd vdd 0 {vdd}
vss vss 0 0
* bench current reference into the bias block, through a PMOS-like 10 MOhm source impedance
ibias vdd ibias 10u
ribias vdd ibias 10meg
vpd pd 0 0
xbias vdd vss ibias pd vbn vcn vcp vbp vcm bias_ok bias
* starting guesses for the bias nodes (the operating point is found from them; nothing is forced)
.nodeset v(vbn)=0.65 v(vcn)=1.0 v(vcp)=0.85 v(vbp)=0.63 v(vcm)={vdd/2}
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
let bad = 0
op
if abs(v(outp1) - v(vcm)) > 0.05 | abs(v(outp2) - v(vcm)) > 0.05
  echo stab: ERROR operating point: outputs not at VCM
  let bad = 1
end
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
if bad > 0 | pmdm > 999 | pmcm > 999
  echo stab: ERROR a measure failed, no figures printed
  quit 1
end
echo pm_dm_deg = $&pmdm
echo pm_cm_deg = $&pmcm
quit 0
.endc
.end
