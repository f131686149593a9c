Sharne array_coupling: parasitic coupling from V1P/N and V2P/N onto the top plates and sum nodes of the tuning array
* The drawn array (its extracted netlist, capacitance only) with every switch off: clocks low, their complements
* high, the thermometer code 0 (so groups 1..4 stay parked at VCM) and the sign state SAP low, SAN high. Every
* port is held at a DC level (rails, VCM) with no AC except the aggressor's.
*
* What the figure includes: every path from the aggressor (V1P, V1N, V2P or V2N, 1 V AC in turn) to the victim
* (TOP1P, TOP1N, SUMP, SUMN, each at AC ground through its source) once the 26 bottom-plate nodes are held at
* AC ground too (sources on the internal nodes, xdut.br1p and so on). In operation one of its switches always
* drives a bottom plate; left floating here, a plate would carry the switch's off-state coupling onto its top
* plate through the whole unit capacitance, which the schematic has too and which is no parasitic. So the figure
* is the wiring's own coupling: wire to wire, and through the sign nodes and thermometer complements.
* C = |I| / (2 pi f V) at f = 1 MHz, where the array's conductances play no part (no DC path joins an aggressor
* to a victim).
*
* Checks that make a missing piece fail (exit 1, no figure): each analysis must run, and each bottom-plate tie,
* driven alone, must see at least half a unit (25 fF) on the top nodes, so a tie on a node the netlist lacks is
* caught. Printed: coupling_ff_max (the row), the largest of the 16 couplings; and for the datasheet each top
* node's total capacitance with everything else at AC ground (top1p_total_ff ...).

