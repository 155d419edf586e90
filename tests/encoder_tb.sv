// encoder_tb: ad-hoc check of rtl/fosca_encoder.sv in Icarus (iverilog -g2012).
// Every thermometer code 0..31, bubbles of one and two bits, latency, reset, and the scan order.
// Prints "encoder_tb failures = N" and exits with $fatal when N > 0.
`timescale 1ns / 1ps

module encoder_tb;
  logic clk = 1'b0, rst_n = 1'b0, scan_en = 1'b0;
  logic [30:0] therm = '0;
  logic [4:0] code;
  logic scan_out;
  int failures = 0;

  fosca_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .scan_en(scan_en),
                     .code(code), .scan_out(scan_out));

  always #2 clk = ~clk;   // 250 MHz

  function automatic logic [30:0] thermo(input int k);
    logic [30:0] t;
    for (int i = 0; i < 31; i++) t[i] = (i < k);
    return t;
  endfunction

  // Apply a word just after a falling edge, wait for the 2-cycle latency, compare.
  task automatic check_code(input logic [30:0] w, input int expect_code, input string what);
    @(negedge clk) therm = w;
    @(posedge clk);            // E_n: word registered
    @(posedge clk);            // E_n+1: partial counts
    @(posedge clk); #0.1;      // E_n+2: code
    if (code !== expect_code[4:0]) begin
      failures++;
      $display("FAIL %s: word %b code %0d expected %0d", what, w, code, expect_code);
    end
  endtask

  initial begin
    logic [30:0] w, cap;
    // reset: asynchronous, everything 0
    therm = '1;
    #5;
    if (code !== 0 || scan_out !== 0) begin failures++; $display("FAIL reset"); end
    @(negedge clk) rst_n = 1'b1;

    // every thermometer code
    for (int k = 0; k <= 31; k++) check_code(thermo(k), k, "clean");

    // bubbles of one: a 0 inside the ones (count one less), a 1 above them (one more),
    // and the pair 0-below / 1-above the edge (exact)
    for (int k = 2; k <= 29; k++) begin
      w = thermo(k); w[k-2] = 1'b0; check_code(w, k-1, "bubble0");
      w = thermo(k); w[k+1] = 1'b1; check_code(w, k+1, "sparkle1");
      w = thermo(k); w[k-1] = 1'b0; w[k] = 1'b1; check_code(w, k, "pair");
    end
    // bubbles of two: two 0s below the edge and two 1s above it (exact), and a two-bit hole
    for (int k = 3; k <= 28; k++) begin
      w = thermo(k); w[k-1] = 1'b0; w[k-2] = 1'b0; w[k] = 1'b1; w[k+1] = 1'b1;
      check_code(w, k, "pair2");
      w = thermo(k); w[k-3] = 1'b0; w[k-2] = 1'b0; check_code(w, k-2, "hole2");
    end

    // back-to-back words: pipeline throughput (one word a cycle, latency 2)
    fork
      begin
        for (int k = 0; k < 31; k++) begin @(negedge clk) therm = thermo(k); end
      end
      begin
        @(posedge clk); @(posedge clk); @(posedge clk);
        for (int k = 0; k < 31; k++) begin
          #0.1;
          if (code !== k[4:0]) begin failures++; $display("FAIL stream k=%0d code=%0d", k, code); end
          @(posedge clk);
        end
      end
    join

    // scan: capture at the first edge with scan_en = 1, word sampled at that same edge
    for (int rep = 0; rep < 3; rep++) begin
      cap = (rep == 0) ? 31'h2AAA_5A5B : (rep == 1) ? thermo(13) : 31'h4000_0001;
      @(negedge clk) begin therm = cap; scan_en = 1'b1; end
      @(posedge clk); #0.1;                       // Ec
      @(negedge clk) therm = ~cap;                // later words must not enter
      for (int i = 0; i < 31; i++) begin
        if (scan_out !== cap[i]) begin
          failures++; $display("FAIL scan rep %0d bit %0d: %b expected %b", rep, i, scan_out, cap[i]);
        end
        @(posedge clk); #0.1;
      end
      for (int i = 0; i < 3; i++) begin          // zeros shifted in
        if (scan_out !== 1'b0) begin failures++; $display("FAIL scan zero fill rep %0d", rep); end
        @(posedge clk); #0.1;
      end
      @(negedge clk) scan_en = 1'b0;
      @(posedge clk); #0.1;
      if (scan_out !== 1'b0) begin failures++; $display("FAIL scan_out after exit"); end
      // conversion runs on: code of ~cap's count
    end

    // asynchronous reset in the middle of a scan
    @(negedge clk) begin therm = '1; scan_en = 1'b1; end
    @(posedge clk); #0.5 rst_n = 1'b0; #0.1;
    if (scan_out !== 0 || code !== 0) begin failures++; $display("FAIL async reset"); end
    @(negedge clk) begin rst_n = 1'b1; scan_en = 1'b0; end

    $display("encoder_tb failures = %0d", failures);
    if (failures != 0) $fatal(1, "encoder_tb failed");
    $finish;
  end
endmodule
