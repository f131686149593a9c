# tune_array: the layout of the tuning array (cells/tune_array/tune_array.sch), drawn flat in one cell.
# Run from the project's root in batch Magic with the kit's rc file (make layout); writes build/layout/tune_array.mag.
#
# Plan (coordinates in um, y up):
#   top      six top-plate buses on metal4 (VGN VGP TOP1P TOP1N SUMP SUMN), reached by metal5 drops;
#   middle   the capacitor matrix: 18 columns x 31 rows of 5 x 5 um cap_mim_m3_1 units at 11.4 x 6.5 um pitch;
#            rows 0 and 30 and columns 0 and 17 are the ring of dummies; 16 inner columns x 29 rows hold the
#            396 units and 68 inner dummies. Every column has one top-plate net: its metal4 strap runs over
#            all of its units. Each unit's bottom plate (metal3) has the same stub to the right, over eight
#            metal2 tracks in the column's channel; one via2 picks the unit's track. Track 0, next to the
#            column's own strap, is VSS (the dummies' and a shield); a VSS metal4 sheet covers the channel.
#   below    the bus field: one metal3 line per bottom-plate and switch net; the array's metal2 tracks land
#            on it from above (via2), the switches' metal4 risers from below (via3);
#   bottom   the switch band: 7 rows of 10.8 um slices; each transmission gate (n lvt over p lvt in its
#            row's n-well) or thermometer inverter is one n and one p device spanning one to four slices.
#            Gate nets run on metal2 buses in each row, fed from metal3 lines at the band's left edge.
# TOP1P/N and SUMP/N touch only top plates, straps and the top buses, away from V1P/N and V2P/N: those stay
# in the bus field, the band and the two Cf1 columns, which have dummy columns between them and any other
# column. SUMP/N reach their hold switches (band row 0 and 1, last slice) up the right side, clear of the array.

drc off
set out build/layout
file mkdir $out
load tune_array

proc R {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
# a square via of side s centred on (x, y)
proc V {layer x y s} { set h [expr {$s / 2.0}]; R $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
proc LBL {name layer x y {port 0}} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    if {$port > 0} { port make $port }
}
# where a net meets its bus line: x positions, for the line's extent
proc reach {net x} { global reach_x; lappend reach_x($net) $x }

# ------------------------------------------------------------------ the capacitor matrix
set XA -20.0 ;# x of column 0's capm
set YA 160.0 ;# y of row 0's capm
set PX 11.4
set PY 6.5
# inner columns 1..16 (0 and 17 are ring): TOP1P {1,11,14}, TOP1N {3,6,16}, SUMP {2,12,13}, SUMN {4,5,15},
# VGN 8, VGP 9, dummy columns 7 and 10 (they keep the two Cf1 columns a column away from every top-plate net).
# Column centroids: TOP1P 8.67, TOP1N 8.33, SUMP 9, SUMN 8, VGP 9, VGN 8 (centre 8.5).
set coltype {D T1P SP T1N SN SN T1N D VGN VGP D T1P SP SP T1P SN T1N D}
# the 29 inner rows of each column, bottom first. TOP1: R Cr1 (bottom BR1), X Cx21 (BX), B group 0 (bus),
# 1..4 groups 1..4 of the 2|a| bank; SUM: Q Cyq, B group 0 (bus), 1..4 the y bank's groups; F Cf1; . dummy.
# Units of each kind are spread evenly over a column; the family's column nearest the centre holds group 0;
# columns at equal distances left and right of the centre hold the same pattern (P and N), the outer pair
# of a family upside down against its other outer pair.
set ta RX2134RXRX2RX134RX2RXRX1342RX
set tb RX123RX4RX1RX2B3RX1RX4RX231RX
set sa QQ2Q134QQQ2QQ134QQ2QQQ134Q2QQ
set sb QQ1Q23Q4QQ1QQ2B3QQ1QQ4Q23Q1QQ
set fc ..FFFFFFFFFFFF.FFFFFFFFFFFF..
set colmap [list {} $ta $sa [string reverse $ta] [string reverse $sa] $sb $tb {} $fc $fc {} $tb $sb [string reverse $sa] [string reverse $ta] $sa $ta {}]
# bottom-plate nets and tracks by family and letter
array set top {T1P TOP1P T1N TOP1N SP SUMP SN SUMN VGP VGP VGN VGN}
array set bot {
    T1P,R BR1P T1P,X BXN T1P,B BP T1P,1 G1P T1P,2 G2P T1P,3 G3P T1P,4 G4P
    T1N,R BR1N T1N,X BXP T1N,B BN T1N,1 G1N T1N,2 G2N T1N,3 G3N T1N,4 G4N
    SP,Q YQP SP,B YBP SP,1 YG1P SP,2 YG2P SP,3 YG3P SP,4 YG4P
    SN,Q YQN SN,B YBN SN,1 YG1N SN,2 YG2N SN,3 YG3N SN,4 YG4N
    VGP,F V1P VGN,F V1N
}
array set slot {R 1 X 2 B 3 1 4 2 5 3 6 4 7 F 1}
array set sslot {Q 1 B 2 1 3 2 4 3 5 4 6}

# the bus field's metal3 lines, top (next to the array) to bottom (next to the switches), 0.8 um apart
set lines {BR1P BXN BP G1P G2P G3P G4P BR1N BXP BN G1N G2N G3N G4N YQP YBP YG1P YG2P YG3P YG4P
           YQN YBN YG1N YG2N YG3N YG4N SP SN YSP YSN VCM V1P V1N V2P V2N VSS}
set i 0
foreach n $lines { set liney($n) [expr {158.2 - 0.8 * $i}]; incr i }
# the top-plate buses on metal4, bottom to top
set i 0
foreach n {VGN VGP TOP1P TOP1N SUMP SUMN} { set topy($n) [expr {362.0 + 2.5 * $i}]; incr i }

# One unit at capm corner (x0, y0): metal3 plate 0.14 round the capm, capm contact 0.2 inside, and the
# bottom plate's stub out to the right over the eight tracks (the same for every unit).
proc unit {x0 y0} {
    R m3 [expr {$x0 - 0.14}] [expr {$y0 - 0.14}] [expr {$x0 + 5.14}] [expr {$y0 + 5.14}]
    R mimcap $x0 $y0 [expr {$x0 + 5}] [expr {$y0 + 5}]
    R mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x0 + 4.8}] [expr {$y0 + 4.8}]
    R m3 [expr {$x0 + 5.14}] [expr {$y0 + 2.25}] [expr {$x0 + 9.99}] [expr {$y0 + 2.75}]
}
proc trackx {x0 s} { return [expr {$x0 + 5.59 + 0.6 * $s}] }

