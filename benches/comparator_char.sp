* comparator characterisation: decisions at +-1 mV and +-300 mV, decision time, kickback, D/DB/DOUT timing,
* hold over a HOLD pulse, power-down with the clock stopped low and high, current.
* Corner: edit the three lines marked CORNER (kit section, .temp, vdd) or let a runner replace them.
* Run from the repository root after netlisting cells/clkgen and cells/comparator to build/xschem/.
* Bench: the phases come from the clkgen cell (CLK 2 MHz, 1 ns edges, 100 Ohm; each phase line loaded
* with 0.5 pF of switch gates). Each sum node is a floating node: 3 pF from a driven plate (100 Ohm
* source), reset to VCM in phase 1 by an lvt NMOS switch, 0.1 pF of wiring; the plate steps by
* +-vin/2 early in phase 2, so the node is floating when the comparator decides, as in the loop.
* Clocks (CLK rises at 100 ns + k*500 ns; phase 2 of period k is 350..600 ns + k*500 ns). HOLD comes
* from the sequencer as RST one clock later; here it is a source with the sequencer's timing:
*  k=0     HOLD high                                  held
*  k=1     RST fell at 600 ns, vin +300 mV            held (HOLD falls only at 1102 ns)
*  k=2..5  vin +1 mV, -1 mV, +300 mV, -300 mV         decide
*  k=6     vin +1 mV, HOLD rises at 3102 ns           held
*  k=7     vin +300 mV, HOLD high                     held
*  k=8     vin +300 mV, RST fell at 4100 ns           held (first phase 2 after RST falls)
*  k=9,10  vin +1 mV, -1 mV (HOLD fell at 4602 ns)    decide
*  k=11    PD rises at 5602 ns, vin +300 mV           held; CLK stops low at 5850 ns
*  6.5-7.0 us: PD, clock stopped low; 7.0 us: CLK goes high; 7.5-8.0 us: PD, clock stopped high
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param vcm={vdd/2} g=1.07
.include build/xschem/clkgen.spice
.include build/xschem/comparator.spice

VDDG vddg 0 {vdd}
VDDC vddc 0 {vdd}
VSS vss 0 0
* CLK: 12 pulses then low; a step to VDD at 7 us stops it high
VCK1 ck1 0 PULSE(0 {vdd} 100n 1n 1n 249n 500n 12)
VCK2 ckin ck1 PWL(0 0 7000n 0 7001n {vdd})
RCK ckin clk 100
XG vddg vss clk p1 p1b p2 p2b p1d p1db p2d p2db clkgen
.param cl=0.5p
C1 p1 0 {cl}
C2 p1b 0 {cl}
C3 p2 0 {cl}
C4 p2b 0 {cl}
C5 p1d 0 {cl}
C6 p1db 0 {cl}
C7 p2d 0 {cl}
C8 p2db 0 {cl}

* HOLD and PD from the sequencer: 1 ns edges through 100 Ohm
VHOLD holds 0 PWL(0 {vdd} 1102n {vdd} 1103n 0 3102n 0 3103n {vdd} 4602n {vdd} 4603n 0)
RHOLD holds hold 100
VPD pds 0 PWL(0 0 5602n 0 5603n {vdd})
RPD pds pd 100

* sum-node networks
VCM vcms 0 {vcm}
RCM vcms vcm 100
XSWP inp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWN inn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
RPLP plps plp 100
RPLN plns pln 100
CSP plp inp 3p
CSN pln inn 3p
CWP inp 0 0.1p
CWN inn 0 0.1p
VPLP plp 0 PWL(
+ 0 {vcm} 858n {vcm} 859n {vcm+0.15*g} 1120n {vcm+0.15*g} 1121n {vcm} 1358n {vcm}
+ 1359n {vcm+0.0005*g} 1620n {vcm+0.0005*g} 1621n {vcm} 1858n {vcm} 1859n {vcm-0.0005*g} 2120n {vcm-0.0005*g}
+ 2121n {vcm} 2358n {vcm} 2359n {vcm+0.15*g} 2620n {vcm+0.15*g} 2621n {vcm} 2858n {vcm}
+ 2859n {vcm-0.15*g} 3120n {vcm-0.15*g} 3121n {vcm} 3358n {vcm} 3359n {vcm+0.0005*g} 3620n {vcm+0.0005*g}
+ 3621n {vcm} 3858n {vcm} 3859n {vcm+0.15*g} 4120n {vcm+0.15*g} 4121n {vcm} 4358n {vcm}
+ 4359n {vcm+0.15*g} 4620n {vcm+0.15*g} 4621n {vcm} 4858n {vcm} 4859n {vcm+0.0005*g} 5120n {vcm+0.0005*g}
+ 5121n {vcm} 5358n {vcm} 5359n {vcm-0.0005*g} 5620n {vcm-0.0005*g} 5621n {vcm} 5858n {vcm}
+ 5859n {vcm+0.15*g} 6120n {vcm+0.15*g} 6121n {vcm})
VPLN pln 0 PWL(
+ 0 {vcm} 858n {vcm} 859n {vcm-0.15*g} 1120n {vcm-0.15*g} 1121n {vcm} 1358n {vcm}
+ 1359n {vcm-0.0005*g} 1620n {vcm-0.0005*g} 1621n {vcm} 1858n {vcm} 1859n {vcm+0.0005*g} 2120n {vcm+0.0005*g}
+ 2121n {vcm} 2358n {vcm} 2359n {vcm-0.15*g} 2620n {vcm-0.15*g} 2621n {vcm} 2858n {vcm}
+ 2859n {vcm+0.15*g} 3120n {vcm+0.15*g} 3121n {vcm} 3358n {vcm} 3359n {vcm-0.0005*g} 3620n {vcm-0.0005*g}
+ 3621n {vcm} 3858n {vcm} 3859n {vcm-0.15*g} 4120n {vcm-0.15*g} 4121n {vcm} 4358n {vcm}
+ 4359n {vcm-0.15*g} 4620n {vcm-0.15*g} 4621n {vcm} 4858n {vcm} 4859n {vcm-0.0005*g} 5120n {vcm-0.0005*g}
+ 5121n {vcm} 5358n {vcm} 5359n {vcm+0.0005*g} 5620n {vcm+0.0005*g} 5621n {vcm} 5858n {vcm}
+ 5859n {vcm-0.15*g} 6120n {vcm-0.15*g} 6121n {vcm})

