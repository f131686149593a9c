* Sharne: second-order switched-capacitor bandpass sigma-delta modulator, fs = 2 MHz.
*
* CODE[3:0] = 0..8 puts the notch at arccos(-a)/(2 pi) of fs with a = +-n/48 (cells/resonator.spice).
* VINP/VINN: input at VCM +- 0.1 V common mode; full scale is the rails, +-VDD differential.
* IBIAS: 10 uA into the pin. PD high: power-down, integrators reset, DOUT = 0, READY = 0.
* DOUT: 1 for d = +1, valid while READY is high. CODE 9..15: refused, CODE_ERR high.
* The logic sharne_ctrl is a separate view: the kit's cells from synthesis (build/ctrl/sharne_ctrl.spice)
* or the same netlist in d_cosim (cells/sharne_ctrl_cosim.spice); a bench includes one of them.

.include resonator.spice

.subckt sharne VDD VSS VINP VINN CLK PD CODE3 CODE2 CODE1 CODE0 IBIAS VCM DOUT READY CODE_ERR
xclk VDD VSS CLK P1 P1B P2 P2B P1D P1DB P2D P2DB clkgen
* the bias block's divider gives VREF, unloaded; the buffer drives VCM, every plate and the OTAs' CMFB (R6)
xbias VDD VSS IBIAS PD VBN VCN VCP VBP VREF BIAS_OK bias
xvcm VDD VSS VREF VBN VCN PD VCM vcmbuf
xctrl CLK PD CODE3 CODE2 CODE1 CODE0 BIAS_OK T3 T2 T1 T0 SAP SAN RST HOLD READY CODE_ERR VDD VSS sharne_ctrl
xres VDD VSS VCM VINP VINN V1P V1N V2P V2N SUMP SUMN D DB RST T3 T2 T1 T0 SAP SAN
+ VBN VCN VCP VBP P1 P1B P2 P2B P1D P1DB P2D P2DB resonator
* the comparator is held while HOLD (RST one clock later, from the sequencer) or PD is high
xcmp VDD VSS SUMP SUMN P2D HOLD PD DOUT D DB comparator
.ends sharne