for {set c 0} {$c < 18} {incr c} {
    set x0 [expr {$XA + $PX * $c}]
    set ty [lindex $coltype $c]
    set map [lindex $colmap $c]
    set runs {}
    set run {}
    for {set j 0} {$j <= 30} {incr j} {
        set y0 [expr {$YA + $PY * $j}]
        unit $x0 $y0
        set ch .
        if {$j >= 1 && $j <= 29 && $map ne ""} { set ch [string index $map [expr {$j - 1}]] }
        if {$ch eq "."} {
            # dummy: top plate shorted to its bottom plate, both on VSS through track 0
            R m4 [expr {$x0 + 0.195}] [expr {$y0 + 0.195}] [expr {$x0 + 4.805}] [expr {$y0 + 4.805}]
            R m4 [expr {$x0 + 4.5}] [expr {$y0 + 2.3}] [expr {$x0 + 5.62}] [expr {$y0 + 2.7}]
            V v3 [expr {$x0 + 8.0}] [expr {$y0 + 2.5}] 0.32
            V v2 [trackx $x0 0] [expr {$y0 + 2.5}] 0.28
            set ttop($c,0) $y0
            set tnet($c,0) VSS
            if {$run ne ""} { lappend runs $run; set run {} }
        } else {
            set net $bot($ty,$ch)
            if {$ty eq "SP" || $ty eq "SN"} {
                set s $sslot($ch)
            } else { set s $slot($ch) }
            V v2 [trackx $x0 $s] [expr {$y0 + 2.5}] 0.28
            set ttop($c,$s) $y0
            set tnet($c,$s) $net
            if {$run eq ""} { set run [list $j $j] } else { lset run 1 $j }
        }
    }
    if {$run ne ""} { lappend runs $run }
    # a VSS metal4 sheet over the channel, from ring to ring (it meets the dummies' top-plate straps): no
    # track sees a top plate, so each unit's top-to-bottom parasitic is its own plate's, the same for all
    R m4 [expr {$x0 + 5.25}] [expr {$YA + 2.3}] [expr {$x0 + 10.2}] [expr {$YA + 30 * $PY + 2.7}]
    # metal2 tracks down to the bus field, via2 onto their line
    for {set s 0} {$s < 8} {incr s} {
        if {![info exists ttop($c,$s)]} continue
        set xt [trackx $x0 $s]
        set net $tnet($c,$s)
        set yl $liney($net)
        R m2 [expr {$xt - 0.15}] [expr {$yl - 0.2}] [expr {$xt + 0.15}] [expr {$ttop($c,$s) + 2.7}]
        V v2 $xt $yl 0.28
        reach $net $xt
    }
    # top plates: a metal4 strap over each run of units, via4 on the run's top unit, metal5 up to the bus
    if {$runs ne ""} {
        set tn $top($ty)
        foreach r $runs {
            set ya [expr {$YA + $PY * [lindex $r 0]}]
            set yb [expr {$YA + $PY * [lindex $r 1]}]
            R m4 [expr {$x0 + 0.195}] [expr {$ya + 0.195}] [expr {$x0 + 4.805}] [expr {$yb + 4.805}]
            V v4 [expr {$x0 + 2.5}] [expr {$yb + 2.5}] 1.18
        }
        set yb [expr {$YA + $PY * [lindex [lindex $runs 0] 1]}]
        R m5 [expr {$x0 + 1.7}] [expr {$yb + 1.7}] [expr {$x0 + 3.3}] [expr {$topy($tn) + 0.8}]
        V v4 [expr {$x0 + 2.5}] $topy($tn) 1.18
        lappend topx($tn) [expr {$x0 + 2.5}]
    }
}

