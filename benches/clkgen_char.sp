* clkgen characterisation: non-overlap gaps, P1D/P2D delays, complement skew, edges, current.
* Corner: edit the three lines marked CORNER (kit section, .temp, vdd) or let a runner replace them.
* Run from the repository root after netlisting cells/clkgen/clkgen.sch to build/xschem/clkgen.spice.
* Bench: CLK is a 2 MHz square wave (three clocks, then stopped low, then high), 1 ns edges, through 100 Ohm; every output carries 0.5 pF
* of switch gates plus 5 fF of estimated wire.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include build/xschem/clkgen.spice

VDD vdd 0 {vdd}
VSS vss 0 0
* three clocks, then CLK stops low (1.35 us) and is stepped high at 2 us (stopped high)
VCK1 ck1 0 PULSE(0 {vdd} 100n 1n 1n 249n 500n 3)
VCK2 ckin ck1 PWL(0 0 2000n 0 2001n {vdd})
RCK ckin clk 100
XG vdd vss clk p1 p1b p2 p2b p1d p1db p2d p2db clkgen
.param cl=0.505p
C1 p1 0 {cl}
C2 p1b 0 {cl}
C3 p2 0 {cl}
C4 p2b 0 {cl}
C5 p1d 0 {cl}
C6 p1db 0 {cl}
C7 p2d 0 {cl}
C8 p2db 0 {cl}

