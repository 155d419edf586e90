// fosca_encoder: thermometer-to-binary encoder of fosca-flash, with a thermometer scan mode.
//
// Timing contract (all registers on the rising edge of clk; edges are numbered E0, E1, ...):
//
//   Reset. rst_n is ASYNCHRONOUS active low: while rst_n = 0 every register is 0 (code = 0,
//     scan_out = 0, test mode off). Release rst_n, and change scan_en, between 1.0 ns after a clk edge and
//     1.0 ns before the next (the flow's constraints, flow/fosca_encoder.sdc; the benches change them 2 ns
//     after an edge). therm is sampled with the same window.
//
//   Normal conversion (scan_en = 0). Word W = therm sampled at edge En (therm[0] = t1, the lowest
//     threshold). code = number of ones in W (0..31) is valid after edge E(n+2) and stays until E(n+3):
//     latency 2 cycles (E(n+1) registers the word half sorted, E(n+2) the code).
//     The count of ones equals the thermometer code for a clean word. It is bubble tolerant: a word
//     with bubbles is counted off by at most the number of bits that are wrong, wherever they are (no
//     gross error as in a one-hot ROM encoder), and the usual flash bubble, a 0 just below the edge
//     with a 1 just above it (two latches that decided out of order), gives the exact code.
//     scan_out = 0 in normal mode.
//
//   Test mode. Let Ec be the first edge at which scan_en = 1 (scan_en was 0 at the edge before).
//     At Ec the scan register loads W = therm sampled at Ec (the same value the input register takes at
//     that edge) and the mode becomes "shift". After Ec: scan_out = W[0]; after E(c+i): scan_out = W[i]
//     for i = 1..30; after E(c+31) and on: 0 (zeros are shifted in). The scan register shifts on every
//     edge at which scan_en = 1 (other than Ec). code keeps converting in test mode (its pipeline is not
//     stopped), so the analog part sees the same load.
//     At the first edge with scan_en = 0 the mode ends: scan_out = 0 after it, and the next edge with
//     scan_en = 1 starts a new capture. Normal conversion never stops, so code is valid 2 cycles after
//     any edge, test mode or not.
//
// Synthesisable SystemVerilog (Yosys / OpenROAD flow on sky130_fd_sc_hd at a 4.0 ns clock).

`timescale 1ns / 1ps

module fosca_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [30:0] therm,
    input  logic        scan_en,
    output logic [4:0]  code,
    output logic        scan_out
);

  // The count of ones is taken by sorting the word: a sorter of AND (the lesser) and OR (the greater) gates
  // moves every one to the top, leaving a clean thermometer whose edge is the count. Its gates are two-input,
  // one gate a level, with no carry chain. It is a bitonic sorter of 32 bits (the word and one 0): 15 levels,
  // 10 in stage 1 (sorted runs of 16, alternately rising and falling) and the last merge of 5 levels in stage 2,
  // with the thermometer-to-binary read-out.

  // Stage 0: input register (the flash latches' outputs are settled >= 1 ns before clk rises).
  logic [30:0] w_q;
  // Stage 1: the word (and a 0 in bit 31) sorted into two runs of 16, one rising and one falling.
  logic [31:0] h_q;
  // Stage 2: the code.
  logic [4:0]  code_q;
  // Scan: 31-bit shift register, and the mode flag (scan_en at the last edge: 1 = a capture has been taken).
  logic [30:0] sr_q;
  logic        shifting_q;

  // The bitonic sorter's levels for run lengths k_lo..k_hi (powers of two): at each level, the pair (i, i ^ j)
  // is put in order, rising where bit k of i is 0 and falling where it is 1 (a rising run ends with its ones).
  function automatic logic [31:0] bitonic(input logic [31:0] v, input int k_lo, input int k_hi);
    logic [31:0] x;
    logic a, b;
    x = v;
    for (int k = k_lo; k <= k_hi; k = k * 2)
      for (int j = k / 2; j > 0; j = j / 2)
        for (int i = 0; i < 32; i++)
          if ((i ^ j) > i) begin
            a = x[i];
            b = x[i ^ j];
            if ((i & k) == 0) begin x[i] = a & b; x[i ^ j] = a | b; end
            else              begin x[i] = a | b; x[i ^ j] = a & b; end
          end
    return x;
  endfunction

  // Stage 1 logic: runs of 2, 4, 8 and 16 (levels 1 to 10).
  logic [31:0] h_d;
  assign h_d = bitonic({1'b0, w_q}, 2, 16);

  // Stage 2 logic: the last merge (levels 11 to 15) leaves the ones at the top: t[i] = 1 when the count exceeds i.
  // Bit m of the count is 1 when the count lies in [lo, lo + 2^m) for some lo = 2^m, 3 x 2^m, ... (t[lo - 1] set
  // and t[lo + 2^m - 1] clear; t[31] is always clear, as the word has 31 bits).
  logic [31:0] sorted, t;
  logic [4:0]  code_d;
  assign sorted = bitonic(h_q, 32, 32);
  always_comb begin
    for (int i = 0; i < 32; i++) t[i] = sorted[31 - i];
    for (int m = 0; m < 5; m++) begin
      code_d[m] = 1'b0;
      for (int lo = 1 << m; lo < 32; lo = lo + (2 << m))
        code_d[m] = code_d[m] | (t[lo - 1] & ~t[lo + (1 << m) - 1]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      w_q    <= '0;
      h_q    <= '0;
      code_q <= '0;
    end else begin
      w_q    <= therm;
      h_q    <= h_d;
      code_q <= code_d;
    end
  end

  // Scan register. While the mode flag is clear, it loads therm at every edge (a copy of the input register); the
  // first edge with scan_en = 1 is such an edge, so it captures the word sampled at that same edge (therm, not
  // w_q, which still holds the previous word), and the flag (scan_en registered) freezes it: from then on it
  // shifts towards bit 0, zeros in at bit 30. therm meets one 2:1 multiplexer selected by a register before its
  // flip-flop, and scan_en none: both arrive as late as 1.0 ns before the edge. scan_out is bit 0 while the flag
  // is set and 0 otherwise, so it is 0 after any edge with scan_en = 0.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sr_q       <= '0;
      shifting_q <= 1'b0;
    end else begin
      sr_q       <= shifting_q ? {1'b0, sr_q[30:1]} : therm;
      shifting_q <= scan_en;
    end
  end

  assign code     = code_q;
  assign scan_out = sr_q[0] & shifting_q;

endmodule