# ------------------------------------------------------------------ the switch band
# Row-local heights (row r's origin at y = (6 - r) * 18.2; row 0 meets the bus field):
#   below 6.6 p-gate buses, 6.6..7.0 VDD rail, 7.25..7.65 n-tap, n-well 7.05..9.1,
#   p device centred at 8.4, D bar (metal1) between the devices, n device centred at 9.85,
#   10.52..10.92 p-tap, 11.1..11.5 VSS rail, above 11.5 n-gate buses.
# Gate buses (metal2): a row has a bus only for a net that its own gates take, each from its left-edge line
# to its last gate in the row. The channel between one row's VSS rail and the next row's VDD rail holds the
# lower row's n buses (from the rail up) and the upper row's p buses (from the rail down), spread evenly
# over the channel with the rails. In a row that takes clock phases one phase is next to the rail, and a
# tuning or sign line stands between any two phases; the rest stand longest first, so that a bus faces a
# longer neighbour only along its own length.
# Slice-local x: gate contacts and their metal1 risers at 0.34..0.64, devices from 0.8 (W along x),
# D bar to 9.8 of its last slice, the sources' join at 10.1..10.4 of it; slice pitch 10.8. A gate takes two of
# its first slice's fourteen riser places (1.0 + 0.66 i): D at 2r, S at 2r + 1, so risers from lower rows pass
# the rows above.
set RH 18.2
set SW 10.8
set X0 13.0
set yp 8.4
set yn 9.85
# each row's buses in their order from the rail: n up from the VSS rail, p down from the VDD rail
set nord {
    {P1 T3 P2D T2B T2 T1B T1 T0B T0}
    {P1 T3B P2D T3 P1D T1}
    {P2D T2B T2 P1D}
    {P2D T2B T1B T1 T3}
    {P1D T1B T1 T0B SAN SAP}
    {P2D T0 T0B P1D SAN}
    {T2 T0 SAP SAN}
}
set pord {
    {P1B T3B P2DB T2 T2B T1 T1B T0 T0B}
    {P1B T3 P2DB T3B P1DB T1}
    {P2DB T2 T2B P1DB}
    {P2DB T2 T1 T1B T3}
    {P1DB T1 T1B T0 SAP SAN}
    {P2DB T0B T0 P1DB SAP}
    {T2B T0B SAN SAP}
}
# left-edge metal3 lines, 1 um apart in the free room left of the band; two tuning or sign lines between
# any two clock phases
set left {VSS VDD P1 P1B T3 T3B P1D P1DB T0 T0B T1 T1B P2D P2DB T2 T2B SAP SAN}
set i 0; foreach n $left { set leftx($n) [expr {-4.5 + 1.0 * $i}]; incr i }