.control
set num_threads=1
option noinit
save p1 p1b p2 p2b p1d p1db p2d p2db clk vdd vdd#branch
tran 10p 2500n 0 20p
let vd = v(vdd)
let lo = 0.1*vd[0]
let mid = 0.5*vd[0]
let hi = 0.9*vd[0]
* window: CLK rises at 600 ns (phase 1 starts) and falls at 850 ns (phase 2 starts)
* gaps: one phase below 10% of VDD until the other above 10%
meas tran gap21 trig v(p2) val=$&lo fall=1 td=590n targ v(p1) val=$&lo rise=1 td=590n
meas tran gap12 trig v(p1) val=$&lo fall=1 td=590n targ v(p2) val=$&lo rise=1 td=840n
meas tran gap2d1 trig v(p2d) val=$&lo fall=1 td=590n targ v(p1) val=$&lo rise=1 td=590n
meas tran gap1d2 trig v(p1d) val=$&lo fall=1 td=840n targ v(p2) val=$&lo rise=1 td=840n
* delayed phases at 50%
meas tran d1fall trig v(p1) val=$&mid fall=1 td=840n targ v(p1d) val=$&mid fall=1 td=840n
meas tran d2fall trig v(p2) val=$&mid fall=1 td=590n targ v(p2d) val=$&mid fall=1 td=590n
meas tran d1rise trig v(p1) val=$&mid rise=1 td=590n targ v(p1d) val=$&mid rise=1 td=590n
meas tran d2rise trig v(p2) val=$&mid rise=1 td=840n targ v(p2d) val=$&mid rise=1 td=840n
* complement skew at 50%: xB edge minus x edge
meas tran t_p1r when v(p1)=$&mid rise=1 td=590n
meas tran t_p1bf when v(p1b)=$&mid fall=1 td=590n
meas tran t_p1f when v(p1)=$&mid fall=1 td=840n
meas tran t_p1br when v(p1b)=$&mid rise=1 td=840n
meas tran t_p2r when v(p2)=$&mid rise=1 td=840n
meas tran t_p2bf when v(p2b)=$&mid fall=1 td=840n
meas tran t_p2f when v(p2)=$&mid fall=1 td=590n
meas tran t_p2br when v(p2b)=$&mid rise=1 td=590n
meas tran t_p1dr when v(p1d)=$&mid rise=1 td=590n
meas tran t_p1dbf when v(p1db)=$&mid fall=1 td=590n
meas tran t_p1df when v(p1d)=$&mid fall=1 td=840n
meas tran t_p1dbr when v(p1db)=$&mid rise=1 td=840n
meas tran t_p2dr when v(p2d)=$&mid rise=1 td=840n
meas tran t_p2dbf when v(p2db)=$&mid fall=1 td=840n
meas tran t_p2df when v(p2d)=$&mid fall=1 td=590n
meas tran t_p2dbr when v(p2db)=$&mid rise=1 td=590n
let a1 = abs(t_p1bf-t_p1r)
let a2 = abs(t_p1br-t_p1f)
compose sk1v values $&a1 $&a2
let sk1 = vecmax(sk1v)
let a1 = abs(t_p2bf-t_p2r)
let a2 = abs(t_p2br-t_p2f)
compose sk2v values $&a1 $&a2
let sk2 = vecmax(sk2v)
let a1 = abs(t_p1dbf-t_p1dr)
let a2 = abs(t_p1dbr-t_p1df)
compose sk1dv values $&a1 $&a2
let sk1d = vecmax(sk1dv)
let a1 = abs(t_p2dbf-t_p2dr)
let a2 = abs(t_p2dbr-t_p2df)
compose sk2dv values $&a1 $&a2
let sk2d = vecmax(sk2dv)
* 10-90% edges of all eight outputs, both directions
meas tran tr1 trig v(p1) val=$&lo rise=1 td=590n targ v(p1) val=$&hi rise=1 td=590n
meas tran tf1 trig v(p1) val=$&hi fall=1 td=840n targ v(p1) val=$&lo fall=1 td=840n
meas tran tr1b trig v(p1b) val=$&lo rise=1 td=840n targ v(p1b) val=$&hi rise=1 td=840n
meas tran tf1b trig v(p1b) val=$&hi fall=1 td=590n targ v(p1b) val=$&lo fall=1 td=590n
meas tran tr2 trig v(p2) val=$&lo rise=1 td=840n targ v(p2) val=$&hi rise=1 td=840n
meas tran tf2 trig v(p2) val=$&hi fall=1 td=590n targ v(p2) val=$&lo fall=1 td=590n
meas tran tr2b trig v(p2b) val=$&lo rise=1 td=590n targ v(p2b) val=$&hi rise=1 td=590n
meas tran tf2b trig v(p2b) val=$&hi fall=1 td=840n targ v(p2b) val=$&lo fall=1 td=840n
meas tran tr1d trig v(p1d) val=$&lo rise=1 td=590n targ v(p1d) val=$&hi rise=1 td=590n
meas tran tf1d trig v(p1d) val=$&hi fall=1 td=840n targ v(p1d) val=$&lo fall=1 td=840n
meas tran tr1db trig v(p1db) val=$&lo rise=1 td=840n targ v(p1db) val=$&hi rise=1 td=840n
meas tran tf1db trig v(p1db) val=$&hi fall=1 td=590n targ v(p1db) val=$&lo fall=1 td=590n
meas tran tr2d trig v(p2d) val=$&lo rise=1 td=840n targ v(p2d) val=$&hi rise=1 td=840n
meas tran tf2d trig v(p2d) val=$&hi fall=1 td=590n targ v(p2d) val=$&lo fall=1 td=590n
meas tran tr2db trig v(p2db) val=$&lo rise=1 td=590n targ v(p2db) val=$&hi rise=1 td=590n
meas tran tf2db trig v(p2db) val=$&hi fall=1 td=840n targ v(p2db) val=$&lo fall=1 td=840n
compose edgev values $&tr1 $&tf1 $&tr1b $&tf1b $&tr2 $&tf2 $&tr2b $&tf2b $&tr1d $&tf1d $&tr1db $&tf1db $&tr2d $&tf2d $&tr2db $&tf2db
let edge = vecmax(edgev)
* average supply current over one whole period, 595 to 1095 ns
meas tran iavg avg vdd#branch from=595n to=1095n
let i_ua = -iavg*1e6
* static current with the clock stopped low and stopped high
meas tran ilo avg vdd#branch from=1700n to=2000n
meas tran ihi avg vdd#branch from=2200n to=2500n
let ilo_na = -ilo*1e9
let ihi_na = -ihi*1e9
echo "RESULT clkgen gap12_ns $&gap12 gap21_ns $&gap21 gap2d_to_p1_ns $&gap2d1 gap1d_to_p2_ns $&gap1d2"
echo "RESULT clkgen p1d_fall_ns $&d1fall p2d_fall_ns $&d2fall p1d_rise_ns $&d1rise p2d_rise_ns $&d2rise"
echo "RESULT clkgen skew_p1_ns $&sk1 skew_p2_ns $&sk2 skew_p1d_ns $&sk1d skew_p2d_ns $&sk2d"
echo "RESULT clkgen edge_max_ns $&edge idd_avg_ua $&i_ua istop_low_na $&ilo_na istop_high_na $&ihi_na"
.endc
.end
