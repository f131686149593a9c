Sharne top at CODE {code}: whole macro, -6 dBFS tone at the drawn centre through 1 kOhm a side
* Filled in by benches/top.py (fields in braces). Every analog block is transistors; the logic runs as its
* synthesised netlist in d_cosim with kit buffers on its outputs.
.include {header}
.include {netlist}
.include {root}/cells/sharne.spice
.include {ctrl}

Vdd VDD 0 {{vdd}}
Vss VSS 0 0
* 2 MHz clock, CLK high is phase 1, 1 ns edges through 100 Ohm. It starts one clock before PD falls: a chip
* may stop the clock in power-down, and a static clock costs no time steps. Its edges are breakpoints, so
* every clock edge is taken from a short step.
Vclk clks 0 PULSE(0 {{vdd}} {clkstart} 1n 1n 249n 500n)
Rclk clks CLK 100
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

* Step control (docs/design-notes.md, the whole macro in ngspice). Sources that drive nothing, each a
* resistor to ground, whose corners are breakpoints: 3 and 2 ns before every clock edge, so no step is
* tried across an edge from a long one (a long step then a short one at the edge swapped a decided latch),
* and a 0.3 ns grid over the comparator's decision in every clock of the record, from the strobe's time at
* this corner (benches/top.py measures it first): the StrongARM regenerates with a time constant near
* 0.1 ns, and a step several of them long flips the growing mode's sign.
{breakpoints}
* Tolerances: chgtol 1e-14 C (ngspice's own; at 1e-13 the truncation-error control was blind to the latch's
* few-fF nodes), trtol 7 (ngspice's own, which its XSPICE devices would lower to 1 for the whole circuit),
* reltol 2e-3, Gear's rule, KLU. The run proves itself: every decision against the sum nodes
* (sharne.decide) and DOUT's crossings (sharne.record).
.options method=gear reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-14 klu
.control
set num_threads=1
set xtrtol=7
save {saves}
tran 100n {stop}
if length(time) < 10
  echo "top: transient failed"
  quit 1
end
{write}
quit 0
.endc
.end
