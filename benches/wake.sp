Sharne wake ({case}): whole macro from power-down, clock running, logic in d_cosim
* One case of the wake bench (benches/macro_run.py wake fills in the fields in braces):
*   wake    IBIAS on from the start, 5 us before PD falls (the datasheet's precondition), PD falls 5.1 us in;
*   sleep   the same, then PD raised while the macro converts, once in phase 1 and once in phase 2, and
*           released after 2 us of sleep each time;
*   late    IBIAS rising with PD's release, tau 6 us (outside the precondition: recorded with its error);
*   absent  no IBIAS at all (READY must stay low).
* The logic counts 32 clocks from PD's release and BIAS_OK both sampled high and raises READY. The bias is
* judged as branch currents: a probe NMOS (L = 3 um, W = 2 um: one uA of the OTAs' sinks) on a copy of VBN
* and a probe PMOS (L = 3 um, W = 4 um: one uA of their top sources) on a copy of VBP, each at the drain
* voltage its branch sees; VCN, VCP and VCM as voltages. benches/wake_post.py judges them at READY against
* their settled values, 35 to 50 clocks after the first READY.
.include {header}
.include {netlist}
.include {root}/cells/sharne.spice
.include {ctrl}

Vdd VDD 0 {{vdd}}
Vss VSS 0 0
* a smooth 2 MHz clock, high (phase 1) in the first half of each period
Bclk clks 0 V={{vdd}}/2*(1+tanh(175*sin(2*pi*2e6*time)))
Rclk clks CLK 100
Vpd pds 0 PWL({pd_pwl})
Rpd pds PD 100
* the chip's reference: a sink mirrored by a PMOS from its own supply, so the IBIAS pin floats toward VDD
* while the macro refuses the current in power-down (an ideal current source would force it)
Vref vref 0 {{vdd}}
{iref}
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

* branch-current probes on ideal copies of the two current-setting bias lines (they load nothing)
Bgn gn 0 V=v(xdut.vbn)
XPn pnd gn 0 0 sky130_fd_pr__nfet_01v8 L=3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vpn pnd 0 0.25
Bgp gp 0 V=v(xdut.vbp)
XPp ppd gp VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpp ppd 0 {{vdd-0.26}}

* The logic runs in d_cosim, as in the top bench: as kit transistors it needs gear at reltol 1e-4 to keep its
* flip-flops right, which did not finish 74 clocks in 26 minutes (docs/design-notes.md). The top bench's
* tolerances (10 uV, 0.1 nA, truncation 20 times the default) and a smooth clock with no breakpoints; KLU, as
* in the top bench (the ring-down's fit was the same to 1e-10 with it, at 1.3 to 1.7 times less CPU).
.options reltol=1e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13 trtol=20 klu
.control
set num_threads=1
save v(READY) v(VCM) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcn) v(xdut.vcp) v(xdut.d) v(xdut.db) i(Vpn) i(Vpp) v(DOUT) v(PD) v(xdut.bias_ok)
tran 100n {stop}
if length(time) < 10
  echo "wake: transient failed"
  quit 1
end
wrdata {out} v(READY) v(VCM) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcn) v(xdut.vcp) v(xdut.d) v(xdut.db) i(Vpn) i(Vpp) v(DOUT) v(PD) v(xdut.bias_ok)
quit 0
.endc
.end
