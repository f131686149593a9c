Sharne switches: least on-conductance of each kind of switch over its signal range, and its time constant (F6)
* Every switch of the modulator as the leaf netlists draw it (sc1, sc2, tune_array, ota), one of each kind,
* its gates at the rails as clkgen and the logic drive them (NMOS gate VDD, PMOS gate 0), bulks at the
* rails. A .dc sweep moves both terminals of every switch together across its range with 1 mV between
* them; the on-conductance is that current over 1 mV.
* Ranges. Plates that carry u: 0 to VDD, the DAC's full scale (u itself spans about 0.33 to 1.38 V at
* -6 dBFS, F6). States, virtual grounds, top plates, sum nodes and VCM: VCM +- 0.45 V, the OTA's linear swing
* (+-0.4 V a side) and some margin; F6 finds the states within 0.57 to 1.15 V. The top-plate and sum-node
* switches to VCM are judged over the same range, though they settle at VCM. The NMOS-only virtual-ground
* switches: VCM +- 0.1 V. A virtual ground is an OTA input, held at VCM by the top plates' reset and the
* loop; a branch's step lifts it for a few ns at the phase's start, but its settling tail, which is what
* the switch's RC sets, ends at VCM. (At VCM + 0.45 V an lvt NMOS with its gate at 1.71 V has almost no
* overdrive: it is not meant to carry a state.) The DAC's rail switches carry only their rail, where the
* plate settles: each is judged there (VDD for the pull-up, 0 for the pull-down).
* Time constants: tau = C/g_min with C the MIM capacitance on the node the switch drives, counted in units
* from the netlists (one unit cap_mim_m3_1 W = L = 5 um; its value at this corner from the kit's parameters:
* 53.0 fF at nominal cap, 61.3 fF at high cap). Junctions and wiring on these nodes add a few per cent.
* Where the path from a source to the capacitors runs through switches in series the kind is that path:
* the CMFB's refresh pair, whose conductance is the series one, and the two banks, whose sign and bus
* switches carry the whole bank and each group switch its own group (g_min is the sign and bus pair's;
* tau is the path's Elmore sum).
* Top and bottom plates settle through their switches in series: a branch's Elmore time constant is the
* sum of its top-plate switch's tau (with the node's whole capacitance) and its own bottom switch's.
* Prints g_min_us_<kind>, tau_ns_<kind> and tau_ns_max; aborts if any switch fails to conduct.
*
* the sign-off tool supplies vdd, the models of the corner and the cells

