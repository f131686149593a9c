// Self-checking bench of sharne_ctrl against a behavioural reference model.
//
// The reference model is written from the specification, not from the RTL: it counts,
// with an integer, the consecutive rising edges since PD's release at which BIAS_OK was
// sampled high (a low sample or PD sets the count to 0); READY rises at the first edge
// before which that count has reached 32 (edge 32 after PD's release and BIAS_OK were
// both sampled high) and stays high until PD. It decodes codes with a look-up table, and
// takes HOLD after each rising edge as the RST it predicted before that edge (1 while PD
// is high). Every output is compared (with ===, so X or Z counts as a mismatch) 100 ns
// after each rising edge, 100 ns after each falling edge, and 5 ns after every PD change
// (clock running or stopped). Stimulus: directed codes 0..15, random codes (fixed seed),
// PD pulses in the middle of the count, BIAS_OK early, late (29..32 and 50 clocks after
// PD's release), absent, dropping for one clock before READY (at edge 1, 20, 30 and 31:
// the count restarts) and at or after READY (edge 32 and later: READY holds), a
// 200 ns low pulse between two rising edges (not sampled: no restart), and the clock
// stopped high and low with PD high and low.
// Prints "failures = N" (N = compare events with any mismatch), "checks = M",
// "hold_falls = K" (the HOLD releases the model predicted and the checks saw) and
// "restarts = R" (counts the model saw cut by a low BIAS_OK sample before READY).
`timescale 1ns / 1ps
`default_nettype none