# one rotated transistor: kind n or p, type (nmoslvt ...), left diffusion edge xd, centre y, W, L
proc mos {kind type xd y w l} {
    if {$kind eq "n"} { set diff ndiff; set dc ndiffc } else { set diff pdiff; set dc pdiffc }
    set hl [expr {$l / 2.0}]
    set xe [expr {$xd + $w}]
    R $diff $xd [expr {$y - $hl - 0.29}] $xe [expr {$y + $hl + 0.29}]
    R $type $xd [expr {$y - $hl}] $xe [expr {$y + $hl}]
    foreach sg {1 -1} {
        set ya [expr {$y + $sg * ($hl + 0.06)}]
        set yb [expr {$y + $sg * ($hl + 0.23)}]
        if {$ya > $yb} { set t $ya; set ya $yb; set yb $t }
        R li [expr {$xd - 0.02}] $ya [expr {$xe + 0.02}] $yb
        R $dc [expr {$xd + 0.06}] $ya [expr {$xe - 0.06}] $yb
        R viali [expr {$xd + 0.06}] $ya [expr {$xe - 0.06}] $yb
        R m1 $xd [expr {$ya - 0.03}] $xe [expr {$yb + 0.03}]
    }
    # gate: poly past the far end, contact at the near (left) end
    R poly [expr {$xe}] [expr {$y - $hl}] [expr {$xe + 0.13}] [expr {$y + $hl}]
    if {$l < 0.3 && $kind eq "p"} {
        # the contact 0.235 from p diffusion
        R poly [expr {$xd - 0.155}] [expr {$y - $hl}] $xd [expr {$y + $hl}]
        R poly [expr {$xd - 0.485}] [expr {$y - 0.165}] [expr {$xd - 0.155}] [expr {$y + 0.165}]
        R li [expr {$xd - 0.405}] [expr {$y - 0.165}] [expr {$xd - 0.235}] [expr {$y + 0.165}]
        R polycont [expr {$xd - 0.405}] [expr {$y - 0.085}] [expr {$xd - 0.235}] [expr {$y + 0.085}]
        R viali [expr {$xd - 0.405}] [expr {$y - 0.085}] [expr {$xd - 0.235}] [expr {$y + 0.085}]
    } elseif {$l < 0.3} {
        R poly [expr {$xd - 0.11}] [expr {$y - $hl}] $xd [expr {$y + $hl}]
        R poly [expr {$xd - 0.44}] [expr {$y - 0.165}] [expr {$xd - 0.11}] [expr {$y + 0.165}]
        R li [expr {$xd - 0.36}] [expr {$y - 0.165}] [expr {$xd - 0.19}] [expr {$y + 0.165}]
        R polycont [expr {$xd - 0.36}] [expr {$y - 0.085}] [expr {$xd - 0.19}] [expr {$y + 0.085}]
        R viali [expr {$xd - 0.36}] [expr {$y - 0.085}] [expr {$xd - 0.19}] [expr {$y + 0.085}]
    } else {
        R poly [expr {$xd - 0.485}] [expr {$y - $hl}] $xd [expr {$y + $hl}]
        R li [expr {$xd - 0.405}] [expr {$y - 0.175}] [expr {$xd - 0.235}] [expr {$y + 0.175}]
        R polycont [expr {$xd - 0.405}] [expr {$y - 0.095}] [expr {$xd - 0.235}] [expr {$y + 0.095}]
        R viali [expr {$xd - 0.405}] [expr {$y - 0.095}] [expr {$xd - 0.235}] [expr {$y + 0.095}]
    }
}
# metal1 -> metal4 stack at (x, y); the riser continues up to y1
proc stack {x y y1} {
    R m1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
    V v1 $x $y 0.26
    R m2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    V v2 $x $y 0.28
    R m3 [expr {$x - 0.165}] [expr {$y - 0.37}] [expr {$x + 0.165}] [expr {$y + 0.37}]
    V v3 $x $y 0.32
    R m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] $y1
}
# a gate riser (metal1) from a gate contact to its bus, via1 on the bus
proc gate {x ygate ybus} {
    if {$ybus > $ygate} {
        R m1 [expr {$x - 0.46}] [expr {$ygate - 0.145}] [expr {$x - 0.16}] [expr {$ybus + 0.17}]
    } else {
        R m1 [expr {$x - 0.46}] [expr {$ybus - 0.17}] [expr {$x - 0.16}] [expr {$ygate + 0.155}]
    }
    V v1 [expr {$x - 0.31}] $ybus 0.26
}

