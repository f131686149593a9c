Sharne ringdown: the resonator open loop, one DAC kick at each of the nine codes, 10 clocks of ring-down each
* One transient steps through CODE 0..8, 15 clocks a code: 4 clocks of RST (the code changes then),
* one clock whose phase 2 kicks cell 1 through the DAC (d = +1), then 10 clocks of free ring-down (over
* ten mismatch samples at tt a fit of 10 gave r within 4e-5 and f0 within 1e-3 % of fs of a fit of 20 on
* the same records, against the rows' 0.995 and 0.1 %: docs/design-notes.md, note 56). KLU: the same fit to 1e-10, 1.3 to 1.7 times less CPU.
* The input is at VCM through 1 kOhm a side (u = 0). The resonator alone: its eight phase lines come from
* clkgen on the bench's clock, so they carry the corner's own gaps and delays; VCM and the OTA bias come
* from the bias block on the 10 uA bench current.
* benches/ringdown_post.py fits v1[n] = c1 v1[n-1] + c2 v1[n-2] + c0 a code and prints
* cf_error_pct_fs (worst of nine) and pole_radius_min (least of nine).

.include ../cells/resonator.spice

.param T=500n clocks=15 tseg={clocks*T}
* real edges on the bench's logic lines: 100 Ohm into the 20 fF wire and gate load of each line
.param redge=100 cedge=20f

Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS 10u
Vpd PD 0 0
* the eight phase lines from clkgen on a 1 ns-edged 2 MHz clock through 100 Ohm, as in the macro: the
* non-overlap gap and the delayed phases move with the corner (2.5 to 4 ns) as they do in the loop
Vclk clks 0 PULSE(0 {vdd} 0 1n 1n 249n 500n)
Rclk clks CLK 100
xclk VDD VSS CLK P1 P1B P2 P2B P1D P1DB P2D P2DB clkgen

* the divider gives the reference VREF; the VCM buffer drives every plate, as in the macro
xbias VDD VSS IBIAS PD VBN VCN VCP VBP VREF BIAS_OK bias
xvcm VDD VSS VREF VBN VCN PD VCM vcmbuf

* u = 0: both inputs at VCM through the 1 kOhm source
Rinp VCM VINP 1k
Rinn VCM VINN 1k

* code lines: segment s = floor(t/tseg) runs CODE s; each line changes 2 ns after the segment's first CLK rise
Bsap sap_s 0 V={vdd}*u(floor((time-2n)/tseg)-3.5)
Bsan san_s 0 V={vdd}*u(3.5-floor((time-2n)/tseg))
Bt0 t0_s 0 V={vdd}*u(abs(floor((time-2n)/tseg)-4)-0.5)
Bt1 t1_s 0 V={vdd}*u(abs(floor((time-2n)/tseg)-4)-1.5)
Bt2 t2_s 0 V={vdd}*u(abs(floor((time-2n)/tseg)-4)-2.5)
Bt3 t3_s 0 V={vdd}*u(abs(floor((time-2n)/tseg)-4)-3.5)
* RST for the first 4 clocks of each segment; the kick in phase 2 of clock 4, 20 ns after phase 2 starts
Brst rst_s 0 V={vdd}*u(3.5-floor((time-2n-floor((time-2n)/tseg)*tseg)/T))
Bd d_s 0 V={vdd}*u(time-floor(time/tseg)*tseg-4*T-T/2-20n)*u(5*T+1n-(time-floor(time/tseg)*tseg))
Vdb db_s 0 0
Rsap sap_s SAP {redge}
Csap SAP 0 {cedge}
Rsan san_s SAN {redge}
Csan SAN 0 {cedge}
Rt0 t0_s T0 {redge}
Ct0 T0 0 {cedge}
Rt1 t1_s T1 {redge}
Ct1 T1 0 {cedge}
Rt2 t2_s T2 {redge}
Ct2 T2 0 {cedge}
Rt3 t3_s T3 {redge}
Ct3 T3 0 {cedge}
Rrst rst_s RST {redge}
Crst RST 0 {cedge}
Rd d_s D {redge}
Cd D 0 {cedge}
Rdb db_s DB {redge}
Cdb DB 0 {cedge}

xres VDD VSS VCM VINP VINN V1P V1N V2P V2N SUMP SUMN D DB RST T3 T2 T1 T0 SAP SAN
+ VBN VCN VCP VBP P1 P1B P2 P2B P1D P1DB P2D P2DB resonator
* the comparator's input as the sum nodes' load
Csump SUMP VSS 20f
Csumn SUMN VSS 20f

.options klu
.control
set num_threads=1
save v(V1P) v(V1N) v(V2P) v(V2N)
tran 25n 67.5u
if length(time) < 10
  echo "ringdown: transient failed"
  quit 1
end
linearize v(V1P) v(V1N) v(V2P) v(V2N)
let v1 = v(V1P) - v(V1N)
let v2 = v(V2P) - v(V2N)
wrdata ringdown.txt v1 v2
quit 0
.endc
.end
