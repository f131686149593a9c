* ota_char: OTA characterisation - supply current, then a clocked Longo-cell transient (cell 1 loads) for SC-CMFB
* start-up, output common mode, phase-2 settling of a 0.8 V differential step and phase-1 recovery after the next
* stage's sampling capacitors connect. Unit capacitor: cap_mim_m3_1 W=5 L=5.
* Part A (supply current): the OTA with phase 2 held, outputs held at VCM by 1 MH loops, CMFB node held at its
*   switched steady state by a DC-only path (as in stab.sp); its whole VDD current through vida (core, boost
*   amplifiers and replicas). The DC gain over the output swing is benches/ota_gain.sp (read well below the
*   dominant pole; the 10 kHz figure this part once printed sat above it once the gain passed about 70 dB).
* Part B (transient): real clocks (1 ns edges, 5 ns gaps, 100 Ohm drivers), kit-transistor switches, CMC starts at 0 V.
*   Cell: Cf = 24, Cr = 24 (samples the opposite output in phase 1, dumps in phase 2), Cin = 24 (samples +-0.4 V
*   differential in alternate clocks), 18 more units on each virtual-ground node (90 in all), 102 more units of next-stage
*   sampling capacitors on each output in phase 1 (126 with Cr), reset to VCM in phase 2.
.param vdd=1.8
.include build/xschem/ota.spice
.include build/xschem/bias.spice
.include build/xschem/vcmbuf.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param tck=500n
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
ribias vdd ibias 10meg
vpd pd 0 0
xbias vdd vss ibias pd vbn vcn vcp vbp vref bias_ok bias
xvcm vdd vss vref vbn vcn pd vcm vcmbuf
* starting guesses for the bias nodes (the operating point is found from them; nothing is forced)
.nodeset v(vbn)=0.65 v(vcn)=1.0 v(vcp)=0.85 v(vbp)=0.63 v(vcm)={vdd/2}

* ---------- Part A: supply current (ota xa, phase 2 held, its VDD through vida) ----------
vp2a p2a 0 {vdd}
vp2ba p2ba 0 0
vp1a p1a 0 0
vp1ba p1ba 0 {vdd}
vida vdd vdda 0
xa vdda vss ina_p ina_n oa_p oa_n vcm vbn vcn vcp vbp p1a p1ba p2a p2ba ota
cla_p oa_p 0 2p
cla_n oa_n 0 2p
vsha_p oa_p fa_p dc 0
vsha_n oa_n fa_n dc 0
lfa_p fa_p la_n 1e6
lfa_n fa_n la_p 1e6
cga_p la_p 0 1
cga_n la_n 0 1
vaca_p ina_p la_p dc 0 ac 0.5
vaca_n ina_n la_n dc 0 ac -0.5
bsra sra 0 v = v(vbn) + (v(oa_p) + v(oa_n))/2 - v(vcm)
lsra sra xa.cmc 1e6

