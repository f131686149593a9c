# Block interfaces

Every leaf cell is `cells/NAME/NAME.sch`, netlisted by xschem to `build/xschem/NAME.spice` as `.subckt NAME` with
the ports below, in this order. Supply VDD (1.71 to 1.89 V), VSS = 0. VCM = VDD/2 from the bias block.
Full scale is the rails: +-VDD differential. fs = 2 MHz, T = 500 ns.

| cell | ports, in order |
|---|---|
| clkgen | VDD VSS CLK P1 P1B P2 P2B P1D P1DB P2D P2DB |
| bias | VDD VSS IBIAS PD VBN VCN VCP VBP VCM BIAS_OK |
| ota | VDD VSS INP INN OUTP OUTN VCM VBN VCN VCP VBP P1 P1B P2 P2B |
| comparator | VDD VSS INP INN P2D HOLD PD DOUT D DB |
| tune_array | see cells/resonator.spice |
| sc1, sc2 | see cells/resonator.spice |
| sharne_ctrl | CLK PD CODE3 CODE2 CODE1 CODE0 BIAS_OK T3 T2 T1 T0 SAP SAN RST HOLD READY CODE_ERR VDD VSS |

Phases: CLK high is phase 1 (P1), low is phase 2 (P2). P1 and P2 never overlap (gap >= 5 ns at every
corner). P1D and P2D are P1 and P2 with their falling edges 2 to 5 ns later. xB is the complement of x.
Switches at virtual grounds and at the comparator's sum nodes open on P1/P2; switches on driven plates on P1D/P2D.

OTA: INP/INN are the inputs, OUTP rises when INP rises. In a delay cell, Cf runs from OUTP to INN and from
OUTN to INP. The OTA is active in phase 2 (charge transfer) and holds its output in phase 1 while the next
stage samples it.

Comparator: INP/INN are the two sum nodes of the y network. d = +1 when INP > INN. D and DB are the DAC
drive lines: both low while the StrongARM is precharged; in phase 2, once decided, D high for d = +1 or DB
high for d = -1. DOUT is the SR latch's d (1 for d = +1), buffered. While HOLD or PD is high the comparator
stays precharged with its tail off and its latch at d = -1 (DOUT = 0, D = DB = 0); HOLD is RST one clock
later from sharne_ctrl, so the first phase 2 after RST falls takes no decision. HOLD is taken in only while
P2D is low, so a strobe starts only at P2D's rising edge.
