Sharne pd: power-down current with the clock stopped high and low, IBIAS on and off, logic as kit transistors
* Four copies of the macro, each on its own supply, PD high throughout: CLK stopped high or low, and the
* chip's reference either feeding IBIAS (a PMOS mirror from a separate supply: 10 uA when the pin takes
* it, the pin pulled toward VDD when it does not) or off. The current is the macro's VDD pin plus its IBIAS
* pin, averaged over the last 5 us of a 20 us transient (not an operating point: a failed one would leave
* latches metastable). The run starts from zero (uic) with PD high, and the clock runs three periods before
* it stops high or low, so every latch holds a defined level. idd_na is the largest of the four, in nA.
.include ../cells/sharne.spice

* one case: the reference mirror, the macro and its pin loads; REFON scales the reference's 10 uA sink
.subckt pdcase VDDQ MO IBQ CLKLEVEL REFON VREF
Bref mref 0 I=10u*v(REFON)/{vdd}
XMr mref mref VREF VREF sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo MO mref VREF VREF sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Rclk CLKLEVEL CLK 100
Rpd VDDQ PD 100
Rc3 0 CODE3 1k
Rc2 VDDQ CODE2 1k
Rc1 0 CODE1 1k
Rc0 0 CODE0 1k
Vcmi cmi 0 {vdd/2}
Rip cmi VINP 1k
Rin cmi VINN 1k
Cdout DOUT 0 50f
Cready READY 0 50f
Cerr CODE_ERR 0 50f
xdut VDDQ 0 VINP VINN CLK PD CODE3 CODE2 CODE1 CODE0 IBQ VCM DOUT READY CODE_ERR sharne
.ends pdcase

Vref vref 0 {vdd}
* clocks that run three periods from 0.5 us, then stop high (hi) or low (lo)
Vhi hi 0 PWL(0 0 0.5u 0 0.501u {vdd} 0.75u {vdd} 0.751u 0 1u 0 1.001u {vdd} 1.25u {vdd} 1.251u 0 1.5u 0 1.501u {vdd} 1.75u {vdd} 1.751u 0 2u 0 2.001u {vdd})
Vlo lo 0 PWL(0 0 0.5u 0 0.501u {vdd} 0.75u {vdd} 0.751u 0 1u 0 1.001u {vdd} 1.25u {vdd} 1.251u 0 1.5u 0 1.501u {vdd} 1.75u {vdd} 1.751u 0)
* the reference's enable: on, or off
Von on 0 {vdd}
Voff off 0 0
* each macro's supply and its IBIAS pin are measured through their own sources
Vq1 s1 0 {vdd}
Vq2 s2 0 {vdd}
Vq3 s3 0 {vdd}
Vq4 s4 0 {vdd}
Vi1 mo1 ib1 0
Vi2 mo2 ib2 0
Vi3 mo3 ib3 0
Vi4 mo4 ib4 0
xhion s1 mo1 ib1 hi on vref pdcase
xloon s2 mo2 ib2 lo on vref pdcase
xhioff s3 mo3 ib3 hi off vref pdcase
xlooff s4 mo4 ib4 lo off vref pdcase

.control
set num_threads=1
save i(Vq1) i(Vq2) i(Vq3) i(Vq4) i(Vi1) i(Vi2) i(Vi3) i(Vi4)
tran 50n 20u uic
if length(time) < 10
  echo "pd: transient failed"
  quit 1
end
* a source's current is positive into its + node: the macro draws -i(Vq) and takes +i(Vi) at IBIAS
let i1 = i(Vi1) - i(Vq1)
let i2 = i(Vi2) - i(Vq2)
let i3 = i(Vi3) - i(Vq3)
let i4 = i(Vi4) - i(Vq4)
meas tran a1 avg i1 from=15u to=20u
meas tran a2 avg i2 from=15u to=20u
meas tran a3 avg i3 from=15u to=20u
meas tran a4 avg i4 from=15u to=20u
echo "# clock high, IBIAS on: $&a1 A; clock low, IBIAS on: $&a2 A"
echo "# clock high, IBIAS off: $&a3 A; clock low, IBIAS off: $&a4 A"
let worst = max(max(a1, a2), max(a3, a4))
let idd_na = worst * 1e9
echo "idd_na = $&idd_na"
quit 0
.endc
.end