# The gates: n gate, p gate, S (signal side), D (plate side), n W, p W, and the slices each spans. Every gate
# is one n and one p device of the schematic's width (W along x), as many slices long as its p device needs.
array set tg {
    BR1P_1 {P1D P1DB V1N BR1P 2 4 1}        BR1N_1 {P1D P1DB V1P BR1N 2 4 1}
    BR1P_2 {P2D P2DB VCM BR1P 2 4 1}        BR1N_2 {P2D P2DB VCM BR1N 2 4 1}
    BXN_1 {P1D P1DB V2N BXN 4 8 1}          BXP_1 {P1D P1DB V2P BXP 4 8 1}
    BXN_2 {P2D P2DB VCM BXN 4 8 1}          BXP_2 {P2D P2DB VCM BXP 4 8 1}
    G1P_b {T0 T0B BP G1P 4 8 1}             G1N_b {T0 T0B BN G1N 4 8 1}
    G1P_k {T0B T0 VCM G1P 4 8 1}            G1N_k {T0B T0 VCM G1N 4 8 1}
    G2P_b {T1 T1B BP G2P 4.4 8.8 1}         G2N_b {T1 T1B BN G2N 4.4 8.8 1}
    G2P_k {T1B T1 VCM G2P 4.4 8.8 1}        G2N_k {T1B T1 VCM G2N 4.4 8.8 1}
    G3P_b {T2 T2B BP G3P 3.6 7.2 1}         G3N_b {T2 T2B BN G3N 3.6 7.2 1}
    G3P_k {T2B T2 VCM G3P 3.6 7.2 1}        G3N_k {T2B T2 VCM G3N 3.6 7.2 1}
    G4P_b {T3 T3B BP G4P 3.2 6.4 1}         G4N_b {T3 T3B BN G4N 3.2 6.4 1}
    G4P_k {T3B T3 VCM G4P 3.2 6.4 1}        G4N_k {T3B T3 VCM G4N 3.2 6.4 1}
    BP_1 {P1D P1DB SP BP 4 8 1}             BN_1 {P1D P1DB SN BN 4 8 1}
    BP_2 {P2D P2DB VCM BP 4 8 1}            BN_2 {P2D P2DB VCM BN 4 8 1}
    SP_a {SAP SAN V1N SP 4 8 1}             SN_a {SAP SAN V1P SN 4 8 1}
    SP_b {SAN SAP V1P SP 4 8 1}             SN_b {SAN SAP V1N SN 4 8 1}
    SUMP_h {P1 P1B VCM SUMP 2 4 1}          SUMN_h {P1 P1B VCM SUMN 2 4 1}
    YQP_1 {P1D P1DB V2P YQP 12 24 3}        YQN_1 {P1D P1DB V2N YQN 12 24 3}
    YQP_2 {P2D P2DB VCM YQP 12 24 3}        YQN_2 {P2D P2DB VCM YQN 12 24 3}
    YG1P_b {T0 T0B YBP YG1P 10 20 3}        YG1N_b {T0 T0B YBN YG1N 10 20 3}
    YG1P_k {T0B T0 VCM YG1P 10 20 3}        YG1N_k {T0B T0 VCM YG1N 10 20 3}
    YG2P_b {T1 T1B YBP YG2P 11 22 3}        YG2N_b {T1 T1B YBN YG2N 11 22 3}
    YG2P_k {T1B T1 VCM YG2P 11 22 3}        YG2N_k {T1B T1 VCM YG2N 11 22 3}
    YG3P_b {T2 T2B YBP YG3P 9 18 2}         YG3N_b {T2 T2B YBN YG3N 9 18 2}
    YG3P_k {T2B T2 VCM YG3P 9 18 2}         YG3N_k {T2B T2 VCM YG3N 9 18 2}
    YG4P_b {T3 T3B YBP YG4P 8 16 2}         YG4N_b {T3 T3B YBN YG4N 8 16 2}
    YG4P_k {T3B T3 VCM YG4P 8 16 2}         YG4N_k {T3B T3 VCM YG4N 8 16 2}
    YBP_1 {P1D P1DB YSP YBP 12 24 3}        YBN_1 {P1D P1DB YSN YBN 12 24 3}
    YBP_2 {P2D P2DB VCM YBP 12 24 3}        YBN_2 {P2D P2DB VCM YBN 12 24 3}
    YSP_a {SAP SAN V1P YSP 16 32 4}         YSN_a {SAP SAN V1N YSN 16 32 4}
    YSP_b {SAN SAP V1N YSP 16 32 4}         YSN_b {SAN SAP V1P YSN 16 32 4}
    INV0 {T0 T0 VSS T0B 0.65 1.3 1}         INV1 {T1 T1 VSS T1B 0.65 1.3 1}
    INV2 {T2 T2 VSS T2B 0.65 1.3 1}         INV3 {T3 T3 VSS T3B 0.65 1.3 1}
}
# The rows, slice 0 first (row 0 meets the bus field). The users of V1P/N and V2P/N (the sign switches, the
# samplers of v1 and v2) stay left of slice 12; the sum nodes' hold switches take slice 17 of rows 0 and 1,
# with two empty slices before SUMP's.
set band {
    {INV0 G1P_b G1N_b G1P_k G1N_k G2P_b G2N_b G2P_k G2N_k G3P_b G3N_b G3P_k G3N_k G4P_b BXP_2 - - SUMP_h}
    {INV1 YG4P_b YG4P_k YG4N_b YG4N_k G4N_b G4P_k G4N_k BP_1 BN_1 BP_2 BN_2 - SUMN_h}
    {INV2 YBP_1 YBN_1 YBP_2 YBN_2 YG3N_b YG3N_k}
    {INV3 YG2N_b YG2N_k YQP_2 YQN_2 YG3P_k BR1P_2 BR1N_2}
    {BR1P_1 BR1N_1 BXN_1 BXP_1 SP_a SP_b SN_a SN_b YG1N_k YG2P_b YG2P_k}
    {YSN_b YQP_1 YQN_1 YG1P_k YG1N_b BXN_2}
    {YSP_a YSP_b YSN_a YG1P_b YG3P_b}
}
set xend [expr {$X0 + 18 * $SW}]
# the buses' places: channel r lies between row r's VSS rail and row r - 1's VDD rail (row 0's n buses have
# free room up to 20 in their row's frame, below the bus field; row 6's p buses lie between the band's foot
# and their rail)
for {set r 0} {$r <= 7} {incr r} {
    set ns [lindex $nord $r]
    set ps [lindex $pord [expr {$r - 1}]]
    set yb [expr {$r < 7 ? (6 - $r) * $RH + 11.5 : 0.0}]
    set yt [expr {$r > 0 ? (7 - $r) * $RH + 6.6 : 6 * $RH + 20.0}]
    set nc [expr {[llength $ns] + [llength $ps]}]
    set gap [expr {($yt - $yb - 0.28 * $nc) / ($nc + 1)}]
    # centres on a 10 nm grid, so that every via lands on the 5 nm grid
    set i 0; foreach n $ns { set nby($r,$n) [expr {round(100 * ($yb + $gap + 0.14 + ($gap + 0.28) * $i)) / 100.0}]; incr i }
    set i 0; foreach n $ps { set pby([expr {$r - 1}],$n) [expr {round(100 * ($yt - $gap - 0.14 - ($gap + 0.28) * $i)) / 100.0}]; incr i }
}
# each bus's last gate in its row; a row's gate nets must be its bus lists
for {set r 0} {$r < 7} {incr r} {
    set s 0
    foreach name [lindex $band $r] {
        if {$name eq "-"} { incr s; continue }
        lassign $tg($name) ng pg
        set nend($r,$ng) [expr {$X0 + $SW * $s + 0.8}]
        set pend($r,$pg) [expr {$X0 + $SW * $s + 0.8}]
        incr s [lindex $tg($name) 6]
    }
    foreach k {n p} ord {nord pord} {
        set used [lsort [lmap e [array names ${k}end $r,*] {lindex [split $e ,] 1}]]
        if {$used ne [lsort [lindex [set $ord] $r]]} { error "row $r: $k gates take {$used}, $ord lists {[lindex [set $ord] $r]}" }
    }
}
for {set r 0} {$r < 7} {incr r} {
    set Y [expr {(6 - $r) * $RH}]
    # rails, taps, n-well and gate buses along the row
    R m2 [expr {$leftx(VDD) - 0.2}] [expr {$Y + 6.6}] $xend [expr {$Y + 7.0}]
    V v2 $leftx(VDD) [expr {$Y + 6.8}] 0.28
    R m2 [expr {$leftx(VSS) - 0.2}] [expr {$Y + 11.1}] $xend [expr {$Y + 11.5}]
    V v2 $leftx(VSS) [expr {$Y + 11.3}] 0.28
    R nwell [expr {$X0 - 0.2}] [expr {$Y + 7.05}] [expr {$xend + 0.2}] [expr {$Y + 9.1}]
    R nsubdiff $X0 [expr {$Y + 7.25}] $xend [expr {$Y + 7.65}]
    R li [expr {$X0 + 0.07}] [expr {$Y + 7.365}] [expr {$xend - 0.07}] [expr {$Y + 7.535}]
    R nsubdiffcont [expr {$X0 + 0.15}] [expr {$Y + 7.365}] [expr {$xend - 0.15}] [expr {$Y + 7.535}]
    R psubdiff $X0 [expr {$Y + 10.52}] $xend [expr {$Y + 10.92}]
    R li [expr {$X0 + 0.07}] [expr {$Y + 10.635}] [expr {$xend - 0.07}] [expr {$Y + 10.805}]
    R psubdiffcont [expr {$X0 + 0.15}] [expr {$Y + 10.635}] [expr {$xend - 0.15}] [expr {$Y + 10.805}]
    lappend feedy(VDD) [expr {$Y + 6.8}]
    lappend feedy(VSS) [expr {$Y + 11.3}]
    foreach n [lindex $nord $r] {
        R m2 [expr {$leftx($n) - 0.2}] [expr {$nby($r,$n) - 0.14}] $nend($r,$n) [expr {$nby($r,$n) + 0.14}]
        V v2 $leftx($n) $nby($r,$n) 0.28
        lappend feedy($n) $nby($r,$n)
    }
    foreach n [lindex $pord $r] {
        R m2 [expr {$leftx($n) - 0.2}] [expr {$pby($r,$n) - 0.14}] $pend($r,$n) [expr {$pby($r,$n) + 0.14}]
        V v2 $leftx($n) $pby($r,$n) 0.28
        lappend feedy($n) $pby($r,$n)
    }
    for {set s 0} {$s < 18} {incr s} {
        set X [expr {$X0 + $SW * $s}]
        # taps to the rails, mid-slice
        foreach {yt y1 y2 yv} [list 7.45 6.62 7.61 6.8 10.72 10.59 11.48 11.3] {
            R viali [expr {$X + 5.415}] [expr {$Y + $yt - 0.085}] [expr {$X + 5.585}] [expr {$Y + $yt + 0.085}]
            R m1 [expr {$X + 5.35}] [expr {$Y + $y1}] [expr {$X + 5.65}] [expr {$Y + $y2}]
            V v1 [expr {$X + 5.5}] [expr {$Y + $yv}] 0.26
        }
    }
    set s 0
    foreach name [lindex $band $r] {
        if {$name eq "-"} { incr s; continue }
        set X [expr {$X0 + $SW * $s}]
        lassign $tg($name) ng pg sn dn wn wp k
        # the gate's last slice
        set XL [expr {$X + $SW * ($k - 1)}]
        incr s $k
        set xd [expr {$X + 0.8}]
        set inv [string match INV* $name]
        if {$inv} {
            mos n nmos $xd [expr {$Y + $yn}] $wn 0.15
            mos p pmos $xd [expr {$Y + $yp}] $wp 0.15
            set lp 0.15
        } else {
            mos n nmoslvt $xd [expr {$Y + $yn}] $wn 0.15
            mos p pmoslvt $xd [expr {$Y + $yp}] $wp 0.35
            set lp 0.35
        }
        gate $xd [expr {$Y + $yn}] $nby($r,$ng)
        gate $xd [expr {$Y + $yp}] $pby($r,$pg)
        # D bar: the two drains
        set ydb [expr {$Y + $yp + $lp / 2 + 0.03}]
        set ydt [expr {$Y + $yn - 0.105}]
        set yd [expr {($ydb + $ydt) / 2}]
        set yst [expr {$Y + $yn + 0.105}]
        set ysb [expr {$Y + $yp - $lp / 2 - 0.03}]
        if {$inv} {
            R m1 $xd $ydb [expr {$xd + $wp}] $ydt
            # n source to the VSS rail, p source to the VDD rail, output on metal2 to its left-edge line
            R m1 [expr {$xd + $wn}] [expr {$yst}] [expr {$X + 2.6}] [expr {$yst + 0.23}]
            R m1 [expr {$X + 2.3}] $yst [expr {$X + 2.6}] [expr {$Y + 11.48}]
            V v1 [expr {$X + 2.45}] [expr {$Y + 11.3}] 0.26
            R m1 [expr {$xd + $wp}] [expr {$ysb - 0.23}] [expr {$X + 3.3}] $ysb
            R m1 [expr {$X + 3.0}] [expr {$Y + 6.62}] [expr {$X + 3.3}] $ysb
            V v1 [expr {$X + 3.15}] [expr {$Y + 6.8}] 0.26
            V v1 [expr {$X + 1.5}] $yd 0.26
            R m2 [expr {$leftx($dn) - 0.2}] [expr {$yd - 0.14}] [expr {$X + 1.66}] [expr {$yd + 0.14}]
            V v2 $leftx($dn) $yd 0.28
            lappend feedy($dn) $yd
            continue
        }
        R m1 $xd $ydb [expr {$XL + 9.8}] $ydt
        # sources: n's strip and p's strip run right and meet at 10.1..10.4 of the last slice
        R m1 [expr {$xd + $wn}] $yst [expr {$XL + 10.4}] [expr {$yst + 0.23}]
        R m1 [expr {$xd + $wp}] [expr {$ysb - 0.23}] [expr {$XL + 10.4}] $ysb
        R m1 [expr {$XL + 10.1}] [expr {$ysb - 0.23}] [expr {$XL + 10.4}] [expr {$yst + 0.23}]
        set xdr [expr {$X + 1.0 + 0.66 * (2 * $r)}]
        set xsr [expr {$X + 1.0 + 0.66 * (2 * $r + 1)}]
        if {$dn eq "SUMP" || $dn eq "SUMN"} {
            # the hold switches take D on the right place of their pair: SUMN then steps right unhindered
            set t $xdr; set xdr $xsr; set xsr $t
            set sumx($dn) $xdr
            set sumy($dn) $yd
        } else {
            stack $xdr $yd [expr {$liney($dn) + 0.2}]
            V v3 $xdr $liney($dn) 0.32
            reach $dn $xdr
        }
        stack $xsr [expr {$yst + 0.115}] [expr {$liney($sn) + 0.2}]
        V v3 $xsr $liney($sn) 0.32
        reach $sn $xsr
    }
}
# left-edge lines: from the band's foot to their highest feed; VSS on up to its bus line
foreach n $left {
    set x $leftx($n)
    set y1 [expr {[tcl::mathfunc::max {*}$feedy($n)] + 0.3}]
    if {$n eq "VSS"} { set y1 [expr {$liney(VSS) + 0.2}]; reach VSS $x }
    R m3 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] $y1
}
# the bus field's lines, each as long as its connections
foreach n $lines {
    set xs [lsort -real $reach_x($n)]
    R m3 [expr {[lindex $xs 0] - 0.3}] [expr {$liney($n) - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$liney($n) + 0.2}]
}

