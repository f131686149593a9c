// sharne_ctrl: control logic of the Sharne bandpass sigma-delta modulator.
// Power-down, wake-up sequencing and tuning-code decode. fs = 2 MHz (T = 500 ns).
//
// Reset and wake-up
//   PD is an asynchronous, active-high reset of every register: while PD is high,
//   with the clock running or stopped, RST = 1, READY = 0, the code register holds 4
//   (T = 0000, SAP = 1, SAN = 0) and CODE_ERR = 0.
//   BIAS_OK is sampled on every CLK rising edge by the synchroniser's first flop
//   (cleared by PD, so no level from before PD's release counts). "Edge 0" is the
//   first rising edge at which PD is sampled low and BIAS_OK is sampled high; edge n
//   is the n-th rising edge after it. READY rises (RST falls) at edge 32 if BIAS_OK is
//   sampled high at every edge 0..31. If BIAS_OK is sampled low at one of edges 1..31,
//   the count restarts: edge 0 becomes the next edge at which it is sampled high. So
//   RST stays high for 32 clock periods after PD's release and BIAS_OK are both
//   sampled high, and an IBIAS that arrives late, or drops before READY, restarts
//   the count. With BIAS_OK high before PD falls, edge 0 is the first edge after
//   PD's release. In the macro the bias block keeps IBIAS out during PD, so BIAS_OK
//   rises after PD falls and edge 0 comes one edge or more after PD's release.
//   READY then stays high until PD rises, whatever BIAS_OK does; RST = not READY
//   while PD is low.
//   PD's release must meet the flops' recovery time to CLK (the chip drives PD from
//   its own clock domain); a release inside that window moves edge 0 by one clock.
//   (The falling-edge synchroniser flop has no such constraint: its input is 0
//   until a rising edge after PD's release.)
//   BIAS_OK is asynchronous: a rise within a flop's setup/hold window of an edge
//   may be taken at that edge or the next, so edge 0 is known to one clock.
//
// Comparator hold
//   HOLD is RST delayed by one clock in a flop that PD sets asynchronously. While PD
//   is high, with the clock running or stopped, HOLD = 1. RST falls at a rising edge
//   (edge 32) and HOLD falls at the next rising edge, so HOLD = 1 through the
//   phase 2 (CLK low) of the clock in which RST fell: the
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
// Size: 36 sky130_fd_sc_hd cells, 15 of them flops; 39 in the routed layout with its 3 clock
// buffers (leakage budget of power-down: <= 40 cells). The restart costs no gate (it is the
// LFSR's clear), and READY is set from the LFSR's state directly, with no flop between.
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
  // The first flop samples BIAS_OK at the rising edge; the second takes it at the
  // falling edge that follows, so the first flop has half a clock (250 ns) to leave a
  // metastable state, against a resolution time constant of tens of ps: no failure
  // in any lifetime at 2 MHz. bias_ok_s is then a clean, clocked level that restarts the wake-up timer
  // half a clock after each sample, well clear of the next rising edge.
  logic bias_s1, bias_ok_s;
  always_ff @(posedge CLK or negedge pd_n)
    if (!pd_n) bias_s1 <= 1'b0;
    else       bias_s1 <= BIAS_OK;
  always_ff @(negedge CLK or negedge pd_n)
    if (!pd_n) bias_ok_s <= 1'b0;
    else       bias_ok_s <= bias_s1;

  // ---- wake-up timer ----
  // A 6-bit maximal-length LFSR (x^6 + x^5 + 1, XNOR feedback, so the reset state
  // 000000 is on the 63-state cycle and the lock-up state 111111 is not), held at
  // s(0) while bias_ok_s is low. bias_ok_s is its asynchronous clear: it is low
  // while PD is high (the synchroniser is cleared by PD), it rises half a clock after
  // edge 0, and it falls half a clock after any edge at which BIAS_OK is sampled low,
  // before the next rising edge. So the LFSR holds s(n) between edges n and n + 1
  // (n <= 31) if BIAS_OK was sampled high at every edge 0..n. Clearing through the
  // flops' reset pins costs no gate, where a synchronous clear costs one a bit; the
  // clear is a flop's output that changes at the falling edge, so it meets recovery
  // and removal by half a clock. READY is set at edge 32, where the LFSR holds s(31)
  // (BIAS_OK sampled high at edges 0..31), and stays set until PD rises. The LFSR
  // needs one gate where a binary counter needs a carry chain: this keeps the block
  // inside its 40-cell leakage budget.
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
  // s(31) is told from s(0)..s(30) by bits 5, 2, 1, 0 alone; the states after s(31)
  // do not matter (READY is then set): a 4-input decode.
  localparam logic [5:0] MASK31 = 6'b100111;
  function automatic bit mask31_ok();
    for (int n = 0; n < 31; n++)
      if (((lfsr_state(n) ^ S31) & MASK31) == 6'd0) return 1'b0;
    return 1'b1;
  endfunction
  if (!mask31_ok()) $error("sharne_ctrl: MASK31 does not tell s(31) from s(0..30)");

  logic [5:0] lfsr;
  wire        wake_n = bias_ok_s;            // LFSR clear, active low
  always_ff @(posedge CLK or negedge wake_n)
    if (!wake_n) lfsr <= 6'd0;
    else         lfsr <= lfsr_next(lfsr);

  wire at31 = ((lfsr ^ S31) & MASK31) == 6'd0;
  always_ff @(posedge CLK or negedge pd_n)
    if (!pd_n)      READY <= 1'b0;
    else if (at31)  READY <= 1'b1;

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
