Sharne top at CODE {code}: whole macro, -6 dBFS tone at the drawn centre through 1 kOhm a side
* Filled in by benches/top.py (fields in braces). Every analog block is transistors; the logic runs as its
* synthesised netlist in d_cosim with kit buffers on its outputs.
.include {header}
.include {netlist}
.include {root}/cells/sharne.spice
.include {ctrl}

Vdd VDD 0 {{vdd}}
Vss VSS 0 0
* 2 MHz clock, CLK high is phase 1: a smooth square (10-90% in about 1 ns, no breakpoints of its own: the
* event-driven logic makes ngspice restart its time step at every source breakpoint), 100 Ohm source
Bclk clks 0 V={{vdd}}/2*(1+tanh(175*sin(2*pi*2e6*time)))
Rclk clks CLK 100
* one breakpoint 3 ns before each rising clock edge (this source drives nothing else): the step is cut
* there and grows again from a small one through the edge, so no step is tried across the end of the
* comparator's strobe; a step rejected there let ngspice restart from a precharged comparator, which then
* decided again (docs/design-notes.md)
Vbp bp 0 PULSE(0 1 497n 1n 1n 1n 500n)
Rbp bp 0 1k
* power-down released in phase 1, 5.1 us in: IBIAS has been on for 5 us (the datasheet's precondition)
Vpd pds 0 PWL(0 {{vdd}} {pdfall} {{vdd}} {pdfall2} 0)
Rpd pds PD 100
* the chip's reference: a 10 uA sink mirrored by a PMOS from its own supply, so the IBIAS pin floats toward
* VDD while the macro refuses the current in power-down (an ideal current source would force it)
Vref vref 0 {{vdd}}
Iref mref 0 10u
XMr mref mref vref vref sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo ibm mref vref vref sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vib ibm IBIAS 0
* CODE through 1 kOhm: static for the whole run
Vc3 c3s 0 {c3}
Rc3 c3s CODE3 1k
Vc2 c2s 0 {c2}
Rc2 c2s CODE2 1k
Vc1 c1s 0 {c1}
Rc1 c1s CODE1 1k
Vc0 c0s 0 {c0}
Rc0 c0s CODE0 1k
* input: common mode VDD/2, A cos(2 pi f0 t) a side = -6 dBFS differential, 1 kOhm source a side
Vcmi cmi 0 {{vdd/2}}
Vip ips cmi SIN(0 {side} {fin} 0 0 90)
Vin ins cmi SIN(0 {{-{side}}} {fin} 0 0 90)
Rip ips VINP 1k
Rin ins VINN 1k
* pin loads
Cdout DOUT 0 50f
Cready READY 0 50f
Cerr CODE_ERR 0 50f
Cvcm VCM 0 1p

xdut VDD VSS VINP VINN CLK PD CODE3 CODE2 CODE1 CODE0 IBIAS VCM DOUT READY CODE_ERR sharne

* Gear's rule, not the trapezoidal: on the StrongARM's regenerating nodes the trapezoidal rule flips the sign
* of a growing mode from step to step once the step is longer than twice its time constant; it got 19 of 104
* decisions wrong at inputs up to 58 mV, Gear's rule 0 to 3, all under 7 mV (docs/design-notes.md). At 0.2%
* relative it takes as many points as the trapezoidal rule at 0.1%. Absolute: 10 uV and 0.1 nA (the criteria
* of sharne.codes look at dB and density).
.options method=gear reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13
.control
set num_threads=1
save v(DOUT) v(READY) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
tran 100n {stop}
if length(time) < 10
  echo "top: transient failed"
  quit 1
end
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
wrdata {out} v(DOUT) v(READY) v1 v2
quit 0
.endc
.end
