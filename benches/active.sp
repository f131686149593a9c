Sharne active: supply current while converting at CODE 4, logic in d_cosim
* PD falls 5.1 us in, READY rises 32 clocks later; the bench averages the supply over the 18 clocks from
* 22.5 us to 31.5 us while a -6 dBFS tone at CODE 4's centre (0.2533 fs) comes through 1 kOhm a side.
* idd_ua is the macro's VDD pin plus the current its IBIAS pin takes from the reference.
* filled in by benches/macro_run.py: the corner's header, the cells, the levels above them, the logic's d_cosim view
.include {header}
.include {netlist}
.include {root}/cells/sharne.spice
.include {ctrl}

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
* CODE 4 = 0100
Rc3 VSS CODE3 1k
Rc2 VDD CODE2 1k
Rc1 VSS CODE1 1k
Rc0 VSS CODE0 1k
Vcmi cmi 0 {{vdd/2}}
Vip ips cmi SIN(0 {{vdd/4}} 506.6k 0 0 90)
Vin ins cmi SIN(0 {{-vdd/4}} 506.6k 0 0 90)
Rip ips VINP 1k
Rin ins VINN 1k
Cdout DOUT 0 50f
Cready READY 0 50f
Cerr CODE_ERR 0 50f
Cvcm VCM 0 1p
xdut VDD VSS VINP VINN CLK PD CODE3 CODE2 CODE1 CODE0 IBIAS VCM DOUT READY CODE_ERR sharne

* The logic runs in d_cosim, as in the top bench: as kit transistors it needs gear at reltol 1e-4 to keep its
* flip-flops right, which did not finish 74 clocks in 26 minutes (docs/design-notes.md). The top bench's
* tolerances (10 uV, 0.1 nA, truncation 20 times the default) and a smooth clock with no breakpoints; KLU, as
* in the top bench (the ring-down's fit was the same to 1e-10 with it, at 1.3 to 1.7 times less CPU).
.options reltol=1e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13 trtol=20 klu
.control
set num_threads=1
save i(Vdd) i(Vib) v(READY)
tran 100n 31.5u
if length(time) < 10
  echo "active: transient failed"
  quit 1
end
meas tran t_ready when v(READY)={{vdd/2}} rise=1
if t_ready > 22.5e-6
  echo "active: READY rose at $&t_ready s, after the window"
  quit 1
end
meas tran i_avg avg i(Vdd) from=22.5u to=31.5u
meas tran i_bias avg i(Vib) from=22.5u to=31.5u
let idd_ua = (i_bias - i_avg) * 1e6
echo "idd_ua = $&idd_ua"
quit 0
.endc
.end
