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
//     threshold). code = number of ones in W (0..31) is valid after edge E(n+3) and stays until E(n+4):
//     latency 3 cycles (E(n+1) and E(n+2) register the word partly sorted, E(n+3) the code).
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
//     scan_en = 1 starts a new capture. Normal conversion never stops, so code is valid 3 cycles after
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
  // 7 in stage 1, 7 in stage 2, and the last with the thermometer-to-binary read-out in stage 3. With the sorter's
  // 10 levels in stage 1 and the last 5 with the read-out in stage 2 (latency 2), the flow left -0.80 ns of setup
  // slack at the slow Liberty corner in stage 2 (docs/failures.md, "Encoder stage 2 over 4.0 ns at the slow
  // corner"); the architecture allows a latency of 3.

  // Stage 0: input register (the flash latches' outputs are settled >= 1 ns before clk rises).
  logic [30:0] w_q;
  // Stage 1: the word (and a 0 in bit 31) after the sorter's levels 1 to 7.
  logic [31:0] h_q;
  // Stage 2: after levels 8 to 14.
  logic [31:0] g_q;
  // Stage 3: the code.
  logic [4:0]  code_q;
  // Scan: 31-bit shift register, and the mode flag (scan_en at the last edge: 1 = a capture has been taken).
  logic [30:0] sr_q;
  logic        shifting_q;

  // The bitonic sorter's levels l_lo..l_hi, counted from 1 over the run lengths k = 2, 4, ..., 32 and, in each,
  // the distances j = k/2, ..., 1 (15 levels): at each level, the pair (i, i ^ j) is put in order, rising where
  // bit k of i is 0 and falling where it is 1 (a rising run ends with its ones).
  function automatic logic [31:0] bitonic(input logic [31:0] v, input int l_lo, input int l_hi);
    logic [31:0] x;
    logic a, b;
    int level;
    x = v;
    level = 0;
    for (int k = 2; k <= 32; k = k * 2)
      for (int j = k / 2; j > 0; j = j / 2) begin
        level++;
        if (level >= l_lo && level <= l_hi)
          for (int i = 0; i < 32; i++)
            if ((i ^ j) > i) begin
              a = x[i];
              b = x[i ^ j];
              if ((i & k) == 0) begin x[i] = a & b; x[i ^ j] = a | b; end
              else              begin x[i] = a | b; x[i ^ j] = a & b; end
            end
      end
    return x;
  endfunction

  // Stage 1 logic: runs of 2, 4 and 8, and the first level of the runs of 16 (levels 1 to 7).
  logic [31:0] h_d;
  assign h_d = bitonic({1'b0, w_q}, 1, 7);

  // Stage 2 logic: the rest of the runs of 16 and the first four levels of the last merge (levels 8 to 14).
  logic [31:0] g_d;
  assign g_d = bitonic(h_q, 8, 14);

  // Stage 3 logic: the last level (15) leaves the ones at the top: t[i] = 1 when the count exceeds i.
  // Bit m of the count is 1 when the count lies in [lo, lo + 2^m) for some lo = 2^m, 3 x 2^m, ... (t[lo - 1] set
  // and t[lo + 2^m - 1] clear; t[31] is always clear, as the word has 31 bits).
  logic [31:0] sorted, t;
  logic [4:0]  code_d;
  assign sorted = bitonic(g_q, 15, 15);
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
      g_q    <= '0;
      code_q <= '0;
    end else begin
      w_q    <= therm;
      h_q    <= h_d;
      g_q    <= g_d;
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
