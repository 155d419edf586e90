// fosca_adc: the real-number model of fosca-flash (specification, "The model"; architecture, bench "model").
//
// One sample a rise of clk, the sampling instant. Voltages are differential, in volts at the input pins.
//
//   T/H, track.  The hold node follows the input through one pole:  tau dv/dt = vin - v  (th_tau_s, from the
//                loaded T/H's small-signal bandwidth in track, 50-ohm sources included). Track lasts th_track_s
//                and ends at the sampling instant; in hold v stays where the track left it, and the next track
//                starts from there (the acquisition's memory of the last sample). Integrated exactly for an
//                input that is linear over each step of H:
//                  v(t+H) = x(t+H) - r tau + (v(t) - x(t) + r tau) exp(-H/tau),   r = (x(t+H) - x(t))/H.
//   T/H, third order.  The held value is  v_h = v - u^2 (th_d1_s v' + th_d2_s2 v''),  u = v / 0.4 V, with v' and
//                v'' the hold node's slope and curvature at the sampling instant. The first term is a
//                signal-dependent sampling instant (delay th_d1_s u^2: the switch opens later or earlier with
//                the level it carries), the second a signal-dependent tracking time constant's second-order part;
//                both vanish at DC, where the static nonlinearity of the chain is already in the measured
//                crossings. On a full-scale sine of angular frequency w the third harmonic over the fundamental
//                is (1/4) sqrt((th_d1_s w)^2 + (th_d2_s2 w^2)^2): the bench fits the two terms to the T/H's
//                measured HD3 at about 60 and 120 MHz (the first grows 6 dB an octave, the second 12).
//   Chain.       At lclk the latch inputs still carry settle_frac of the step from the previous held value:
//                  v_l = v_h + settle_frac (v_h_previous - v_h) + n,
//                n the input-referred noise, one seeded normal draw a sample of noise_v rms (T/H, array and
//                latch noise all referred to the input and counted as one draw common to the 31 latches).
//   Latches.     Latch k decides 1 when  gain_k (v_l - crossing_v_k) > latch_offset_v_k : the array's zero
//                crossing and gain at latch k (input volts, V/V) and the latch's own offset at its input.
//                Threshold k is therefore crossing_v_k + latch_offset_v_k / gain_k; it is never read from a
//                trip search.
//   Encoder.     code = number of ones of the word (rtl/fosca_encoder.sv: bubble tolerant, a word with bubbles
//                is off by at most the bits that are wrong). Its two cycles of latency are left out: code
//                belongs to the sample of the same clk rise.
//
// Parameters come from a file of "name value" lines (+params=FILE), written by scripts/fosca_model.py:
// crossing_v_1..31, gain_1..31, latch_offset_v_1..31, th_tau_s, th_d1_s, th_d2_s2, th_track_s, settle_frac,
// noise_v, noise_seed. A name that is absent keeps the ideal value: crossings (k - 16) x 25 mV, gain 1,
// offsets 0, an ideal T/H (no pole, no third order), no settling error, no noise.
//
// vin is read at each step of H (its driver must change it with a non-blocking assignment, so the value read
// at time t is the one set for t by the driver one step before).

