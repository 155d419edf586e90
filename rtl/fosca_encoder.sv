// fosca_encoder: thermometer-to-binary encoder of fosca-flash, with a thermometer scan mode.
//
// Timing contract (all registers on the rising edge of clk; edges are numbered E0, E1, ...):
//
//   Reset. rst_n is ASYNCHRONOUS active low: while rst_n = 0 every register is 0 (code = 0,
//     scan_out = 0, test mode off). Release rst_n at least one setup time before a clk edge.
//
//   Normal conversion (scan_en = 0). Word W = therm sampled at edge En (therm[0] = t1, the lowest
//     threshold). code = number of ones in W (0..31) is valid after edge E(n+2) and stays until E(n+3):
//     latency 2 cycles (E(n+1) registers the two partial counts, E(n+2) the code).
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

  // Stage 0: input register (the flash latches' outputs are settled >= 1 ns before clk rises).
  logic [30:0] w_q;
  // Stage 1: two partial counts of ones (bits 0..15 and 16..30), 5 and 4 bits wide.
  logic [4:0]  lo_q;
  logic [3:0]  hi_q;
  // Stage 2: the code.
  logic [4:0]  code_q;
  // Scan: 31-bit shift register, and the mode flag (1 = a capture has been taken).
  logic [30:0] sr_q;
  logic        shifting_q;

  // Stage 1 logic: number of ones in each half of the registered word (an adder tree after synthesis).
  logic [4:0] lo_d;
  logic [3:0] hi_d;
  always_comb begin
    lo_d = '0;
    for (int i = 0; i < 16; i++) lo_d = lo_d + {4'd0, w_q[i]};
    hi_d = '0;
    for (int i = 16; i < 31; i++) hi_d = hi_d + {3'd0, w_q[i]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      w_q    <= '0;
      lo_q   <= '0;
      hi_q   <= '0;
      code_q <= '0;
    end else begin
      w_q    <= therm;
      lo_q   <= lo_d;
      hi_q   <= hi_d;
      code_q <= lo_q + {1'b0, hi_q};
    end
  end

  // Capture at the first edge with scan_en = 1: load the word sampled at this same edge (therm, not
  // w_q, which still holds the previous word); then shift towards bit 0, zeros in at bit 30.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sr_q       <= '0;
      shifting_q <= 1'b0;
    end else if (scan_en) begin
      if (!shifting_q) sr_q <= therm;
      else             sr_q <= {1'b0, sr_q[30:1]};
      shifting_q <= 1'b1;
    end else begin
      sr_q       <= '0;
      shifting_q <= 1'b0;
    end
  end

  assign code     = code_q;
  assign scan_out = sr_q[0];

endmodule
