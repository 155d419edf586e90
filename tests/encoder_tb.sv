// encoder_tb: self-checking testbench of fosca_encoder against the timing contract in its header. The same
// testbench runs on the RTL (rtl/fosca_encoder.sv) and on the hardened gate-level netlist (the encoder bench).
//
// A contract model beside the design gives, for every clock edge, what code and scan_out must show after it:
//   code after edge E(n) = number of ones in the word sampled at E(n-3) (words before reset release count as 0);
//   scan: at Ec (first edge with scan_en = 1 after an edge with scan_en = 0, or after reset) the word sampled at Ec
//   is captured; scan_out shows W[0] after Ec, W[i] after E(c+i), 0 after E(c+31) and on; 0 after any edge with
//   scan_en = 0; code keeps converting throughout.
// Every edge is one case for code and one for scan_out; reset adds its own cases. Inputs change at the falling
// edge (2 ns before the rising edge: the analog core settles them at least 1 ns before), outputs are read 1 ns
// after the rising edge. Prints "encoder_tb failures = N" and "encoder_tb cases = M"; the first failures are listed.
`timescale 1ns / 1ps

module encoder_tb;
  logic clk = 1'b0, rst_n, scan_en = 1'b0;   // rst_n unknown until power-up asserts it
  logic [30:0] therm = '0;
  wire  [4:0] code;
  wire        scan_out;
  int failures = 0, cases = 0;

  fosca_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .scan_en(scan_en),
                     .code(code), .scan_out(scan_out));

  always #2 clk = ~clk;   // 250 MHz

  // Contract model state.
  logic [30:0] m_w1 = '0, m_w2 = '0, m_w3 = '0;   // words sampled one, two and three edges ago
  logic [30:0] m_cap = '0;             // captured word
  int          m_idx = 0;              // bit shown after this edge (scan)
  bit          m_mode = 0;             // a capture has been taken and scan_en stayed 1
  int          lfsr = 32'h1d0c_a5e1;   // fixed seed of the pseudo-random words

  function automatic logic [30:0] thermo(input int k);
    logic [30:0] t;
    for (int i = 0; i < 31; i++) t[i] = (i < k);
    return t;
  endfunction

  function automatic int ones(input logic [30:0] w);
    int n = 0;
    for (int i = 0; i < 31; i++) n += w[i];
    return n;
  endfunction

  function automatic logic [30:0] next_random();
    // 32-bit Galois LFSR, polynomial 0x80200003; deterministic
    for (int i = 0; i < 31; i++) lfsr = (lfsr & 1) ? ((lfsr >>> 1) & 32'h7fff_ffff) ^ 32'h8020_0003
                                                   : ((lfsr >>> 1) & 32'h7fff_ffff);
    return lfsr[30:0];
  endfunction

  task automatic check(input bit ok, input string what);
    cases++;
    if (!ok) begin
      failures++;
      if (failures <= 25) $display("FAIL %s (t = %0t)", what, $time);
    end
  endtask

  // One clock cycle: word w and scan_en s applied at the falling edge, the rising edge taken, the model stepped,
  // both outputs checked 1 ns after the edge.
  task automatic cycle(input logic [30:0] w, input bit s, input string what);
    logic [4:0] exp_code;
    logic [30:0] check_word;
    bit exp_scan;
    @(negedge clk);
    therm = w;
    scan_en = s;
    @(posedge clk);
    exp_code = ones(m_w3);
    check_word = m_w3;
    m_w3 = m_w2;
    m_w2 = m_w1;
    m_w1 = w;
    if (s) begin
      if (!m_mode) begin m_cap = w; m_idx = 0; m_mode = 1; end
      else m_idx++;
      exp_scan = (m_idx <= 30) ? m_cap[m_idx] : 1'b0;
    end else begin
      m_mode = 0;
      exp_scan = 1'b0;
    end
    #1;
    check(code === exp_code, $sformatf("%s: code %b, expected %0d (word %b)", what, code, exp_code, check_word));
    check(scan_out === exp_scan, $sformatf("%s: scan_out %b, expected %b (scan bit %0d)", what, scan_out,
                                           exp_scan, m_idx));
  endtask

  task automatic model_reset();
    m_w1 = '0; m_w2 = '0; m_w3 = '0; m_cap = '0; m_idx = 0; m_mode = 0;
  endtask

  // A capture of word w, then `n` more edges in test mode while other words arrive (they must not enter).
  task automatic capture(input logic [30:0] w, input int n, input string what);
    cycle(w, 1'b1, {what, " capture edge"});
    for (int i = 1; i <= n; i++) cycle(next_random(), 1'b1, $sformatf("%s shift %0d", what, i));
  endtask

  initial begin
    logic [30:0] w;

    // Reset, asynchronous: with no clock edge yet, everything is 0; with the clock running and rst_n low, the
    // inputs (all ones, test mode asked) move nothing.
    therm = '1;
    scan_en = 1'b1;
    rst_n = 1'b0;               // asserted at power-up (from unknown to low: a falling edge)
    #1;
    check(code === 5'd0 && scan_out === 1'b0, "reset before any edge: code and scan_out 0");
    for (int i = 0; i < 4; i++) begin
      @(posedge clk); #1;
      check(code === 5'd0 && scan_out === 1'b0, "reset held over an edge: code and scan_out 0");
    end
    rst_n = 1'b1;               // released 1 ns after an edge, 3 ns before the next
    model_reset();

    // Every thermometer code 0..31, clean, one word a cycle.
    for (int k = 0; k <= 31; k++) cycle(thermo(k), 1'b0, $sformatf("clean code %0d", k));
    // Bubbles of one bit in every place, on every code: the contract's count of ones.
    for (int k = 0; k <= 31; k++)
      for (int i = 0; i < 31; i++) begin
        w = thermo(k); w[i] = ~w[i];
        cycle(w, 1'b0, $sformatf("code %0d, bit %0d flipped", k, i));
      end
    // Bubbles of two bits in every pair of places, on every code.
    for (int k = 0; k <= 31; k++)
      for (int i = 0; i < 31; i++)
        for (int j = i + 1; j < 31; j++) begin
          w = thermo(k); w[i] = ~w[i]; w[j] = ~w[j];
          cycle(w, 1'b0, $sformatf("code %0d, bits %0d and %0d flipped", k, i, j));
        end

    // Scan: capture edge, bit order, freezing (new words every cycle), zeros after bit 31.
    capture(31'h2AAA_5A5B, 36, "scan A");
    capture(thermo(13), 33, "scan B");          // a second capture right after one edge out of test mode below
    // Leaving test mode: scan_out 0 after the first edge with scan_en = 0, and stays 0.
    for (int i = 0; i < 3; i++) cycle(next_random(), 1'b0, "after scan B, normal mode");
    // Leaving in the middle of a shift, then a new capture one edge later.
    capture(31'h7FFF_FFFF, 9, "scan C (left after bit 9)");
    cycle(next_random(), 1'b0, "scan C left");
    capture(31'h4000_0001, 32, "scan D (second capture)");
    cycle(next_random(), 1'b0, "scan D left");
    // A capture of one edge only, then normal mode, then an immediate new capture.
    capture(31'h5555_5555, 0, "scan E (one edge)");
    cycle(next_random(), 1'b0, "scan E left");
    capture(next_random(), 31, "scan F");
    cycle(next_random(), 1'b0, "scan F left");
    // Random words with random test-mode entries and exits.
    for (int i = 0; i < 400; i++) begin
      w = next_random();
      cycle(w, (lfsr & 32'h3) != 0, "random mix");
    end
    cycle(next_random(), 1'b0, "random mix end");

    // Asynchronous reset in the middle of a capture, between edges: outputs 0 at once, no edge needed.
    capture(31'h7FFF_FFFF, 3, "scan G before reset");
    @(negedge clk); therm = '1;
    #0.5 rst_n = 1'b0;
    #0.5;
    check(code === 5'd0 && scan_out === 1'b0, "reset asserted between edges: code and scan_out 0 at once");
    @(posedge clk); #1;
    check(code === 5'd0 && scan_out === 1'b0, "reset held over an edge in test mode");
    rst_n = 1'b1;               // released 1 ns after an edge, 3 ns before the next
    model_reset();
    // After release: code counts from the zero words, test mode off, so scan_en = 1 captures at the first edge.
    capture(31'h0F0F_0F0F, 31, "scan H after reset release");
    for (int k = 31; k >= 0; k--) cycle(thermo(k), 1'b0, $sformatf("clean code %0d after reset", k));
    cycle('0, 1'b0, "flush");
    cycle('0, 1'b0, "flush");
    cycle('0, 1'b0, "flush");

    $display("encoder_tb failures = %0d", failures);
    $display("encoder_tb cases = %0d", cases);
    $finish;
  end
endmodule
