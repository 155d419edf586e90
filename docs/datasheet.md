# fosca-flash datasheet

5-bit, 250 MS/s interpolating flash ADC on SKY130, 1.71-1.89 V, -40 to 85 C, untrimmed, for the baseband of an OFDM
receiver: T/H, res_high_po ladder, 16 preamplifiers and two interface amplifiers with averaging, 2x interpolation and
the triple-cross termination, 31 StrongARM latches and a bubble-tolerant encoder with a thermometer scan mode.
Corners: tt 1.8 V 27 C; ss 1.71 V -40 C with res and cap high; ff 1.89 V 85 C with res and cap low. Every figure
names the run that made it: "CI on ba553ca" is the `signoff run signoff/fosca_flash.toml` of a clean clone's
`.ci/run` on commit ba553ca (README: 6,620 s on 8 cores), whose converter benches simulated Magic's extraction of the
drawn array; "CI" alone is the older clean-clone run on 134e868 (2,662 s), whose benches simulated the array's
schematic, and its figures stand only where this round did not run the bench again; "work tree" is a `signoff sim`
run of the bench named while the blocks were designed. Where a block run held the array's extraction it says so.
The clean-clone CI run on a7a5348 (`make test` exit 0 after 4,686 s; the same circuit) gave the same figures in the
specification's and the budget rows' tables (scripts/results_table.py on both runs' folders), and scripts/plots.py
rerun on its folders wrote the same plots byte for byte; its one new row, tap_memory, is in the budget rows below.
"CI on fabe5ba" is the clean-clone CI run on fabe5ba (`make test` exit 2 after 4,549 s, SIGNOFF FAIL on missing_codes
alone: README), with the clock generator now in use; the rows marked so come from it. "CI on 9e0076f" is the
clean-clone CI run on 9e0076f (`make test` exit 2 after 4,334 s, SIGNOFF FAIL on one item outside signoff/pending:
the model bench's operating point at ss sample 6, README), with the ladder of "The ends' room at ff" (design
failures); the rows marked so come from it. The specification's and the budget rows' tables come from the
clean-clone CI run on 1c87caa (`make test` exit 0 after 4,000 s, SIGNOFF OPEN), which repeated 9e0076f's table to
the printed digit and measured every ss sample of the model's SNDR. Its ladder's new
devices changed the mismatch draws of the array and the latches for every seed, as the clock generator's new
devices (fabe5ba) had changed those of the whole chain; that clock generator's lclk falls as the hold ends. A figure
still marked "CI on ba553ca" predates both. The plots (docs/plots) were not redrawn from either run.

## Pins and levels

| pin | level |
|---|---|
| vip, vin | 0.8 V p-p differential at 0.5 V common mode, from 50 ohm a side (LSB 25 mV) |
| vrefp, vrefn | 0.7125 V, 0.2875 V from the chip's reference buffer (17 x 25 mV) |
| clk | 250 MHz, 0 to vdd, 40-60 % duty; only its rising edge is used |
| code[4:0], scan_out | the encoder's outputs (sky130_fd_sc_hd logic); code 4 clock periods after its sample: 1 to the encoder's input register and its 3 stages (the sim bench's latency_cycles = 4, CI) |
| scan_en, rst_n | test mode (freezes the word and shifts it out), reset |
| vdd, vss | 1.71-1.89 V |

Clock schedule (clkgen bench, every period of three duties; CI on fabe5ba), at tt / ss / ff: phs falls (sampling) 121 /
144 / 110 ps after clk; lclk rises D1 = 1.40 / 1.82 / 1.13 ns after clk; track starts D2 = 0.65 / 0.87 / 0.53 ns
after lclk, against the latch's decision 0.35 / 0.44 / 0.30 ns (D2 leads it by 0.20 / 0.33 / 0.12 ns beyond the
0.1 ns asked); lclk falls as the hold ends, high 0.90 / 1.15 / 0.74 ns, 1.82 / 1.18 / 2.24 ns before the next
sampling instant; the array's equalisers let go 92 / 119 / 78 ps after the sampling instant; period margin 1.04 /
0.41 / 1.44 ns; 0.86 / 0.74 / 1.00 mW. Over 1.71-1.89 V and -40 to 85 C at each corner (36 conditions): D2's lead
at least 0.12 ns (ff 1.89 V 85 C), period margin at least 0.12 ns (ss 1.71 V 85 C), lclk falls at least 0.87 ns
before the next sampling instant (ss 1.71 V 85 C), no wrong decision of the latch on lclk (3.5 mV, alternating);
phs falls at most 150 ps after clk (ss 1.71 V 85 C). The whole converter at ss 1.71 V 85 C (sim_sine, CI on 9e0076f,
the array extracted): SNDR 32.1 dB at 121 MHz, no sample more than one code off.

## Converter

| parameter | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| resolution, sample rate | 5 bit, 250 MS/s | | | | |
| DNL, static trip points, worst of 10 seeds | 0.217 LSB | 0.189 | 0.235 | <= 0.5 LSB (stretch 0.3) | trip on the extracted array, CI on 9e0076f (brackets of +-1.25 mV a trip point: the bench moves them 0.11-0.14 LSB when its own settings change, row trip_settings) |
| INL, worst of 10 seeds | 0.233 LSB | 0.232 | 0.361 | <= 0.75 LSB | trip, CI on 9e0076f |
| missing codes; outer thresholds' least room inside +-0.4 V | 0 (10 seeds); 21.4 mV | 0; 17.0 mV | 0; 23.9 mV | 0; room > 0 (row end_room) | trip, CI on 9e0076f |
| systematic DNL / INL, no mismatch | 0.175 / 0.142 LSB | 0.105 / 0.098 | 0.134 / 0.201 | 0.1 / 0.15 (budget) | trip with no mismatch, CI on 9e0076f (causes not separated, signoff/pending) |
| scan word bits that differ / code error, five mid-code inputs | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | scan, CI |
| power; ramp codes | 17.08 mW; no missing code (ramp of 4.05 samples a code: DNL 0.24, INL 0.21 LSB; CI on 9e0076f) | 12.25 mW; no missing code (ramp DNL 0.24, INL 0.12 LSB) | | <= 25 mW at tt, 0 | sim, CI (tt); `make sim CORNER=ss TEMP=-40` on a clean clone of 3f562b3 with an empty HOME, the array extracted (ss) |
| SNDR at 121 MHz, 64 samples; sine code errors at the aperture delay (at phs's fall) | 32.17 dB; 0 (0) (CI on 9e0076f) | 30.29 dB; 0 (2); aperture -106.9 ps | | | sim, as above (a 64-sample SNDR moves by +-1.5 dB with phase and gain; 31.99 dB on the ladder before) |
| SNDR at 121 MHz, model, 1024 samples, -0.5 dBFS, 10 seeds | | 30.50-31.37 dB | | >= 28 dB (stretch 29.5) | model on the extracted array, CI on 1c87caa (on 9e0076f sample 6 was not measured: the bench's operating point, mended in 3f562b3) |
| model DNL minus transistor DNL, same seed | 0.128-0.353 LSB | 0.148-0.239 | 0.178-0.308 | <= 0.15 LSB | trip, CI on 9e0076f (pending: model_dnl; 0.050-0.150 at tt with the confirmed search, work tree: docs/failures.md, sixth round) |

The trip bench runs the model's block runs first on each sample's own draw (crossings, gains and latch offsets of
fosca_core, benches/blocks.py), then the transistors' trip search from the model's thresholds; both DNLs come from
one session and draw. At ss samples 1 and 5 (CI on ba553ca) the two draw fingerprints (latch 16 at vid = 0 before and
after) differed by 1.53 and 1.41 mV against the bench's 1 mV, so their model_dnl is nan (docs/failures.md).

### SNDR against input frequency

The real-number model (model/fosca_adc.sv, docs/model.md) with its parameters from block runs on the same corner and
seed, against the transistors on the sim bench's own 64-sample record:

| input | model, ss, 10 seeds (CI) | model, tt, no mismatch (`make model`) | model, ss -40 C, no mismatch (`make model CORNER=ss`) | transistors (sim bench) |
|---|---|---|---|---|
| 10.01 MHz | 29.95-31.36 dB | 31.27 dB | 31.26 dB | |
| 30.03 MHz | 29.95-31.30 | 31.26 | 31.25 | |
| 59.81 MHz | 29.92-31.28 | 31.26 | 31.22 | |
| 90.09 MHz | 29.88-31.31 | 31.27 | 31.22 | |
| 120.85 MHz | 29.93-31.20 | 31.28 | 31.15 | |
| the sim bench's record: 121.09 MHz, 64 samples, its phase | 29.72-31.95 | 31.44 (an ideal quantizer: 31.61) | 32.14 (ideal: 31.04) | 32.48 dB at tt (sim, CI on a7a5348, and `make sim` on the clean clone of 69c5fc3); 31.99 dB at ss -40 C (`make sim CORNER=ss TEMP=-40`, as above) |

A 64-sample SNDR moves by about +-1.5 dB with the sampling phase and gain even for an ideal quantizer, so only the
same record compares; the model is judged wrong if it is more than 1 dB above the transistors there. On that record
the model lies 1.04 dB below the transistors at tt and 0.15 dB above them at ss -40 C (`make model`, `make model
CORNER=ss`, `make sim` and `make sim CORNER=ss TEMP=-40` on a clean clone of 69c5fc3 with an empty HOME, the array
extracted, all with no mismatch; the model columns of the 10 ss seeds are from the CI run on ba553ca). The
1024-sample figures hardly fall with frequency: the T/H's HD3 (-48 dBc at 117 MHz at ss) lies far under the
quantization noise of 5 bits.

### Encoder (rtl/fosca_encoder.sv, hardened by flow/)

| parameter | value | run |
|---|---|---|
| latency | 3 stages after the input register: code 4 periods after its sample | sim, CI (latency_cycles = 4) |
| encoder bench: every code, one- and two-bit bubbles in every place, scan contract, reset | 0 failures in 33,067 cases on the RTL and on the routed netlist (sky130_fd_sc_hd models, Icarus) | encoder, CI |
| setup slack at 4.0 ns, slow Liberty corner (ss 1.60 V 100 C) | +0.2125 ns | flow, CI |
| hold slack, fast Liberty corner (ff 1.95 V -40 C) | +0.2485 ns | flow, CI |
| DRC (the flow's KLayout deck on the final GDS) | 0 | flow, CI |
| power at 250 MHz, OpenSTA's default activity | 3.94 mW (fast corner), 2.70 mW (slow): over the architecture's 1 mW | flow, CI (fast); the encoder branch's work tree (slow) |
| core | 130 x 130 um, 46 % utilised | flow, the encoder branch's work tree |
| open | rst_n's removal slack at the slow corner -0.047 ns (the hold row is judged at the fast corner, where it is met) | flow, the encoder branch's work tree (docs/failures.md) |

### Plots

DNL and INL of the 30 trip runs (10 seeds at each corner), the sim bench's ramp halves and 121 MHz sine at tt, the
model's SNDR against frequency with the transistor point, the T/H's HD3 against frequency and the power by block, all
from the clean-clone CI run on ba553ca (the converter on the extracted array; written by scripts/plots.py from that
run's folders; the DNL and INL plot holds the 30 seeds and the 3 runs with no mismatch):

![DNL and INL, 30 runs](plots/trip_dnl_inl.png)

![Ramp and sine, whole converter as transistors](plots/sim_codes.png)

![SNDR against input frequency](plots/sndr_frequency.png)

![T/H HD3 against frequency](plots/th_hd3.png)

The analog blocks sum to about 17.2 mW against the sim bench's 17.45 mW (the T/H benches' supplies at tt and 33 latches at
the latch bench's power, which toggles every period); the encoder's is the flow's estimate:

![Power by block](plots/power_blocks.png)

## Budget rows

The project's own rows (the [[spec]] rows of signoff/fosca_flash.toml: the architecture's block budgets, each on the
bench that guards it). They gate like the specification's rows; a miss stands in signoff/pending. Figures from the
same sign-off run as the README's table: the clean-clone CI run on 1c87caa, whose converter benches simulated Magic's
extraction of the drawn array ("on the extracted array"; the latch, clock and bias benches hold no array: "on the
schematic"). scripts/results_table.py writes this table from a run's spec folder
(project.md), with "on the extracted array" for a row whose bench held the array's extraction.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trip points moved by the trip bench's own settings (warm-up and periods a level doubled, order reversed; design review C7) | at most 0.02 | 0.1408 | LSB | tt sample 1 | 0.113 | 0.1408 | missed on the extracted array |
| clocked chain's systematic DNL: the trip bench with no mismatch (budget 0.1 LSB; design review C1) | at most 0.1 | 0.175 | LSB | tt | 0.1048 | 0.175 | missed on the extracted array |
| clocked chain's systematic INL: the same runs (budget 0.15 LSB) | at most 0.15 | 0.2014 | LSB | ff | 0.0976 | 0.2014 | missed on the extracted array |
| trip bench: clocked periods a sample in its one ngspice session (architecture, trip bench's budget; design review C7) | at most 150 | 166 | periods | ff sample 5 | 130 | 166 | missed on the extracted array |
| trip bench: the nearer of T1 and T31 to the edge of the +-0.4 V input range, measured inward, every sample (codes 0 and 31 exist only while it is above 0: the specification's missing codes) | at least 0 | 17.034 | mV | ss sample 10 | 17.034 | 32.901 | met on the extracted array |
| whole converter at 1.71 V 85 C: samples of the 121 MHz sine more than one code off the ideal quantizer at the converter's aperture delay | at most 0 | 0 | samples | ss temp=85 | 0 | 0 | met on the extracted array |
| latch inputs at lclk rise after a full-scale step, from final, input-referred | at most 0.1 | 0.0767 | LSB | ss | 0.0569 | 0.0767 | met on the extracted array |
| ladder taps at lclk after a level change, from the level's last period: earlier periods carried, input-referred on each preamp's reference r_i - r_(17-i), which sets its threshold (design review D1; architecture, fosca_ladder); one tap alone is printed as mem_lsb | at most 0.02 | 0.2227 | LSB | ss | 0.1534 | 0.2227 | missed on the extracted array |
| T/H third harmonic at 120 MHz full scale (budget; it feeds the model) | at most -40 | -47.66 | dBc | ss | -58.95 | -47.66 | met on the extracted array |
| T/H acquisition of a full-scale step: hold-node error from the input's differential 0.7 ns into track (budget 0.1 LSB) | at most 2.5 | 6.6767 | mV | tt | 0.9689 | 6.6767 | missed on the extracted array |
| T/H: hold-node error from the input's differential at the end of track (sampling instant) after a full-scale step | at most 2.5 | 1.2464 | mV | ss | 0.1925 | 1.2464 | met on the extracted array |
| array: least gain at a latch input at its own crossing (budget A >= 3.5) | at least 3.5 | 3.931 |  | ff | 3.931 | 4.0346 | met on the extracted array |
| array: end thresholds k = 1, 2, 30, 31 from ideal, clocked crossings at lclk with the held inputs from an ideal sample-and-hold on the ladder's line (bench ends_held), triple-cross termination, no mismatch | at most 0.05 | 0.2592 | LSB | ss | 0.2116 | 0.2592 | missed on the extracted array |
| array: systematic DNL of the crossings, no mismatch | at most 0.1 | 0.083503 | LSB | ff | 0.023911 | 0.083503 | met on the extracted array |
| array: systematic INL of the crossings, no mismatch | at most 0.15 | 0.12893 | LSB | ff | 0.046679 | 0.12893 | met on the extracted array |
| array: averaging factor F (offset of one preamp alone over that seen at the latch inputs) | at least 2.2 | 2.3636 |  | ss | 2.3636 | 2.4496 | met on the extracted array |
| array: tail Vds above Vdsat + 50 mV at the lowest tap | at least 0 | 96.597 | mV | ss | 96.597 | 96.597 | met on the extracted array |
| latch: input-referred offset sigma at the latch input (budget 4 mV) | at most 4 | 3.3413 | mV | tt, sigma of 20 samples | 3.3413 | 3.3413 | met on the schematic |
| latch: decision time at 1 mV converter-input overdrive (3.5 mV at the latch) | at most 0.5 | 0.44796 | ns | ss | 0.44796 | 0.44796 | met on the schematic |
| latch: decisions flipped by a full-scale opposite step at track start | at most 0 | 0 | flips | ss | 0 | 0 | met on the schematic |
| latch: power of one latch with its SR latch at 250 MS/s, q toggling every period (budget 1.7 mW / 33) | at most 51.5 | 72.968 | uW | tt | 72.968 | 72.968 | missed on the schematic |
| clock: 4 ns less D1 + D2 + acquisition 0.7 ns + guard 0.2 ns, worst period | at least 0 | 0.1181 | ns | ss temp=85 vdd=1.71 | 0.1181 | 1.6472 | met on the schematic |
| clock: D2 (lclk rise to phs rise) less the latch's decision time at 3.5 mV and 0.1 ns (the interface's D2 minimum), worst period | at least 0 | 0.1238 | ns | ff temp=85 vdd=1.89 | 0.1238 | 0.342 | met on the schematic |
| clock: lclk falls before the next period's l1 (chain A's output, which starts lclk), worst period | at least 0 | 2.3054 | ns | ss temp=85 vdd=1.71 | 2.3054 | 3.0186 | met on the schematic |
| bias: settled within 1 % from the supply ramp, before the benches start the clock (400 ns) | at most 350 | 280.92 | ns | ss | 174.35 | 280.92 | met on the schematic |

Every sample (seed) of the trip rows, in seed order:

| Figure | Corner | Seeds 1..10 |
|---|---|---|
| periods | tt | 153 134 138 146 158 139 145 137 134 143 |
| periods | ss | 137 144 145 135 134 135 135 133 130 139 |
| periods | ff | 165 138 163 144 166 152 155 155 151 153 |
| end_room_mv | tt | 24.6299 21.3800 27.8600 27.5800 28.1033 32.0572 29.9502 26.6000 29.4000 21.6086 |
| end_room_mv | ss | 21.3130 17.2800 22.4000 27.7000 26.7457 28.0740 25.8385 20.2600 24.5328 17.0336 |
| end_room_mv | ff | 26.6639 24.3600 28.5600 30.3600 29.6836 32.4780 32.4400 27.5400 32.9013 23.9234 |

## Blocks

| block figure | tt | ss | ff | budget | run |
|---|---|---|---|---|---|
| T/H HD3, 58.6 MHz full scale (real load) | -60.65 dBc | -53.35 | -62.17 | <= -46 (row <= -40) | th_hd3, CI |
| T/H HD3, 121 MHz full scale | -55.63 dBc | -47.67 | -58.11 | <= -40 | th_hd3_120, CI |
| T/H acquisition 0.7 ns into track / at the sampling instant | 6.13 / 0.27 mV | 1.10 / 0.80 | 6.20 / 0.19 | 2.5 mV | th_acq, CI |
| input-referred noise, 27 / 85 C | 0.30 / 0.33 mV rms | | | <= 1 mV (budget 0.6) | noise, CI |
| held gain against the ladder's span | +1.41 % | -0.91 % | +3.77 % | | th_span, work tree (the ladder of "The ends' room at ff") |
| held CM minus ladder centre | -5.9 mV | -2.7 | -10.8 | 20 mV | th_span, work tree (the same) |
| outer thresholds T1 / T31, no mismatch (room inside +-0.4 V) | -369.7 / +368.9 mV (30.3) | -372.9 / +374.0 (26.0) | -367.4 / +369.2 (30.8) | room > 0 (row end_room, every sample) | trip, work tree 9e0076f |
| array least gain at a latch input | 4.20 | 4.12 | 4.12 | >= 3.5 | array, CI, schematic |
| array averaging factor F | 2.31 | 2.25 | 2.35 | >= 2.2 | array, CI, schematic |
| end thresholds (triple-cross) | 0.061 LSB | 0.119 | 0.100 | <= 0.05 | array, CI, schematic |
| end thresholds at lclk, clocked crossings (ladder's line 30 ps before lclk; at lclk; at the pins) | 0.051 LSB (0.19; 0.47) | | | <= 0.05 | ends, work tree 1c401ea, extraction; moves with the reading instant, so no row takes it (design failures, front end) |
| end thresholds at lclk, clocked crossings with ideal held inputs on the ladder's line (row array_end since 8f67c47) | 0.241 LSB | 0.323 | 0.226 | <= 0.05 | ends_held, work tree d2 (8f67c47), extraction of this layout; resolution 0.00004 LSB on a stand-in of known thresholds, 0.008 LSB between two runs of other warm-up and reading instant (design failures, D2, the ends at lclk) |
| threshold sigma at the pins (array; latch / A) | 2.04 mV (1.86; 0.83) | 2.13 (1.94; 0.89) | 1.96 (1.80; 0.78) | 1.8 mV | sigma, 10 samples a corner, work tree |
| latch offset sigma (20 seeds) | 2.72 mV | | | <= 4 mV | latch, CI |
| latch decision at 3.5 mV | 0.35 ns | 0.48 ns | | <= 0.5 ns at ss | latch, work tree (tt); CI (ss) |
| latch power (toggling every period) | 71.6 uW | | | <= 51.5 uW | latch, CI |
| bias settling from the supply ramp | 215 ns | 281 | 174 | <= 350 ns | bias, CI |
| latch inputs from final at lclk after a full-scale step | 0.144 LSB | 0.073 | 0.069 | <= 0.1 LSB | settle, CI (reltol 5e-4), schematic |
| model's chain parameters: T/H f3db; settle_frac; noise | | 1.53-1.54 GHz; at most 0.14 % in magnitude; 0.25-0.27 mV | | | model, CI (ss seeds) |
| clocked chain's systematic DNL / INL, no mismatch | 0.130 / 0.183 LSB (0.062 / 0.117 at reltol 1e-4, the pass-based search, work tree) | 0.234 / 0.166 | 0.194 / 0.331 | 0.1 / 0.15 | trip with no mismatch, CI |

## Layout of the preamplifier array

`make layout` draws it (layout/fosca_array.tcl, Magic, the kit's device generators): 18 preamps at a 33.3 um pitch
(two latch inputs a preamp), each pair one A B B A diffusion, and 296 res_high_po units (w 2.85, l 11) in two rows of
one orientation with dummies at both ends; 619 x 89 um. `make lvs`: drc, lvs and pex pass; 3,643 fF of wiring,
22 fF on each odd output. The drawn array settles slower than its schematic (1.98 against 1.36 ns to 0.35 LSB at
the worst latch input on the array alone, tt; docs/failures.md, Layout).

![The drawn array](plots/fosca_array_layout.png)
