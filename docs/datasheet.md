# fosca-flash datasheet (second cut)

5-bit, 250 MS/s interpolating flash ADC on SKY130, 1.71-1.89 V, -40 to 85 C, untrimmed. Corners: tt 1.8 V 27 C;
ss 1.71 V -40 C with res and cap high; ff 1.89 V 85 C with res and cap low. Every figure names the run that made it:
"CI" is the `signoff run signoff/fosca_flash.toml` of a clean clone's `.ci/run` on commit 23c7683 (README), "work tree" a `signoff sim` run of the bench named while the blocks were designed. The converter's
benches simulate the preamplifier array's schematic (signoff/pending: extracted.converter); where a block run held
the array's extraction it says so.

## Pins and levels

| pin | level |
|---|---|
| vip, vin | 0.8 V p-p differential at 0.5 V common mode, from 50 ohm a side (LSB 25 mV) |
| vrefp, vrefn | 0.7125 V, 0.2875 V from the chip's reference buffer (17 x 25 mV) |
| clk | 250 MHz, 0 to vdd, 40-60 % duty; only its rising edge is used |
| code[4:0], scan_out | the encoder's outputs (sky130_fd_sc_hd logic); code 4 clock periods after its sample by design: 1 to the encoder's input register and the encoder's 3 stages (the sim bench measured 3 with the earlier two-stage encoder and has not been rerun) |
| scan_en, rst_n | test mode (freezes the word and shifts it out), reset |
| vdd, vss | 1.71-1.89 V |

Clock schedule (clkgen bench, work tree, tt / ss / ff): phs falls (sampling) 121 / 144 / 109 ps after clk; lclk
rises D1 = 1.40 / 1.80 / 1.13 ns after clk; track starts D2 = 0.65 / 0.83 / 0.51 ns after lclk; the array's
equalisers let go 92 / 119 / 78 ps after the sampling instant; period margin 1.05 / 0.47 / 1.46 ns.

## Converter

| parameter | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| resolution, sample rate | 5 bit, 250 MS/s | | | | |
| DNL, static trip points, worst of 10 seeds | 0.314 LSB | 0.331 | 0.252 | <= 0.5 LSB | trip, CI (brackets of +-1.25 mV a trip point and reltol 5e-4: the bench's spread, docs/review.md C7) |
| INL, worst of 10 seeds | 0.329 LSB | 0.317 | 0.444 | <= 0.75 LSB | trip, CI |
| missing codes | 0 (10 seeds) | 0 | 0 | 0 | trip, CI |
| systematic DNL / INL, no mismatch | 0.131 / 0.190 LSB at reltol 5e-4 (0.062 / 0.117 at 1e-4, the pass-based search) | 0.103 / 0.151 | 0.166 / 0.229 | 0.1 / 0.15 | trip with no mismatch, work tree (one-session bench; its spread is as large as the budget: docs/review.md, C7) |
| scan word bits that differ / code error, five mid-code inputs | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | scan, CI |
| power; ramp codes; SNDR at 121 MHz; sine code errors | 17.4 mW; no missing code (ramp of 4.05 samples a code: DNL 0.21, INL 0.14 LSB); 30.7 dB; 0 | 12.4 mW; no missing code (ramp DNL 0.22, INL 0.20 LSB); 32.2 dB; 4 of 64, at most 2 codes off (ss -40 C) | | <= 25 mW at tt, 0 | sim, CI (tt); `make sim CORNER=ss TEMP=-40` typed on a clean clone of 26b490e (ss) |

DNL and INL of the 30 trip runs (10 seeds at each corner) and the sim bench's ramp and 121 MHz sine at tt, from the
clean-clone CI run on 23c7683 (written by scripts/plots.py from that run's folders):

![DNL and INL, 30 runs](plots/trip_dnl_inl.png)

![Ramp and sine, whole converter as transistors](plots/sim_codes.png)

The first cut's whole-converter figures at tt (17.2 mW, no missing code on the ramp, SNDR 29.9 dB at 121 MHz) are
not repeated here: its cells have changed.

## Blocks

| block figure | tt | ss | ff | budget | run |
|---|---|---|---|---|---|
| T/H HD3, 58.6 MHz full scale (real load) | -61.4 dBc | -53.5 | -62.1 | <= -46 (row <= -40) | th_hd3, work tree, extracted array |
| T/H HD3, 121 MHz full scale | see README | -47.7 (worst) | | <= -40 | th_hd3_120, CI |
| T/H acquisition 0.7 ns into track / at the sampling instant | 6.66 / 0.25 mV | 0.98 / 1.06 | 7.51 / 0.18 | 2.5 mV | th_acq, work tree, extracted array |
| input-referred noise, 27 / 85 C | 0.27 / 0.29 mV rms | | | <= 1 mV (budget 0.6) | noise, work tree, extracted array |
| held gain against the ladder's span | +0.06 % | -1.34 % | +1.81 % | | th_span, work tree |
| held CM minus ladder centre | -9.0 mV | -6.1 | -10.9 | 20 mV | th_span, work tree |
| array least gain at a latch input | 4.07 | 4.12 | 4.12 | >= 3.5 | array, work tree, schematic |
| array averaging factor F | 2.32 | 2.25 | 2.35 | >= 2.2 | array, work tree, schematic |
| end thresholds (triple-cross) | 0.061 LSB | 0.118 | 0.100 | <= 0.05 | array, work tree, schematic |
| threshold sigma at the pins (array; latch / A) | 2.04 mV (1.86; 0.83) | 2.13 (1.94; 0.89) | 1.96 (1.80; 0.78) | 1.8 mV | sigma, 10 samples a corner, work tree |
| latch offset sigma (20 seeds) | 2.72 mV | | | <= 4 mV | latch, work tree |
| latch decision at 3.5 mV | 0.35 ns | 0.48 ns | | <= 0.5 ns at ss | latch, work tree |
| latch power (toggling every period) | 71.6 uW | | | <= 51.5 uW | latch, work tree |
| bias settling from the supply ramp | 215 ns | 281 | 174 | <= 350 ns | bias, work tree |
| latch inputs from final at lclk after a full-scale step | 0.144 LSB | 0.073 | 0.069 | <= 0.1 LSB | settle, CI (reltol 5e-4), schematic |
| clocked chain's systematic DNL / INL, no mismatch | 0.131 / 0.190 LSB (0.062 / 0.117 at reltol 1e-4) | 0.103 / 0.151 | 0.166 / 0.229 | 0.1 / 0.15 | trip with no mismatch, work tree (as above) |

## Layout of the preamplifier array

`make layout` draws it (layout/fosca_array.tcl, Magic, the kit's device generators): 18 preamps at a 33.3 um pitch
(two latch inputs a preamp), each pair one A B B A diffusion, and 296 res_high_po units (w 2.85, l 11) in two rows of
one orientation with dummies at both ends; 619 x 89 um. `make lvs`: drc, lvs and pex pass; 3,643 fF of wiring,
22 fF on each odd output. The drawn array settles slower than its schematic (1.98 against 1.36 ns to 0.35 LSB at
the worst latch input on the array alone, tt; docs/failures.md, Layout).

![The drawn array](plots/fosca_array_layout.png)
