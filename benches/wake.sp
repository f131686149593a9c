Sharne wake: whole macro from power-down, IBIAS on 5 us before PD falls, clock running, logic in d_cosim
* PD falls 5.1 us in (phase 1 of clock 10); the logic counts 32 clocks and raises READY. At READY the bench
* reads the integrators' output common mode against VCM and each bias against its final value (30 clocks
* later). benches/wake_post.py prints cm_error_mv and bias_error_pct, and counts reset clocks whose D or DB
* was not at a rail (F8).
* filled in by benches/macro_run.py: the corner's header, the cells, the levels above them, the logic's d_cosim view
.include {header}
.include {netlist}
.include {root}/cells/sharne.spice
.include {ctrl}

.param T=500n
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Bclk clks 0 V={{vdd}}/2*(1+tanh(175*sin(2*pi*2e6*time)))
Rclk clks CLK 100
Vpd pds 0 PWL(0 {{vdd}} 5.1u {{vdd}} 5.101u 0)
Rpd pds PD 100
* the chip's reference: a 10 uA sink mirrored by a PMOS from its own supply, so the IBIAS pin floats toward
* VDD while the macro refuses the current in power-down (an ideal current source would force it)
Vref vref 0 {{vdd}}
Iref mref 0 10u
XMr mref mref vref vref sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo ibm mref vref vref sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vib ibm IBIAS 0
* CODE 0: the largest bank, the slowest wake
Rc3 VSS CODE3 1k
Rc2 VSS CODE2 1k
Rc1 VSS CODE1 1k
Rc0 VSS CODE0 1k
Vcmi cmi 0 {{vdd/2}}
Rip cmi VINP 1k
Rin cmi VINN 1k
Cdout DOUT 0 50f
Cready READY 0 50f
Cerr CODE_ERR 0 50f
Cvcm VCM 0 1p
xdut VDD VSS VINP VINN CLK PD CODE3 CODE2 CODE1 CODE0 IBIAS VCM DOUT READY CODE_ERR sharne

* The logic runs in d_cosim, as in the top bench: as kit transistors it needs gear at reltol 1e-4 to keep its
* flip-flops right, which did not finish 74 clocks in 26 minutes (docs/design-notes.md). The top bench's
* tolerances (10 uV, 0.1 nA, truncation 20 times the default) and a smooth clock with no breakpoints.
.options reltol=1e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13 trtol=20
.control
set num_threads=1
save v(READY) v(VCM) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vbn) v(xdut.vcn) v(xdut.vcp) v(xdut.vbp) v(xdut.d) v(xdut.db)
tran 100n 37u
if length(time) < 10
  echo "wake: transient failed"
  quit 1
end
wrdata wake.txt v(READY) v(VCM) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vbn) v(xdut.vcn) v(xdut.vcp) v(xdut.vbp) v(xdut.d) v(xdut.db)
quit 0
.endc
.end