* ---------- Part B: clocked cell (ota xb) ----------
.subckt tg a b c cb vdd vss
* lvt transmission gate: ~1 kOhm at mid-rail
xn a c b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74
xp a cb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
.ends
* clocks: P1 high in the first half (phase 1), P2 in the second; 5 ns gaps, 1 ns edges; 100 Ohm drivers
vc1 c1s 0 pulse(0 {vdd} 5n 1n 1n {tck/2-12n} {tck})
vc1b c1bs 0 pulse({vdd} 0 5n 1n 1n {tck/2-12n} {tck})
vc2 c2s 0 pulse(0 {vdd} {tck/2+5n} 1n 1n {tck/2-12n} {tck})
vc2b c2bs 0 pulse({vdd} 0 {tck/2+5n} 1n 1n {tck/2-12n} {tck})
rc1 c1s p1 100
rc1b c1bs p1b 100
rc2 c2s p2 100
rc2b c2bs p2b 100
xb vdd vss inp inn outp outn vcm vbn vcn vcp vbp p1 p1b p2 p2b ota
* Cf
xcfp outp inn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=24
xcfn outn inp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=24
* other virtual-ground capacitors (driven plates at VCM through the cell's switches)
xcop inp vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=18
xcon inn vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=18
* Cr: phase 1 samples the opposite output against VCM; phase 2 its sampled plate to VCM and the other to the summing node
xcrp rpa rpb sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=24
xt1 rpa outn p1 p1b vdd vss tg
xt2 rpb vcm p1 p1b vdd vss tg
xt3 rpa vcm p2 p2b vdd vss tg
xt4 rpb inn p2 p2b vdd vss tg
xcrn rna rnb sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=24
xt5 rna outp p1 p1b vdd vss tg
xt6 rnb vcm p1 p1b vdd vss tg
xt7 rna vcm p2 p2b vdd vss tg
xt8 rnb inp p2 p2b vdd vss tg
* Cin: samples xin (+-0.2 V a side, alternating each clock) in phase 1, dumps in phase 2
vxp xps 0 pulse({vdd/2-0.2} {vdd/2+0.2} 0 2n 2n {tck-2n} {2*tck})
vxn xns 0 pulse({vdd/2+0.2} {vdd/2-0.2} 0 2n 2n {tck-2n} {2*tck})
rxp xps xp 1k
rxn xns xn 1k
xcip ipa ipb sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=24
xt9 ipa xn p1 p1b vdd vss tg
xt10 ipb vcm p1 p1b vdd vss tg
xt11 ipa vcm p2 p2b vdd vss tg
xt12 ipb inn p2 p2b vdd vss tg
xcin ina inb sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=24
xt13 ina xp p1 p1b vdd vss tg
xt14 inb vcm p1 p1b vdd vss tg
xt15 ina vcm p2 p2b vdd vss tg
xt16 inb inp p2 p2b vdd vss tg
* next stage's sampling capacitors: on the outputs in phase 1, reset to VCM in phase 2
xcsp spa vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=102
xt17 spa outp p1 p1b vdd vss tg
xt18 spa vcm p2 p2b vdd vss tg
xcsn sna vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=102
xt19 sna outn p1 p1b vdd vss tg
xt20 sna vcm p2 p2b vdd vss tg
cwp outp 0 0.2p
cwn outn 0 0.2p
.ic v(xb.cmc)=0 v(inp)={vdd/2} v(inn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
set noaskquit
op
let itot = -i(vdd)*1e6
echo supply_ua_total = $&itot
* current of one OTA: part A's whole VDD pin (current from vdd through vida into the OTA)
let iau = i(vida)*1e6
echo ota_supply_ua = $&iau
echo vcm = $&v(vcm) vbn = $&v(vbn) vcn = $&v(vcn) vcp = $&v(vcp) vbp = $&v(vbp) bias_ok = $&v(bias_ok)
* part A's DC-only elements become plain wires/small caps for the transient (stiff 1 MH/1 F loops otherwise)
alter lfa_p 1e-9
alter lfa_n 1e-9
alter lsra 1e-9
alter cga_p 1e-15
alter cga_n 1e-15
tran 0.2n 20u 0 0.5n uic
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2 - v(vcm)
* output common mode at the end of phase 2 (clock 39) and of phase 1 (clock 40)
meas tran cm_err_p2 find vc at=19.49u
meas tran cm_err_p1 find vc at=19.99u
meas tran cm_err_c10 find vc at=4.99u
meas tran cm_err_c20 find vc at=9.99u
* phase-2 settling of clock 38 (output steps by 0.8 V differential), from P2 rising at 18.755 us
meas tran vfin find vd at=18.995u
meas tran vini find vd at=18.75u
let verr = abs(vd - vfin)
meas tran tcross when verr=0.0004 cross=last from=18.756u to=18.995u
let settle_ns = (tcross - 18.755u)*1e9
let stepv = vfin - vini
echo step_v = $&stepv  settle_ns_0p05pct = $&settle_ns
* phase-1 recovery of clock 39: sampling capacitors connect at P1 rising (19.005 us); held value at 19.24 us
meas tran vhold find vd at=19.24u
meas tran vdip min vd from=19.005u to=19.05u
let herr = abs(vd - vhold)
meas tran thold when herr=0.0004 cross=last from=19.006u to=19.24u
let rec_ns = (thold - 19.005u)*1e9
echo phase1_recovery_ns_0p05pct = $&rec_ns  (held $&vhold V, dip to $&vdip V)
meas tran iavg avg i(vdd) from=18u to=20u
let itr = -iavg*1e6
echo supply_ua_tran_total = $&itr
wrdata ota_char_tran.txt vd vc v(xb.cmc) v(p2)
quit 0
.endc
.end