module bench;
  localparam real TCLK = 500.0;   // 2 MHz

  logic       CLK = 1'b0, PD = 1'b1, BIAS_OK = 1'b0;
  logic [3:0] CODE = 4'd4;
  wire  [3:0] T;
  wire        SAP, SAN, RST, HOLD, READY, CODE_ERR;

  sharne_ctrl dut (.CLK, .PD, .CODE, .BIAS_OK, .T, .SAP, .SAN, .RST, .HOLD, .READY, .CODE_ERR);

  // ---------------- reference model ----------------
  int   edge_n = -1;            // index of the last rising edge since PD's release
  int   bias_run = 0;           // consecutive edges, since PD's release, with BIAS_OK sampled high
  bit   m_ready = 0, m_err = 0, m_hold = 1;
  int   hold_falls = 0, restarts = 0;
  int   m_code = 4;

  // |code - 4| thermometer and sign, table form
  function automatic logic [5:0] decode(int code);   // {T3 T2 T1 T0, SAP, SAN}
    case (code)
      0: return 6'b1111_01;  1: return 6'b0111_01;  2: return 6'b0011_01;
      3: return 6'b0001_01;  4: return 6'b0000_10;  5: return 6'b0001_10;
      6: return 6'b0011_10;  7: return 6'b0111_10;  8: return 6'b1111_10;
      default: return 6'bxxxx_xx;
    endcase
  endfunction

  always @(posedge PD) begin    // asynchronous reset
    edge_n = -1; bias_run = 0; m_ready = 0; m_err = 0; m_code = 4; m_hold = 1;
  end

  always @(posedge CLK) if (!PD) begin
    edge_n++;
    // HOLD takes the RST of before this edge: it falls one edge after RST
    if (m_hold && m_ready) hold_falls++;
    m_hold = !m_ready;
    // READY at the edge before which BIAS_OK was sampled high at 32 edges in a row
    if (!m_ready && bias_run >= 32) m_ready = 1;
    if (BIAS_OK) bias_run++;
    else begin
      if (!m_ready && bias_run > 0) restarts++;
      bias_run = 0;
    end
    if (CODE <= 8) begin m_code = CODE; m_err = 0; end
    else m_err = 1;
  end

  // ---------------- checker ----------------
  int failures = 0, checks = 0;
  task automatic check(string where);
    logic [5:0] d;
    logic [9:0] got, exp;
    d   = decode(m_code);
    exp = {d[5:2], d[1], d[0], ~m_ready, m_hold, m_ready, m_err};
    got = {T, SAP, SAN, RST, HOLD, READY, CODE_ERR};
    checks++;
    if (got !== exp) begin
      failures++;
      if (failures <= 20)
        $display("MISMATCH %s t=%0t edge=%0d code_in=%0d: got T=%b SAP=%b SAN=%b RST=%b HOLD=%b READY=%b ERR=%b, expected T=%b SAP=%b SAN=%b RST=%b HOLD=%b READY=%b ERR=%b",
                 where, $time, edge_n, CODE, got[9:6], got[5], got[4], got[3], got[2], got[1], got[0],
                 exp[9:6], exp[5], exp[4], exp[3], exp[2], exp[1], exp[0]);
    end
  endtask

  always @(posedge CLK) begin #100; check("after rise"); end
  always @(negedge CLK) begin #100; check("after fall"); end
  always @(PD)          begin #5;   check("after PD");   end

  // ---------------- stimulus ----------------
  bit clk_run = 0;
  always begin                 // toggles on a fixed 250 ns grid while clk_run
    #(TCLK / 2);
    if (clk_run) CLK = ~CLK;
  end

  // run n clocks; inputs change 125 ns after the falling edge (mid low phase)
  task automatic clocks(int n);
    repeat (n) begin
      @(negedge CLK); #125;
    end
  endtask

  task automatic stop_clock(bit level);   // stop with CLK at 'level'
    if (level) @(posedge CLK); else @(negedge CLK);
    clk_run = 0;               // the next half-period tick leaves CLK where it is
    #10;
  endtask

  integer seed = 32'h5EED_C7A1;
  int     r;
  int     glitch_at [6] = '{1, 20, 30, 31, 32, 33};

  initial begin
    // 0) power-up: PD high, clock stopped low, then PD checked with the clock stopped
    #1000;
    PD = 1'b1; #1000;

    // 1) wake-up with BIAS_OK early: READY at edge 32
    clk_run = 1;
    clocks(3);
    BIAS_OK = 1; PD = 0;
    clocks(40);
    if (!READY) $display("NOTE: READY not up after 40 clocks (early bias)");

    // 2) directed codes 0..15 and back to valid
    for (int c = 0; c < 16; c++) begin CODE = c; clocks(2); end
    CODE = 15; clocks(1); CODE = 9; clocks(1); CODE = 3; clocks(2);
    CODE = 8; clocks(1); CODE = 12; clocks(2); CODE = 0; clocks(1);

    // 3) PD pulse in the middle of the count (edge ~10 and ~20), clock running
    PD = 1; clocks(2); PD = 0; clocks(10);
    #37 PD = 1; #200 PD = 0;          // short asynchronous pulse, not at an edge
    clocks(20);
    PD = 1; clocks(1); PD = 0;
    clocks(40);

    // 4) BIAS_OK late: high at edge ~45 after PD's release, drops for 5 clocks 6 clocks
    //    later (before READY: the count restarts), back: READY 32 edges after its return
    PD = 1; BIAS_OK = 0; clocks(2); PD = 0;
    clocks(45); BIAS_OK = 1; clocks(6);
    BIAS_OK = 0; clocks(5); BIAS_OK = 1; clocks(40);
    //    late by 50 clocks: READY 32 edges after BIAS_OK's first sample; then BIAS_OK
    //    drops after READY: READY holds
    PD = 1; BIAS_OK = 0; clocks(2); PD = 0;
    clocks(50); BIAS_OK = 1; clocks(40);
    BIAS_OK = 0; clocks(5); BIAS_OK = 1; clocks(2);

    // 4b) BIAS_OK up before PD's release, sampled low at one edge: edge 1, 20, 30, 31
    //     (before READY: the count restarts, READY 32 edges after the next high sample),
    //     32 (READY rises at that edge all the same) and 33 (after READY: READY holds)
    foreach (glitch_at[i]) begin
      PD = 1; BIAS_OK = 1; clocks(2); PD = 0;
      clocks(glitch_at[i]); BIAS_OK = 0; clocks(1); BIAS_OK = 1;
      clocks(70 - glitch_at[i]);
    end
    //     a 200 ns low pulse between two rising edges is never sampled: no restart
    PD = 1; BIAS_OK = 1; clocks(2); PD = 0;
    clocks(20); @(posedge CLK); #100 BIAS_OK = 0; #200 BIAS_OK = 1;
    clocks(20);

    // 5) BIAS_OK rising 29..32 clocks after PD's release: READY 32 edges after its
    //    first sample
    for (int late = 29; late <= 32; late++) begin
      PD = 1; BIAS_OK = 0; clocks(2); PD = 0;
      clocks(late); BIAS_OK = 1; clocks(36);
    end

    // 6) BIAS_OK absent: READY stays low for 100 clocks
    PD = 1; BIAS_OK = 0; clocks(2); PD = 0; CODE = 7;
    clocks(100);

    // 7) clock stopped high and low, PD asserted and released while stopped
    BIAS_OK = 1; clocks(5);
    stop_clock(1); PD = 1; #2000; CODE = 11; #2000; PD = 0; #2000;
    clk_run = 1; clocks(40);
    stop_clock(0); PD = 1; #2000; PD = 0; #1000; PD = 1; #1000; PD = 0; #2000;
    clk_run = 1; clocks(40);
    stop_clock(0); #3000;             // clock stopped with PD low: state holds
    clk_run = 1; clocks(3);

    // 8) random codes, BIAS_OK and rare PD pulses
    for (int i = 0; i < 3000; i++) begin
      r = $random(seed);
      CODE = r[3:0];
      if (r[15:8] == 8'd0) BIAS_OK = ~BIAS_OK;
      if (r[31:22] == 10'd7) begin PD = 1; clocks(1 + r[5:4]); PD = 0; end
      else if (r[31:22] == 10'd9) begin #(50 + r[7:4] * 10) PD = 1; #30 PD = 0; end
      clocks(1);
    end

    #1000;
    $display("checks = %0d", checks);
    $display("hold_falls = %0d", hold_falls);
    $display("restarts = %0d", restarts);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

`default_nettype wire
