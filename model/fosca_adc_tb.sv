// Testbench of the real-number model: drives fosca_adc from a stimulus file and writes one line a sample.
//
// +params=FILE  the model's parameters (fosca_adc.sv)
// +stim=FILE    "name value" lines: kind (0 = DC ramp, 1 = sine), samples (recorded), settle (samples run
//               before the record), and for a ramp ramp_start_v, ramp_step_v (one level a sample, set as the
//               previous sample is taken, so each level is tracked for the whole track phase), for a sine
//               amplitude_v, freq_hz, phase_rad, offset_v:
//                 vin(t) = offset_v + amplitude_v sin(2 pi freq_hz t + phase_rad),
//               t = 0 at the first recorded sampling instant.
// +out=FILE     one line a recorded sample: code, then the held value and the value at the latches in volts.
//
// The sampling instants lie on the model's integration grid (multiples of 25 ps, one every 4 ns); clk rises
// half a step after each, so the model takes the hold node as integrated up to the instant. vin is driven
// with non-blocking assignments one step ahead: the value the model reads at a grid point is the input there.

`timescale 1ps / 1fs

module fosca_adc_tb;
  localparam real PERIOD_PS = 4000.0;
  localparam real H_PS = 25.0;

  logic clk = 1'b0;
  real vin = 0.0;
  logic [30:0] therm;
  logic [4:0] code;
  real held, at_latch;

  fosca_adc dut (.clk(clk), .vin(vin), .therm(therm), .code(code), .held(held), .at_latch(at_latch));

  integer kind = 1, samples = 64, settle = 8;
  real ramp_start_v = 0.0, ramp_step_v = 0.0;
  real amplitude_v = 0.0, freq_hz = 1.0e6, phase_rad = 0.0, offset_v = 0.0;

  initial begin : read_stimulus
    string path, name;
    real value;
    integer fd, got;
    if (!$value$plusargs("stim=%s", path)) begin
      $display("fosca_adc_tb: ERROR no +stim=FILE");
      $finish(1);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("fosca_adc_tb: ERROR cannot open %s", path);
      $finish(1);
    end
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s %f\n", name, value);
      if (got == 2) begin
        if (name == "kind") kind = $rtoi(value);
        else if (name == "samples") samples = $rtoi(value);
        else if (name == "settle") settle = $rtoi(value);
        else if (name == "ramp_start_v") ramp_start_v = value;
        else if (name == "ramp_step_v") ramp_step_v = value;
        else if (name == "amplitude_v") amplitude_v = value;
        else if (name == "freq_hz") freq_hz = value;
        else if (name == "phase_rad") phase_rad = value;
        else if (name == "offset_v") offset_v = value;
        else begin
          $display("fosca_adc_tb: ERROR unknown stimulus name %s", name);
          $finish(1);
        end
      end
    end
    $fclose(fd);
  end

  // The first recorded sampling instant, ps (sample 0 of the run is at PERIOD_PS).
  function automatic real t0_ps();
    return PERIOD_PS * (settle + 1);
  endfunction

  function automatic real sine_at(real t_ps);
    return offset_v + amplitude_v * $sin(2.0 * 3.14159265358979323846 * freq_hz * (t_ps - t0_ps()) * 1e-12 + phase_rad);
  endfunction

  // The sine, one grid step ahead.
  initial begin
    #0;
    if (kind == 1) begin
      vin <= sine_at(H_PS);
      forever begin
        #(H_PS);
        vin <= sine_at($realtime + H_PS);
      end
    end
  end

  // Clock, ramp levels and the record.
  initial begin : run
    integer fo, n, total;
    string path;
    #0;
    if (!$value$plusargs("out=%s", path)) path = "codes.txt";
    fo = $fopen(path, "w");
    total = settle + samples;
    if (kind == 0) vin <= ramp_start_v - (settle > 0 ? settle : 0) * ramp_step_v;
    for (n = 0; n < total; n++) begin
      // sampling instant n + 1 lies at (n + 1) PERIOD_PS; clk rises half a step after it
      #((n + 1) * PERIOD_PS + H_PS / 2.0 - $realtime) clk = 1'b1;
      #(H_PS / 2.0);
      if (n >= settle) $fdisplay(fo, "%0d %.9e %.9e", code, held, at_latch);
      if (kind == 0) vin <= ramp_start_v + (n + 1 - settle) * ramp_step_v;
      #(PERIOD_PS / 2.0 - H_PS) clk = 1'b0;
    end
    $fclose(fo);
    $finish;
  end
endmodule
