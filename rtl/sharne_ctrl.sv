// sharne_ctrl: control logic of the Sharne bandpass sigma-delta modulator.
// Power-down, wake-up sequencing and tuning-code decode. fs = 2 MHz (T = 500 ns).
//
// Reset and wake-up
//   PD is an asynchronous, active-high reset of every register: while PD is high,
//   with the clock running or stopped, RST = 1, READY = 0, the code register holds 4
//   (T = 0000, SAP = 1, SAN = 0) and CODE_ERR = 0.
//   "Edge 0" is the first CLK rising edge at which PD is sampled low; edge n is the
//   n-th rising edge after edge 0. The wake-up timer sets "done" at edge 31, and
//   READY rises (RST falls) at edge 32 if the synchronised BIAS_OK is high there,
//   that is if BIAS_OK was high at edge 30 (two-flop synchroniser: a level sampled
//   at edge m is seen at edge m + 2). Otherwise READY rises at the first edge after
//   32 at which the synchroniser's output is high. So, with BIAS_OK up in time, RST
//   stays high for exactly 32 clock periods after edge 0. READY then stays high until
//   PD rises; RST = not READY while PD is low.
//   PD's release must meet the flops' recovery time to CLK (the chip drives PD from
//   its own clock domain); a release inside that window moves edge 0 by one clock.
//
// Comparator hold
//   HOLD is RST delayed by one clock in a flop that PD sets asynchronously. While PD
//   is high, with the clock running or stopped, HOLD = 1. RST falls at a rising edge
//   (edge 32 with BIAS_OK up in time) and HOLD falls at the next rising edge, so
//   HOLD = 1 through the phase 2 (CLK low) of the clock in which RST fell: the
//   comparator takes no decision on the balanced input of a loop just out of reset.
//   HOLD rises only when PD rises, together with RST (READY falls only at PD).
//
// Tuning code
//   CODE[3:0] is sampled on every CLK rising edge, during RST too. Codes 0..8 are
//   accepted; 9..15 are refused: the register keeps the last valid code and CODE_ERR
//   is high until a valid code is sampled. The held code q decodes into the sign and a
//   thermometer of d = |q - 4|:   SAP = (q >= 4), SAN = not SAP, T[k] = (d > k).
//   The decode is combinational after the register (a few gates), so T/SAP/SAN settle
//   within ns of the CLK edge at which the code changes.
//
// Size: 39 sky130_fd_sc_hd cells, 16 of them flops (leakage budget of power-down: <= 40
// cells). The HOLD flop added one cell; abc mapped the other logic into one cell fewer.
`timescale 1ns / 1ps
`default_nettype none

module sharne_ctrl (
    input  wire        CLK,
    input  wire        PD,        // asynchronous power-down / reset, active high
    input  wire  [3:0] CODE,      // tuning code, 0..8 valid
    input  wire        BIAS_OK,   // asynchronous, from the bias block
    output logic [3:0] T,         // thermometer of |code - 4|
    output logic       SAP,       // sign: code 4..8
    output wire        SAN,       // sign: code 0..3
    output wire        RST,       // integrator reset, high until READY
    output logic       HOLD,      // comparator hold: RST one clock late, set by PD
    output logic       READY,
    output logic       CODE_ERR   // last sampled code was 9..15
);

  // One inverter makes the flops' active-low reset (dfrtp RESET_B, dfstp SET_B).
  wire pd_n = ~PD;

  // ---- BIAS_OK synchroniser (two flops, cleared by PD) ----
  logic bias_s1, bias_s2;
  always_ff @(posedge CLK or negedge pd_n)
    if (!pd_n) {bias_s2, bias_s1} <= 2'b00;
    else       {bias_s2, bias_s1} <= {bias_s1, BIAS_OK};

  // ---- wake-up timer ----
  // A free-running 6-bit maximal-length LFSR (x^6 + x^5 + 1, XNOR feedback, so the
  // reset state 000000 is on the 63-state cycle and the lock-up state 111111 is not)
  // holds state s(n+1) after edge n. "done" is set at edge 31, where the LFSR holds
  // s(31); READY follows at edge 32. The LFSR needs one gate where a binary counter
  // needs a carry chain: this keeps the block inside its 40-cell leakage budget.
  function automatic logic [5:0] lfsr_next(input logic [5:0] s);
    return {s[4:0], ~(s[5] ^ s[4])};
  endfunction
  function automatic logic [5:0] lfsr_state(input int n);   // s(n), s(0) = reset
    logic [5:0] s;
    s = 6'd0;
    for (int i = 0; i < n; i++) s = lfsr_next(s);
    return s;
  endfunction
  localparam logic [5:0] S31 = lfsr_state(31);

  logic [5:0] lfsr;
  logic       done;
  always_ff @(posedge CLK or negedge pd_n)
    if (!pd_n) lfsr <= 6'd0;
    else       lfsr <= lfsr_next(lfsr);

  always_ff @(posedge CLK or negedge pd_n)
    if (!pd_n)             done <= 1'b0;
    else if (lfsr == S31)  done <= 1'b1;

  always_ff @(posedge CLK or negedge pd_n)
    if (!pd_n)                 READY <= 1'b0;
    else if (done && bias_s2)  READY <= 1'b1;

  assign RST = ~READY;   // READY is cleared by PD, so RST is high during PD

  // ---- comparator hold: RST delayed by one clock, set by PD (one dfstp) ----
  always_ff @(posedge CLK or negedge pd_n)
    if (!pd_n) HOLD <= 1'b1;
    else       HOLD <= RST;

  // ---- tuning code: register, hold on a refused code, decode ----
  logic [3:0] code_q;    // last valid code, 0..8
  wire        refused = CODE[3] & (|CODE[2:0]);   // 9..15
  always_ff @(posedge CLK or negedge pd_n)
    if (!pd_n) begin
      code_q   <= 4'd4;
      CODE_ERR <= 1'b0;
    end else begin
      CODE_ERR <= refused;
      if (!refused) code_q <= CODE;
    end

  logic [2:0] mag;       // |code_q - 4|, 0..4
  always_comb begin
    SAP = (code_q >= 4'd4);
    mag = SAP ? 3'(code_q - 4'd4) : 3'(4'd4 - code_q);
    for (int k = 0; k < 4; k++) T[k] = (mag > 3'(k));
  end
  assign SAN = ~SAP;

endmodule

`default_nettype wire