.param vcm={vdd/2}
* one MIM unit, W = L = 5 um, at this corner (the kit's model: area times sw_cap_mim_ca)
.param cu={sw_cap_mim_ca*(5 + sw_cap_mim_dw*1e6)*(5 + sw_cap_mim_dw*1e6)}

Vdd vdd 0 {vdd}
Vss vss 0 0
* s sweeps 0 to 1: plates at s*VDD, states at VCM - 0.45 V + 0.9 V*s, virtual grounds at VCM - 0.1 V + 0.2 V*s
Vs s 0 0
Epl pl 0 s 0 {vdd}
Bst st 0 V = {vcm} - 0.45 + 0.9*v(s)
Bvg vg 0 V = {vcm} - 0.1 + 0.2*v(s)
Vcu cu 0 {cu}
* each switch (or path) has one end at its range's voltage and the other 1 mV above it through its probe
* source Vm<kind>, whose current is the switch's

* ---- u: sc1's input switch (Cin 2 units); the same gate sets sc1's input and DAC plates to VCM ----
Vmu bu pl 1m
XMun bu vdd pl vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup bu vss pl vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- tg2: n 2 / p 4 um gates on the 24-unit plates (Cr1 in tune_array; Cr2 and Cx12 in sc2), v1, v2 or VCM ----
Vmtg2 btg2 st 1m
XMtg2n btg2 vdd st vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtg2p btg2 vss st vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- tg4: n 4 / p 8 um gates on Cx21's plates (24 units, tune_array), v2 or VCM ----
Vmtg4 btg4 st 1m
XMtg4n btg4 vdd st vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtg4p btg4 vss st vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- bank: the 2|a| bank's path from v1: sign switch (n 4 / p 8) and bus switch (4 / 8) in series to the
*      bus and all 38 + 1 units, then a group switch (G2: 4.4 / 8.8 with its 11 units; every group is sized
*      in proportion to its units). Its tau is the path's Elmore sum, 39 units on the pair and 11 on G2 ----
Vmbank bbk st 1m
XMbk1n bbk vdd bk1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbk1p bbk vss bk1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbk2n bk1 vdd st vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbk2p bk1 vss st vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vmbankg bbg st 1m
XMbk3n bbg vdd st vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.4 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMbk3p bbg vss st vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8.8 nf=1 ad=2.552 as=2.552 pd=18.18 ps=18.18

* ---- sumq: the sum network's Cyq plate switch (n 12 / p 24 um, 48 units), v2 or VCM ----
Vmsumq bsq st 1m
XMsqn bsq vdd st vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMsqp bsq vss st vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ---- sumbank: the |a| bank's path from v1: sign switch (16 / 32) and bus switch (12 / 24) in series to
*      38 + 1 units, then a group switch (YG2: 11 / 22 with its 11 units; in proportion), Elmore as bank ----
Vmsumbank bsb st 1m
XMsb1n bsb vdd sb1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMsb1p bsb vss sb1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMsb2n sb1 vdd st vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMsb2p sb1 vss st vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
Vmsumbankg bsg st 1m
XMsb3n bsg vdd st vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMsb3p bsg vss st vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=22 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58

* ---- top1: sc1's top plates to VCM in phase 1 (n 4 / p 8 um), TOP1 with 91 units (Cin 2, Cdac 2, Cr1 24,
*      Cx21 24, the bank 38 and its bus unit 1) ----
Vmtop1 bt1 st 1m
XMt1n bt1 vdd st vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt1p bt1 vss st vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- top2: sc2's top plates to VCM in phase 1 (n 2 / p 4 um), TOP2 with 48 units (Cr2, Cx12) ----
Vmtop2 bt2 st 1m
XMt2n bt2 vdd st vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2p bt2 vss st vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- sumrst: the sum nodes to VCM in phase 1 (n 2 / p 4 um), each sum node with 87 units ----
Vmsumrst bsr st 1m
XMsrn bsr vdd st vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsrp bsr vss st vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- vg1: sc1's virtual-ground switch, nfet_01v8_lvt W = 8 um, TOP1 (91 units) to OTA1's input ----
Vmvg1 bv1 vg 1m
XMv1 bv1 vdd vg vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- vg2: sc2's virtual-ground switch, nfet_01v8_lvt W = 4 um, TOP2 (48 units) to OTA2's input ----
Vmvg2 bv2 vg 1m
XMv2 bv2 vdd vg vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- dacup: the DAC plate's pull-up to VDD, pfet_01v8_hvt W = 1 um, gate at 0; Cdac 2 units ----
Vmdacup vdd bdu 1m
XMdu bdu vss vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- dacdn: the DAC plate's pull-down to VSS, nfet_01v8 W = 0.5 um, gate at VDD; Cdac 2 units ----
Vmdacdn bdd vss 1m
XMdd bdd vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- rst: the integrators' reset switches (n 1 / p 2 um, RST and RSTB), each output to its input across
*      Cf (24 units) ----
Vmrst brs st 1m
XMrsn brs vdd st vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsp brs vss st vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- cmfb: the OTA's switched-capacitor CMFB (n 0.42 / p 0.42 um): each 4-unit refresh capacitor is charged
*      in phase 2 through two switches in series (to VCM and to VBN), so the kind is that pair ----
Vmcmfb bcf st 1m
XMcf1n bcf vdd cf1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcf1p bcf vss cf1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcf2n cf1 vdd st vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcf2p cf1 vss st vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
set noaskquit
* units of capacitance on the node each kind drives (from the netlists)
let n_u = 2
let n_tg2 = 24
let n_tg4 = 24
let n_bank = 39
let n_sumq = 48
let n_sumbank = 39
let n_top1 = 91
let n_top2 = 48
let n_sumrst = 87
let n_vg1 = 91
let n_vg2 = 48
let n_dacup = 2
let n_dacdn = 2
let n_rst = 24
let n_cmfb = 4
* the range each kind carries: 0 plates (0 to VDD), 1 states (VCM +- 0.45 V), 2 virtual grounds
* (VCM +- 0.1 V), 3 VDD, 4 ground
let r_u = 0
let r_tg2 = 1
let r_tg4 = 1
let r_bank = 1
let r_sumq = 1
let r_sumbank = 1
let r_top1 = 1
let r_top2 = 1
let r_sumrst = 1
let r_vg1 = 2
let r_vg2 = 2
let r_dacup = 3
let r_dacdn = 4
let r_rst = 1
let r_cmfb = 1
* units on a bank's group switch (the other kinds have none)
let ng_u = 0
let ng_tg2 = 0
let ng_tg4 = 0
let ng_bank = 11
let ng_sumq = 0
let ng_sumbank = 11
let ng_top1 = 0
let ng_top2 = 0
let ng_sumrst = 0
let ng_vg1 = 0
let ng_vg2 = 0
let ng_dacup = 0
let ng_dacdn = 0
let ng_rst = 0
let ng_cmfb = 0
dc vs 0 1 0.01
if length(v(s)) <> 101
  echo switches: ERROR the sweep did not run
  quit 1
end
let unit = v(cu)[0]
if unit < 40e-15 | unit > 80e-15
  echo switches: ERROR unit capacitance $&unit F out of range
  quit 1
end
let unit_ff = unit*1e15
echo MIM unit at this corner: $&unit_ff fF
let taumax = 0
foreach kind u tg2 tg4 bank sumq sumbank top1 top2 sumrst vg1 vg2 dacup dacdn rst cmfb
  let g = 0*v(s) - 1
  let g = abs(i(vm{$kind}))/1e-3
  let gmin = vecmin(g)
  if gmin <= 0
    echo switches: ERROR no conductance for $kind
    quit 1
  end
  * where the least conductance falls: the voltage of the sweep's node
  let j = 0
  let jmin = 0
  while j < length(g)
    if g[j] < g[jmin]
      let jmin = j
    end
    let j = j + 1
  end
  let rk = r_{$kind}
  let vat = v(pl)[jmin]
  if rk = 1
    let vat = v(st)[jmin]
  end
  if rk = 2
    let vat = v(vg)[jmin]
  end
  if rk = 3
    let vat = v(vdd)[0]
  end
  if rk = 4
    let vat = 0
  end
  let gus = gmin*1e6
  let nu = n_{$kind}
  let tau = nu*unit/gmin*1e9
  let nug = ng_{$kind}
  if nug > 0
    let gg = 0*v(s) - 1
    let gg = abs(i(vm{$kind}g))/1e-3
    let ggmin = vecmin(gg)
    if ggmin <= 0
      echo switches: ERROR no conductance for the group switch of $kind
      quit 1
    end
    let tau = tau + nug*unit/ggmin*1e9
  end
  echo $kind: least conductance $&gus uS at $&vat V with $&nu units tau $&tau ns
  echo g_min_us_{$kind} = $&gus
  echo tau_ns_{$kind} = $&tau
  if tau > taumax
    let taumax = tau
  end
end
echo tau_ns_max = $&taumax
quit 0
.endc
.end