# ------------------------------------------------------------------ the sum nodes' way up
# SUMP from its hold switch goes straight up at x = 198.3, 14 um right of the array; SUMN steps right to 204
# between the band and the bus field, where no riser is. Each turns to metal5 below the top buses.
stack $sumx(SUMP) $sumy(SUMP) 355.0
stack $sumx(SUMN) $sumy(SUMN) 128.97
R m4 [expr {$sumx(SUMN) - 0.17}] 128.63 204.17 128.97
R m4 203.83 128.63 204.17 355.0
foreach {n x} [list SUMP $sumx(SUMP) SUMN 204.0] {
    R m4 [expr {$x - 0.65}] 353.8 [expr {$x + 0.65}] 355.4
    V v4 $x 354.6 1.18
    R m5 [expr {$x - 0.8}] 353.8 [expr {$x + 0.8}] [expr {$topy($n) + 0.8}]
    V v4 $x $topy($n) 1.18
    lappend topx($n) $x
}
# the top-plate buses, with VSS metal4 between them, tied down the left ring column
foreach n {VGN VGP TOP1P TOP1N SUMP SUMN} {
    set xs [lsort -real $topx($n)]
    R m4 [expr {[lindex $xs 0] - 2.0}] [expr {$topy($n) - 0.65}] [expr {[lindex $xs end] + 0.8}] [expr {$topy($n) + 0.65}]
}
R m4 [expr {$XA + 0.195}] [expr {$YA + 30 * $PY + 4.0}] [expr {$XA + 4.805}] [expr {$topy(SUMN) - 1.05}]
foreach n {VGN VGP TOP1P TOP1N SUMP} {
    R m4 [expr {$XA + 4.0}] [expr {$topy($n) + 1.05}] 206.0 [expr {$topy($n) + 1.45}]
}

