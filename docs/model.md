# The real-number model

model/fosca_adc.sv is the converter as equations, one sample a rising clk edge, simulated in Icarus
(scripts/fosca_model.py drives it; scripts/adc_metrics.py gives DNL, INL and SNDR). The model bench
(benches/model.py, a command bench: architecture, section "Benches", bench "model") sets every parameter from block
runs on the same corner, netlist and mismatch seed, and never from a trip search (design review R7).

## Equations (voltages differential, at the input pins)

| stage | equation | parameter | from |
|---|---|---|---|
| T/H, track | tau dv/dt = vin - v while phs is high; v holds from the sampling instant until track restarts th_track_s before the next one | th_tau_s = 1 / (2 pi f3db); th_track_s | the loaded T/H (fosca_th with bias, clkgen, ladder and the array as its load, 50 ohm sources): .ac in track from the source to the hold nodes gives f3db; its transient gives the track time (phs's rise to its fall) and the sampling instant (phs's fall after clk) |
| T/H, third order | v_h = v - u^2 (th_d1_s v' + th_d2_s2 v''), u = v / 0.4 V, v' and v'' the hold node's slope and curvature at the instant: zero at DC | th_d1_s, th_d2_s2 | the same transient: HD3 of the held samples of a full-scale sine at 54.7 and 117.2 MHz (7 and 15 cycles in 32), fitted to HD3 = (1/4) sqrt((th_d1_s w)^2 + (th_d2_s2 w^2)^2); a pair that needs a negative square keeps one term alone |
| chain at lclk | v_l = v_h + settle_frac (v_h,previous - v_h) + n | settle_frac | the settle bench's method on fosca_core (latches 4, 16, 28, each a quarter LSB above its threshold after the opposite full-scale extreme): (d1 - d2) / (gain_k x step), the largest in magnitude |
| noise | n: one seeded normal draw a sample, common to the 31 latches | noise_v, noise_seed | the noise bench's own deck (.noise to the mid latch input referred to the input, plus 2kT/C); the seed is the sample's |
| latches | latch k decides 1 when gain_k (v_l - crossing_v_k) > latch_offset_v_k, so threshold k = crossing_v_k + latch_offset_v_k / gain_k | crossing_v_k, gain_k, latch_offset_v_k | fosca_core in one ngspice session (benches/blocks.py, core_blocks, the same code as the trip bench's model part): crossings and gains from the latch-input differentials on a staircase of 17 levels two LSB apart; each latch's offset bisected on its series source vos_k at the level 0.5 LSB from its threshold, taken back to zero source with the slope of six latches bisected from both sides (docs/failures.md, fifth round); the draw fingerprint |
| encoder | code = number of ones of the 31-bit word (bubble tolerant like rtl/fosca_encoder.sv; its latency left out) | | |

The model's own thresholds are read from its codes on a DC ramp in 0.02 mV steps (noise off); its SNDR from
coherent sines of 1024 samples at -0.5 dBFS near 10, 30, 60, 90 and 121 MHz, and from the sim bench's own stimulus
(121.09375 MHz, 0.3776 V, 64 samples, the phase its sampling instants see: eight periods after the sine's start
plus the measured delay of phs's fall). `make model [CORNER=tt|ss|ff]` runs the bench at that corner with no
mismatch and prints the table.

The bench's core block run is benches/blocks.py's (the trip bench runs the same one first on its own samples, so that
the model's thresholds there and here come from the same method); it printed core_blocks_standin = 1 and used nominal
crossings while blocks.py was not yet on the model's branch, in the runs of the table below.

## Figures (work tree: `make model` and `make model CORNER=ss` with the bench of commit ac8b5e8 less its ideal-quantizer line; core blocks the stand-in)

| | tt 27 C | ss -40 C |
|---|---|---|
| T/H f3db; tau | 1.784 GHz; 89.2 ps | 1.537 GHz; 103.5 ps |
| T/H HD3 at 54.7 / 117.2 MHz | -61.1 / -55.9 dBc | -53.9 / -48.0 dBc |
| th_d1_s, th_d2_s2 (fit) | 8.81 ps, 0 | 21.8 ps, 0 |
| sampling instant (phs falls through vdd/2) after the clock edge starts; track | 146 ps; 2.07 ns | 169 ps; 1.52 ns |
| settle_frac | -0.063 % | +0.098 % |
| noise | 0.299 mV rms | 0.256 mV rms |
| SNDR at 10 / 30 / 60 / 90 / 120.85 MHz | 30.92 / 30.91 / 30.89 / 30.88 / 30.88 dB | 30.92 / 30.89 / 30.84 / 30.79 / 30.78 dB |
| SNDR on the sim bench's stimulus: model; transistors (sim bench) | 30.38; 30.75 dB (CI on 23c7683) | 30.05; 32.19 dB (`make sim CORNER=ss TEMP=-40`, clean clone) |
| block runs: T/H, settle, noise, model (s) | 111, 42, 2.5, 15 | 176, 58, 3.8, 17 |

The same two runs with the lead's core block runs in place of the stand-in (benches/blocks.py of the main work
tree, not yet committed, imported unchanged by `PYTHONPATH`; `signoff sim ... model --corner tt|ss --samples 0` on
ac8b5e8):

| | tt 27 C | ss -40 C |
|---|---|---|
| crossings k = 1, 16, 31 | -385.1, -1.0, +385.7 mV | -380.3, -0.4, +380.5 mV |
| model's own DNL, INL (its thresholds) | 0.132, 0.188 LSB | 0.104, 0.181 LSB |
| SNDR at 10 / 120.85 MHz | 31.39 / 31.38 dB | 31.35 / 31.29 dB |
| SNDR on the sim bench's stimulus: model; ideal quantizer on that record; transistors | 31.22; 31.61; 30.75 dB | 31.36; 31.04; 32.19 dB |
| core session: periods, seconds | 75, 178 s | 81, 231 s |

At ss with mismatch, seeds 1 and 2 (`signoff sim signoff/fosca_flash.toml model --corner ss --samples 2` on
ac8b5e8, stand-in core blocks): SNDR at 120.85 MHz 30.81 and 30.77 dB (rows sndr >= 28 and sndr_stretch >= 29.5
met); block runs T/H 101 / 98 s, settle 41 / 32 s, noise 2.9 / 2.5 s, model 19 / 15 s, 2.5-2.8 core-minutes a
sample without the core session.

On the sim bench's 64-sample record the model is 0.47 dB above the transistors at tt and 0.83 dB below at ss with
the core block runs (0.37 and 2.14 dB below with the stand-in): within the 1 dB the architecture allows. That
record is no measure of a smaller error: with these parameters, moving the sampling phase by +-50 ps moves the model's
figure between 30.0 and 31.9 dB, and scaling all crossings by 0.98 to 1.02 (the size of the held gain's error
against the ladder span at ss in the th_span bench: -1.34 % on that ladder, -0.91 % on today's) between 30.9 and 32.2 dB (Icarus runs of the model on
these runs' parameter files); even the ideal quantizer's figure on that record moves from 31.04 to 30.76 and
30.51 dB between the three ss runs, whose sampling instants differ by at most 1 ps. The 1024-sample figures carry no
such spread.

## Figures with the sign-off's block runs and the settle bench's own deck (commit 134e868)

The tables above came from earlier versions of the core block run (the stand-in, then a version that bisected each
latch without the series-source correction) and of the settle block run (a copy of the settle bench's deck with
device bypass and a 4 ns step bound: docs/failures.md, fifth round). With benches/blocks.py and benches/settle.py's
deck as the sign-off runs them:

| | tt 27 C (`make model`, clean clone) | ss -40 C (`make model CORNER=ss`, clean clone) | ss, 10 seeds (CI on 134e868) |
|---|---|---|---|
| SNDR at 10 / 120.85 MHz | 31.11 / 30.86 dB | 31.25 / 31.23 dB | 29.95-31.36 / 29.93-31.20 dB |
| SNDR on the sim bench's record: model; ideal quantizer; transistors | 30.01; 31.61; 30.75 dB (sim, CI) | 31.26; 31.04; 31.71 dB (`make sim CORNER=ss TEMP=-40`, clean clone of 922ac31) | 29.72-31.95 dB (model) |
| T/H f3db; HD3 at 54.7 / 117.2 MHz | 1.784 GHz; -61.1 / -55.9 dBc | 1.537 GHz; -53.9 / -48.0 dBc | 1.531-1.543 GHz |
| settle_frac; noise | -0.47 % (latch 4); 0.299 mV | +0.075 %; 0.256 mV | up to 0.14 % in magnitude; 0.246-0.265 mV |
| the model's own DNL | 0.209 LSB | 0.164 LSB | 0.207-0.604 LSB |

On the sim bench's record the model lies 0.74 dB below the transistors at tt and 0.45 dB below at ss -40 C: not
optimistic. The model's DNL on each ss seed equals, to four digits, the model DNL the trip bench printed on the same
seed in the same CI run: the two benches run one method on one draw.

## Failures found

- The third-order T/H terms did nothing (commit 26ee01c): the track step shifted the hold node's history (v1 = v,
  v2 = v1) after updating v, so v1 always equalled v and the slope and curvature at the sampling instant were zero.
  A test driving th_d1_s alone found HD3 at -243 dBc instead of the -48.8 dBc it sets. Fix: the history shifts
  before the step, the slope is the second-order backward difference; tests/test_model.py now checks that each
  term gives the HD3 the bench fits, within 0.5 dB.
