// Reset test of the synthesised sharne_ctrl gate netlist (build/ctrl/sharne_ctrl.v) with
// the kit's cell Verilog models: every register starts unknown, CODE and BIAS_OK are X,
// the clock is stopped (low in one pass, high in the other) and PD rises from X to 1.
// 50 ns later every output bit (T[3:0] SAP SAN RST HOLD READY CODE_ERR) must be 0 or 1.
// Prints "x_outputs = N": the number of output bits that are X or Z, summed over both
// passes (10 bits each).
`timescale 1ns / 1ps
`default_nettype none

module reset_test;
  logic       CLK, PD, BIAS_OK;
  logic [3:0] CODE;
  wire  [3:0] T;
  wire        SAP, SAN, RST, HOLD, READY, CODE_ERR;
  int         x_outputs = 0;

  sharne_ctrl dut (.CLK, .PD, .CODE, .BIAS_OK, .T, .SAP, .SAN, .RST, .HOLD, .READY, .CODE_ERR);

  task automatic count(string pass);
    logic [9:0] o;
    o = {T, SAP, SAN, RST, HOLD, READY, CODE_ERR};
    for (int i = 0; i < 10; i++) if (o[i] !== 1'b0 && o[i] !== 1'b1) x_outputs++;
    $display("%s: T=%b SAP=%b SAN=%b RST=%b HOLD=%b READY=%b CODE_ERR=%b", pass, T, SAP, SAN, RST, HOLD,
             READY, CODE_ERR);
  endtask

  initial begin
    for (int lvl = 0; lvl < 2; lvl++) begin
      // unknown state: X on every input; X on CLK and PD leaves every register X (so in the
      // second pass too: HOLD, READY and the code register were seen X here before PD rose)
      CLK = 1'bx; PD = 1'bx; BIAS_OK = 1'bx; CODE = 4'bxxxx;
      #20;
      CLK = lvl[0];                 // clock stops, inputs stay X
      #20;
      PD = 1'b1;
      #50;
      count(lvl ? "clock stopped high" : "clock stopped low");
    end
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end
endmodule

`default_nettype wire