# ------------------------------------------------------------------ labels: ports in the subcircuit's order
set i 1
foreach n {VDD VSS VCM V1P V1N V2P V2N VGP VGN TOP1P TOP1N SUMP SUMN T3 T2 T1 T0 SAP SAN P1 P1B P1D P1DB P2D P2DB} {
    if {[info exists topy($n)]} {
        LBL $n metal4 [expr {[lindex [lsort -real $topx($n)] 0] - 1.6}] $topy($n) $i
    } elseif {[info exists leftx($n)]} {
        LBL $n metal3 $leftx($n) 0.3 $i
    } else {
        LBL $n metal3 [expr {[lindex [lsort -real $reach_x($n)] 0] - 0.1}] $liney($n) $i
    }
    incr i
}
# inner nets, named as in the schematic
foreach n $lines {
    if {[lsearch {VCM V1P V1N V2P V2N VSS} $n] < 0} {
        LBL $n metal3 [expr {[lindex [lsort -real $reach_x($n)] end] + 0.1}] $liney($n)
    }
}
foreach n {T0B T1B T2B T3B} { LBL $n metal3 $leftx($n) 0.3 }

select top cell
set here [pwd]
cd $out
save tune_array
gds write tune_array.gds
cd $here
puts "tune_array: [expr {[lindex [box size] 0] * 0.005}] x [expr {[lindex [box size] 1] * 0.005}] um, written to $out"
quit -noprompt
