* ota_gain: the OTA's DC gain over its output swing, at the bias block's and the VCM buffer's levels
* The OTA with phase 2 held (P2 = VDD, P1 = VSS, its CMFB refresh capacitors on VCM and VBN), each output
* loaded by 2 pF. Each output is held at VCM +- vd/2 by a DC-only loop: a 1 GH inductor from the output,
* through an offset source of +-vd/2, to the opposite input, whose far side is an AC ground (1 F), so at
* DC the OTA closes its own loop with vd of differential offset and at 1 Hz it runs open loop (the
* inductor is 6 GOhm there, a thousand times the output resistance). The CMFB control node is held by a
* DC-only path (1 GH) where the switched CMFB settles (CMC - Vocm = VBN - VCM), as in the stab bench.
* Gain = vout_dm / vin_dm at 1 Hz, far below the dominant pole (a few kHz at 80 dB with 2 pF), so the DC
* gain; the 10 kHz figure that ota_char once read sits above that pole once the gain passes about 70 dB.
* vd = -0.8 to +0.8 V differential in 0.1 V steps (+-0.4 V a side, 17 points). Prints gain_min_db, the
* least of them; it aborts if a point's DC output is more than 10 mV from its target or a measure fails.

* the sign-off tool supplies vdd, the models of the corner and the cells (signoff sim signoff/sharne.toml ota_gain)
vdd vdd 0 {vdd}
vss vss 0 0
* bench current reference into the bias block, through a PMOS-like 10 MOhm source impedance
ibias vdd ibias 10u
ribias vdd ibias 10meg
vpd pd 0 0
xbias vdd vss ibias pd vbn vcn vcp vbp vref bias_ok bias
xvcm vdd vss vref vbn vcn pd vcm vcmbuf
* starting guesses for the bias nodes (the operating point is found from them; nothing is forced)
.nodeset v(vbn)=0.65 v(vcn)=1.0 v(vcp)=0.85 v(vbp)=0.63 v(vref)={vdd/2} v(vcm)={vdd/2}

* phase 2 held
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp1 p1 0 0
vp1b p1b 0 {vdd}
xa vdd vss inp inn outp outn vcm vbn vcn vcp vbp p1 p1b p2 p2b ota
clp outp 0 2p
cln outn 0 2p
* DC-only loops: OUTP - vd/2 to INN, OUTN + vd/2 to INP
vshp outp fp dc 0
vshn outn fn dc 0
lfp fp ln 1e9
lfn fn lp 1e9
cgp lp 0 1
cgn ln 0 1
vacp inp lp dc 0 ac 0.5
vacn inn ln dc 0 ac -0.5
* CMFB control node held at the switched CMFB's settle point (DC only)
bsr sr 0 v = v(vbn) + (v(outp) + v(outn))/2 - v(vcm)
lsr sr xa.cmc 1e9

.control
set num_threads=1
set noaskquit
* accumulators before the first analysis, so they live in the constants plot that every plot sees
let bad = 0
let gmin = 1000
let vdmin = 0
let npts = 0
let vdo = 0
let vdc = 0
let cmo = 0
let g = 0
op
if abs(v(vcm) - v(vref)) > 0.02
  echo ota_gain: ERROR operating point: the VCM buffer is not following VREF
  let bad = 1
end
if v(bias_ok) < v(vdd)/2
  echo ota_gain: ERROR operating point: BIAS_OK is low
  let bad = 1
end
echo vcm = $&v(vcm) vbn = $&v(vbn) vcn = $&v(vcn) vcp = $&v(vcp) vbp = $&v(vbp)
foreach vd -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
  alter @vshp[dc] = $vd/2
  alter @vshn[dc] = -$vd/2
  * DC point: the outputs must sit at VCM +- vd/2
  op
  let vdo = v(outp) - v(outn)
  let vdc = abs(vdo - $vd)
  let cmo = (v(outp) + v(outn))/2 - v(vcm)
  ac lin 3 0.9 1.1
  let gv = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  let g = -1000
  meas ac g find gv at=1
  if g < -999
    echo ota_gain: ERROR gain measure failed at vd = $vd V
    let bad = 1
  else
    echo gain vd $vd V: $&g dB (vout_dm $&vdo V, output CM - VCM $&cmo V)
    if vdc > 0.01
      echo ota_gain: ERROR the DC loop did not hold the output at vd = $vd V
      let bad = 1
    end
    let npts = npts + 1
    if g < gmin
      let gmin = g
      let vdmin = $vd
    end
  end
end
if bad > 0 | npts < 17 | gmin > 999
  echo ota_gain: ERROR a measure failed, no figure printed
  quit 1
end
echo least gain at vd = $&vdmin V
echo gain_min_db = $&gmin
quit 0
.endc
.end
