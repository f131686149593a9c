// Co-simulation top for ngspice d_cosim (Icarus, simulation="ivlng"): the synthesised gate
// netlist build/ctrl/sharne_ctrl.v, run on the kit's cell Verilog models, behind scalar
// ports. d_cosim maps its input vector to the input ports and its output vector to the
// output ports in the order declared here (cells/sharne_ctrl_cosim.spice follows it).
`timescale 1ns / 1ps
module sharne_ctrl_cosim (
    input  wire CLK, PD, CODE3, CODE2, CODE1, CODE0, BIAS_OK,
    output wire T3, T2, T1, T0, SAP, SAN, RST, HOLD, READY, CODE_ERR
);
  sharne_ctrl u (.CLK(CLK), .PD(PD), .CODE({CODE3, CODE2, CODE1, CODE0}), .BIAS_OK(BIAS_OK),
                 .T({T3, T2, T1, T0}), .SAP(SAP), .SAN(SAN), .RST(RST), .HOLD(HOLD),
                 .READY(READY), .CODE_ERR(CODE_ERR));
endmodule
