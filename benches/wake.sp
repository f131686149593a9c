Sharne wake: whole macro from power-down, IBIAS on 5 us before PD falls, clock running, logic as kit transistors
* PD falls 5.1 us in (phase 1 of clock 10); the logic counts 32 clocks and raises READY. At READY the bench
* reads the integrators' output common mode against VCM and each bias against its final value (30 clocks
* later). benches/wake_post.py prints cm_error_mv and bias_error_pct, and counts reset clocks whose D or DB
* was not at a rail (F8).
.include ../cells/sharne.spice

.param T=500n
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk clks 0 PULSE(0 {vdd} 0 1n 1n 249n 500n)
Rclk clks CLK 100
Vpd pds 0 PWL(0 {vdd} 5.1u {vdd} 5.101u 0)
Rpd pds PD 100
Ibias VDD IBIAS 10u
* CODE 0: the largest bank, the slowest wake
Rc3 VSS CODE3 1k
Rc2 VSS CODE2 1k
Rc1 VSS CODE1 1k
Rc0 VSS CODE0 1k
Vcmi cmi 0 {vdd/2}
Rip cmi VINP 1k
Rin cmi VINN 1k
Cdout DOUT 0 50f
Cready READY 0 50f
Cerr CODE_ERR 0 50f
Cvcm VCM 0 1p
xdut VDD VSS VINP VINN CLK PD CODE3 CODE2 CODE1 CODE0 IBIAS VCM DOUT READY CODE_ERR sharne

* the logic as kit transistors keeps its flip-flops right only with gear at reltol 1e-4
* (docs/design-notes.md): the trapezoidal rule mis-clocked the LFSR within 11 clocks
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(READY) v(VCM) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vbn) v(xdut.vcn) v(xdut.vcp) v(xdut.vbp) v(xdut.d) v(xdut.db)
tran 25n 37u
if length(time) < 10
  echo "wake: transient failed"
  quit 1
end
linearize v(READY) v(VCM) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vbn) v(xdut.vcn) v(xdut.vcp) v(xdut.vbp) v(xdut.d) v(xdut.db)
wrdata wake.txt v(READY) v(VCM) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vbn) v(xdut.vcn) v(xdut.vcp) v(xdut.vbp) v(xdut.d) v(xdut.db)
quit 0
.endc
.end