.param vcm={vdd/2}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vcm}
* aggressors
Va_v1p V1P 0 dc {vcm} ac 0
Va_v1n V1N 0 dc {vcm} ac 0
Va_v2p V2P 0 dc {vcm} ac 0
Va_v2n V2N 0 dc {vcm} ac 0
* victims, through their current probes
Vt_top1p TOP1P 0 dc {vcm} ac 0
Vt_top1n TOP1N 0 dc {vcm} ac 0
Vt_sump SUMP 0 dc {vcm} ac 0
Vt_sumn SUMN 0 dc {vcm} ac 0
* Cf1's top plates (the OTA's virtual grounds)
Vgp VGP 0 {vcm}
Vgn VGN 0 {vcm}
* clocks low, complements high; code 0; sign: SAP low, SAN high
Vp1 P1 0 0
Vp1b P1B 0 {vdd}
Vp1d P1D 0 0
Vp1db P1DB 0 {vdd}
Vp2d P2D 0 0
Vp2db P2DB 0 {vdd}
Vsap SAP 0 0
Vsan SAN 0 {vdd}
Vt3 T3 0 0
Vt2 T2 0 0
Vt1 T1 0 0
Vt0 T0 0 0
Xdut VDD VSS VCM V1P V1N V2P V2N VGP VGN TOP1P TOP1N SUMP SUMN T3 T2 T1 T0 SAP SAN P1 P1B P1D P1DB P2D P2DB tune_array
* the bottom plates at AC ground (cell 1: Cr1, Cx21, the 2|a| bank's bus and groups; sum: Cyq, the y bank)
Vb_br1p xdut.br1p 0 dc {vcm} ac 0
Vb_bxn xdut.bxn 0 dc {vcm} ac 0
Vb_bp xdut.bp 0 dc {vcm} ac 0
Vb_g1p xdut.g1p 0 dc {vcm} ac 0
Vb_g2p xdut.g2p 0 dc {vcm} ac 0
Vb_g3p xdut.g3p 0 dc {vcm} ac 0
Vb_g4p xdut.g4p 0 dc {vcm} ac 0
Vb_br1n xdut.br1n 0 dc {vcm} ac 0
Vb_bxp xdut.bxp 0 dc {vcm} ac 0
Vb_bn xdut.bn 0 dc {vcm} ac 0
Vb_g1n xdut.g1n 0 dc {vcm} ac 0
Vb_g2n xdut.g2n 0 dc {vcm} ac 0
Vb_g3n xdut.g3n 0 dc {vcm} ac 0
Vb_g4n xdut.g4n 0 dc {vcm} ac 0
Vb_yqp xdut.yqp 0 dc {vcm} ac 0
Vb_ybp xdut.ybp 0 dc {vcm} ac 0
Vb_yg1p xdut.yg1p 0 dc {vcm} ac 0
Vb_yg2p xdut.yg2p 0 dc {vcm} ac 0
Vb_yg3p xdut.yg3p 0 dc {vcm} ac 0
Vb_yg4p xdut.yg4p 0 dc {vcm} ac 0
Vb_yqn xdut.yqn 0 dc {vcm} ac 0
Vb_ybn xdut.ybn 0 dc {vcm} ac 0
Vb_yg1n xdut.yg1n 0 dc {vcm} ac 0
Vb_yg2n xdut.yg2n 0 dc {vcm} ac 0
Vb_yg3n xdut.yg3n 0 dc {vcm} ac 0
Vb_yg4n xdut.yg4n 0 dc {vcm} ac 0

.control
set num_threads=1
* fF per A of probe current at 1 V and 1 MHz
let kf = 1e15/(2*pi*1e6)
set kf = "$&kf"
set bad = 0
set nruns = 0

* each tie alone: its plates must show on the top nodes
foreach t br1p bxn bp g1p g2p g3p g4p br1n bxp bn g1n g2n g3n g4n yqp ybp yg1p yg2p yg3p yg4p yqn ybn yg1n yg2n yg3n yg4n
  alter vb_$t acmag=1
  destroy all
  let okac = 0
  ac lin 1 1meg 1meg
  let okac = length(frequency)
  if okac = 1
    let cp = $kf*(mag(i(vt_top1p)) + mag(i(vt_top1n)) + mag(i(vt_sump)) + mag(i(vt_sumn)))
    if cp < 25
      echo "array_coupling: tie $t sees $&cp fF on the top nodes: no such node in the netlist?"
      set bad = 1
    end
    let nr = $nruns + 1
    set nruns = "$&nr"
  else
    echo "array_coupling: the AC analysis failed (tie $t)"
    set bad = 1
  end
  alter vb_$t acmag=0
end

* each aggressor in turn, every victim
set cmax = 0
foreach a v1p v1n v2p v2n
  alter va_$a acmag=1
  destroy all
  let okac = 0
  ac lin 1 1meg 1meg
  let okac = length(frequency)
  if okac = 1
    foreach v top1p top1n sump sumn
      let cc = $kf*mag(i(vt_$v))
      echo "coupling $a -> $v: $&cc fF"
      if cc > $cmax
        set cmax = "$&cc"
      end
    end
    let nr = $nruns + 1
    set nruns = "$&nr"
  else
    echo "array_coupling: the AC analysis failed (aggressor $a)"
    set bad = 1
  end
  alter va_$a acmag=0
end

* each victim's own total, everything else at AC ground
foreach v top1p top1n sump sumn
  alter vt_$v acmag=1
  destroy all
  let okac = 0
  ac lin 1 1meg 1meg
  let okac = length(frequency)
  if okac = 1
    let ct = $kf*mag(i(vt_$v))
    set total_$v = "$&ct"
    let nr = $nruns + 1
    set nruns = "$&nr"
  else
    echo "array_coupling: the AC analysis failed (total of $v)"
    set bad = 1
  end
  alter vt_$v acmag=0
end

if $nruns < 34
  set bad = 1
end
if $bad > 0
  echo "array_coupling: a check failed ($nruns of 34 analyses ran); no figure"
  quit 1
end
echo "top1p_total_ff = $total_top1p"
echo "top1n_total_ff = $total_top1n"
echo "sump_total_ff = $total_sump"
echo "sumn_total_ff = $total_sumn"
echo "coupling_ff_max = $cmax"
quit 0
.endc
.end
