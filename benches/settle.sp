Sharne settle: delay cell 1 with its real load, the largest step in phase 2
* The whole resonator (cell 1 drives cell 2, the tuning array and the comparator's sum network) at CODE 8,
* the largest bank sampled through Sa+, u = 0. The DAC pumps the resonance: d = +1, -1, +1 in clocks
* 4, 5, 6 (the ideal loop's equations give v1 = -0.08, +0.22, -0.36 FS), so clock 6's transfer moves v1 by
* 0.57 FS, about 1 V differential: the largest step the states take at -6 dBFS. Clocks from clkgen, bias
* from the bias block, D/DB with the comparator's timing (20 ns after phase 2 starts) through 100 Ohm.
* Clock 6's phase 2 is held for 3 us (CLK stays low from 3.25 us to 6.25 us): its first 250 ns are the
* normal transfer, and v1 at the end of the long phase is the settled final value, so a slow tail shows.
* benches/settle_post.py reads the transfer of clock 6 and prints settle_ns to 0.05% of that final value.

.include ../cells/resonator.spice

.param T=500n
Vdd VDD 0 {vdd}
Vss VSS 0 0
* clocks 0..6 as a 2 MHz clock with 1 ns edges, then clock 6's phase 2 held until 6.25 us
Vclk clks 0 PWL(0 0 1n {vdd} 250n {vdd} 251n 0 500n 0 501n {vdd} 750n {vdd} 751n 0 1000n 0 1001n {vdd} 1250n {vdd} 1251n 0 1500n 0 1501n {vdd} 1750n {vdd} 1751n 0 2000n 0 2001n {vdd} 2250n {vdd} 2251n 0 2500n 0 2501n {vdd} 2750n {vdd} 2751n 0 3000n 0 3001n {vdd} 3250n {vdd} 3251n 0 6250n 0 6251n {vdd})
Rclk clks CLK 100
Ibias VDD IBIAS 10u
Vpd PD 0 0
xclk VDD VSS CLK P1 P1B P2 P2B P1D P1DB P2D P2DB clkgen
* the divider gives the reference VREF; the VCM buffer drives every plate, as in the macro
xbias VDD VSS IBIAS PD VBN VCN VCP VBP VREF BIAS_OK bias
xvcm VDD VSS VREF VBN VCN PD VCM vcmbuf
Rinp VCM VINP 1k
Rinn VCM VINN 1k
* CODE 8: every thermometer line high, Sa+
Vt T3 0 {vdd}
Rt0 T3 T0 100
Rt1 T3 T1 100
Rt2 T3 T2 100
Vsap SAP 0 {vdd}
Vsan SAN 0 0
* RST for clocks 0..3
Vrst rsts 0 PWL(0 {vdd} 2.002u {vdd} 2.003u 0)
Rrst rsts RST 100
Crst RST 0 20f
Vd ds 0 PWL(0 0 2.27u 0 2.271u {vdd} 2.501u {vdd} 2.502u 0 3.27u 0 3.271u {vdd} 6.251u {vdd} 6.252u 0)
Rd ds D 100
Cd D 0 20f
Vdb dbs 0 PWL(0 0 2.77u 0 2.771u {vdd} 3.001u {vdd} 3.002u 0)
Rdb dbs DB 100
Cdb DB 0 20f
xres VDD VSS VCM VINP VINN V1P V1N V2P V2N SUMP SUMN D DB RST T3 T2 T1 T0 SAP SAN
+ VBN VCN VCP VBP P1 P1B P2 P2B P1D P1DB P2D P2DB resonator
Csump SUMP VSS 20f
Csumn SUMN VSS 20f

.control
set num_threads=1
save v(V1P) v(V1N) v(P2)
tran 0.2n 6.27u 3u 0.2n
if length(time) < 10
  echo "settle: transient failed"
  quit 1
end
linearize v(V1P) v(V1N) v(P2)
let v1 = v(V1P) - v(V1N)
wrdata settle.txt v1 v(P2)
quit 0
.endc
.end
