Sharne active: supply current while converting at CODE 4, logic as kit transistors
* PD falls 5.1 us in, READY rises 32 clocks later; the bench averages the supply over the 18 clocks from
* 22.5 us to 31.5 us while a -6 dBFS tone at CODE 4's centre (0.2533 fs) comes through 1 kOhm a side.
* IBIAS is drawn from the same supply, so idd_ua counts it.
.include ../cells/sharne.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk clks 0 PULSE(0 {vdd} 0 1n 1n 249n 500n)
Rclk clks CLK 100
Vpd pds 0 PWL(0 {vdd} 5.1u {vdd} 5.101u 0)
Rpd pds PD 100
Ibias VDD IBIAS 10u
* CODE 4 = 0100
Rc3 VSS CODE3 1k
Rc2 VDD CODE2 1k
Rc1 VSS CODE1 1k
Rc0 VSS CODE0 1k
Vcmi cmi 0 {vdd/2}
Vip ips cmi SIN(0 {vdd/4} 506.6k 0 0 90)
Vin ins cmi SIN(0 {-vdd/4} 506.6k 0 0 90)
Rip ips VINP 1k
Rin ins VINN 1k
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
save i(Vdd) v(READY)
tran 25n 31.5u
if length(time) < 10
  echo "active: transient failed"
  quit 1
end
meas tran t_ready when v(READY)={vdd/2} rise=1
if t_ready > 22.5e-6
  echo "active: READY rose at $&t_ready s, after the window"
  quit 1
end
meas tran i_avg avg i(Vdd) from=22.5u to=31.5u
let idd_ua = -i_avg * 1e6
echo "idd_ua = $&idd_ua"
quit 0
.endc
.end