XC vddc vss inp inn p2d hold pd dout d db comparator
CLD d 0 50f
CLDB db 0 50f
CLO dout 0 50f

.control
set num_threads=1
option noinit
save inp inn d db dout p1 p2d clk hold pd vddc vddc#branch xc.stb xc.outa xc.outb xc.tail xc.holdb
tran 20p 8000n 0 100p
let vd = v(vddc)
let mid = 0.5*vd[0]
let nper = 12
let k = 0
echo "RESULT comparator k state vd_before_mV tdec_ns kick_mV kick_cm_mV D DB DOUT_end2 DOUT_mid1next t_p2d_to_stb_ns t_p1_to_dfall_ns"
while k < nper
  let t2 = 350e-9 + 500e-9*k
  let t1n = t2 + 250e-9
  let tdx = t2 + 5e-9
  let ts = -1
  meas tran ts when v(xc.stb)=$&mid rise=1 td=$&tdx
  let tend = t1n - 3e-9
  meas tran dend find v(d) at=$&tend
  meas tran dbend find v(db) at=$&tend
  meas tran doend find v(dout) at=$&tend
  let tmid = t1n + 125e-9
  meas tran domid find v(dout) at=$&tmid
  let dl = dend/vd[0]
  let dbl = dbend/vd[0]
  let dol = doend/vd[0]
  let doml = domid/vd[0]
  if ts > t2 and ts < t1n
    let tb = ts - 0.5e-9
    let ta = ts + 40e-9
    meas tran vpb find v(inp) at=$&tb
    meas tran vnb find v(inn) at=$&tb
    meas tran vpa find v(inp) at=$&ta
    meas tran vna find v(inn) at=$&ta
    let vdb = (vpb - vnb)*1e3
    let kick = ((vpa - vna) - (vpb - vnb))*1e3
    let kcm = ((vpa + vna) - (vpb + vnb))*0.5e3
    let tdec = -1
    if dend > mid
      meas tran td1 when v(d)=$&mid rise=1 td=$&ts
      let tdec = (td1 - ts)*1e9
    end
    if dbend > mid
      meas tran td2 when v(db)=$&mid rise=1 td=$&ts
      let tdec = (td2 - ts)*1e9
    end
    meas tran tp2d when v(p2d)=$&mid rise=1 td=$&t2
    let tstb = (ts - tp2d)*1e9
    let tp1 = -1
    let tdf = -1
    meas tran tp1 when v(p1)=$&mid rise=1 td=$&t1n
    if dend > mid
      meas tran tdf when v(d)=$&mid fall=1 td=$&t1n
    end
    if dbend > mid
      meas tran tdf when v(db)=$&mid fall=1 td=$&t1n
    end
    let tfall = (tdf - tp1)*1e9
    echo "RESULT comparator $&k decide $&vdb $&tdec $&kick $&kcm $&dl $&dbl $&dol $&doml $&tstb $&tfall"
  else
    meas tran vpb find v(inp) at=$&tend
    meas tran vnb find v(inn) at=$&tend
    let vdb = (vpb - vnb)*1e3
    echo "RESULT comparator $&k held $&vdb - - - $&dl $&dbl $&dol $&doml"
  end
  let k = k + 1
end
* average comparator current over four decision clocks (k = 2..5)
meas tran iop avg vddc#branch from=1100n to=3100n
let iop_ua = -iop*1e6
* power-down, clock stopped low then high
meas tran ipdl avg vddc#branch from=6500n to=7000n
meas tran ipdh avg vddc#branch from=7500n to=8000n
let ipdl_na = -ipdl*1e9
let ipdh_na = -ipdh*1e9
meas tran dlo find v(dout) at=6990n
meas tran dhi find v(dout) at=7990n
meas tran dd find v(d) at=7990n
meas tran ddb find v(db) at=7990n
meas tran oa find v(xc.outa) at=6990n
meas tran ob find v(xc.outb) at=7990n
echo "RESULT comparator idd_avg_ua $&iop_ua ipd_clk_low_na $&ipdl_na ipd_clk_high_na $&ipdh_na"
echo "RESULT comparator pd_levels dout_low_stop $&dlo dout_high_stop $&dhi d $&dd db $&ddb outa $&oa outb $&ob"
.endc
.end