`timescale 1ps / 1fs

module fosca_adc (
    input  logic        clk,
    input  real         vin,
    output logic [30:0] therm,
    output logic [4:0]  code,
    output real         held,
    output real         at_latch
);
  localparam int  N = 31;
  localparam real H_PS = 25.0;         // integration step, ps
  localparam real H = H_PS * 1e-12;    // the same, s
  localparam real FULL_SCALE = 0.4;    // half the 0.8 V p-p differential range

  real crossing_v[N], gain[N], latch_offset_v[N];
  real th_tau_s, th_d1_s, th_d2_s2, th_track_s, settle_frac, noise_v;
  integer noise_seed;

  // ---- parameters ----------------------------------------------------------------------------------------
  initial begin : read_parameters
    string path, name;
    real value;
    integer fd, got;
    for (int k = 0; k < N; k++) begin
      crossing_v[k] = (k + 1 - 16) * 0.025;
      gain[k] = 1.0;
      latch_offset_v[k] = 0.0;
    end
    th_tau_s = 0.0; th_d1_s = 0.0; th_d2_s2 = 0.0; th_track_s = 2.0e-9;
    settle_frac = 0.0; noise_v = 0.0; noise_seed = 1;
    if (!$value$plusargs("params=%s", path)) begin
      $display("fosca_adc: no +params=FILE given; ideal parameters");
    end else begin
      fd = $fopen(path, "r");
      if (fd == 0) begin
        $display("fosca_adc: ERROR cannot open %s", path);
        $finish(1);
      end
      while (!$feof(fd)) begin
        got = $fscanf(fd, "%s %f\n", name, value);
        if (got == 2) begin
          if (name == "th_tau_s") th_tau_s = value;
          else if (name == "th_d1_s") th_d1_s = value;
          else if (name == "th_d2_s2") th_d2_s2 = value;
          else if (name == "th_track_s") th_track_s = value;
          else if (name == "settle_frac") settle_frac = value;
          else if (name == "noise_v") noise_v = value;
          else if (name == "noise_seed") noise_seed = $rtoi(value);
          else
            for (int k = 0; k < N; k++) begin
              if (name == $sformatf("crossing_v_%0d", k + 1)) crossing_v[k] = value;
              if (name == $sformatf("gain_%0d", k + 1)) gain[k] = value;
              if (name == $sformatf("latch_offset_v_%0d", k + 1)) latch_offset_v[k] = value;
            end
        end
      end
      $fclose(fd);
    end
  end

  // ---- T/H: one pole in track, held from the sampling instant for 4 ns - th_track_s ------------------------
  real v = 0.0, v1 = 0.0, v2 = 0.0;    // hold node now, one and two steps ago
  real x_last = 0.0;                   // the input one step ago
  logic tracking = 1'b1;
  real t_track_start_ps = 0.0;

  always begin : track
    real x, r, e;
    #(H_PS);
    x = vin;
    v2 = v1;                                 // shift the history before the step, so that after it v, v1 and v2
    v1 = v;                                  // are the hold node at this step and one and two steps before
    if (tracking) begin
      if (th_tau_s <= 0.0) begin
        v = x;                               // ideal T/H: the hold node is the input
      end else begin
        e = $exp(-H / th_tau_s);
        r = (x - x_last) / H;
        v = x - r * th_tau_s + (v - x_last + r * th_tau_s) * e;
      end
    end
    x_last = x;
  end

  // ---- sampling instant, chain, latches, encoder ---------------------------------------------------------
  real held_previous = 0.0;

  always @(posedge clk) begin : convert
    real slope, curve, u, n;
    int ones;
    // The track step at this instant has run (the integrator steps on the same grid and clk rises on it
    // half a step later: see the testbench), so v, v1, v2 are the hold node's last three points.
    slope = (3.0 * v - 4.0 * v1 + v2) / (2.0 * H);     // second-order backward difference: the slope at the instant
    curve = (v - 2.0 * v1 + v2) / (H * H);
    u = v / FULL_SCALE;
    held = v - u * u * (th_d1_s * slope + th_d2_s2 * curve);
    tracking = 1'b0;
    n = (noise_v > 0.0) ? noise_v * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 : 0.0;
    at_latch = held + settle_frac * (held_previous - held) + n;
    ones = 0;
    for (int k = 0; k < N; k++) begin
      therm[k] = (gain[k] * (at_latch - crossing_v[k]) > latch_offset_v[k]);
      ones += therm[k];
    end
    code = ones[4:0];
    held_previous = held;
    // Track resumes th_track_s before the next sampling instant, from the value the hold left.
    #(4000.0 - th_track_s * 1e12);
    tracking = 1'b1;
  end
endmodule
