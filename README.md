# fosca-flash

fosca-flash is an analog-to-digital converter for SKY130 at 1.8 V. It turns a 0.8 V p-p differential input
(0.5 V common mode, from 50 ohm; LSB 25 mV) into a 5-bit code at 250 MS/s. It is meant for the baseband of an OFDM
receiver. It is an interpolating flash converter: a track-and-hold, a resistor ladder, an array of preamplifiers
with offset averaging and 2x resistive interpolation, 31 latches and a thermometer-to-binary encoder. It is meant to
have no missing codes over corners and mismatch, untrimmed. A scan mode shifts the 31-bit thermometer word out for
production test.

The analog blocks are transistor-level SPICE subcircuits (cells/), one a file. The preamplifier array is drawn in
Magic (layout/fosca_array.tcl) and checked (drc, lvs, pex); the converter's benches simulate Magic's extraction of it
(capacitance only) and the other blocks' schematics. The encoder is SystemVerilog (rtl/), hardened in sky130_fd_sc_hd
by the OpenROAD flow (flow/). A real-number model (model/fosca_adc.sv) takes its parameters from block runs on the
same corner and mismatch draw and gives the SNDR against input frequency. What is not met or not built yet stands in
`signoff/pending`.

```
 vip,vin ──► fosca_th ──hp,hn──► fosca_array ──op1..31,on1..31──► 31 x fosca_latch ──t1..t31──► fosca_encoder ──► code[4:0]
 (0.5 V CM,  switch+dummy,       16 preamps + 2 interface amps,     StrongARM + SR latch          (SystemVerilog)     scan_out
  50 ohm)    C_H, lvt follower   averaging/2x interpolation ring     │
 vrefp,vrefn ──► fosca_ladder ──r0..r17──┘                            │
 clk ──► fosca_clkgen ──phs, phsb (T/H), lclk (latches), eqb (array) ┘   fosca_bias ──vbn, vbp──► th, ladder, array
```

The blocks: fosca_th, an open-loop track-and-hold (nMOS switch with a half-size dummy, MIM hold capacitors, a
pfet_01v8_lvt source follower whose n-well a replica follower drives); fosca_ladder, a res_high_po ladder whose end
followers copy the T/H's transfer (each tap decoupled); fosca_array, 16 resistor-loaded double differential pairs and
two interface amplifiers, 2x interpolation, the triple-cross termination and output equalisers that start each hold
from balance; fosca_latch, a StrongARM latch with an SR latch; fosca_clkgen, the clock phases; fosca_bias, the bias;
fosca_encoder, a bubble-tolerant encoder with the scan mode.

## Specification

The rows of the specification (signoff/fosca_flash.limits.toml, locked), at the corners tt 1.8 V 27 C, ss 1.71 V
-40 C and ff 1.89 V 85 C. The architecture's budget rows (the project's own) are in the datasheet
(docs/datasheet.md, "Budget rows").

The specification's range is 1.71 to 1.89 V and -40 to 85 C. Beyond the three corners, the project's own rows read
the clock schedule in every period at tt, ss and ff over that whole range (clkgen bench, 36 conditions: rows
clock_period, clock_d2, clock_lclk), and convert the 121 MHz sine with the whole converter at ss 1.71 V 85 C, where the
clock generator's delays are longest (row sim_hot). The CI run on 9e0076f: track starts at least 0.12 ns
after the latches have decided plus the 0.1 ns asked (ff 1.89 V 85 C), the period keeps at least 0.12 ns beyond D1,
D2, acquisition and guard (ss 1.71 V 85 C), and the sine at ss 1.71 V 85 C has no sample more than one code off
(SNDR 32.1 dB). `make sim CORNER=ss TEMP=85` runs the whole sim bench there.

**Which run these figures are from.** The sign-off run (`signoff run signoff/fosca_flash.toml` inside `make test`)
of a clean-clone CI run (`bash .ci/run`, empty HOME, CI=true, no standard input, 8 cores) on commit 1c87caa, the
ladder of "The ends' room at ff" (design failures): `make test` exit 0 after 4,000 s, the converter's verdict SIGNOFF
OPEN (every failing item under a row of signoff/pending); the drawn array's own run (`signoff run
signoff/fosca_array.toml`) SIGNOFF PASS; 158 project tests passed. No code is missing at any of the 30 draws, and the
outer thresholds lie at least 17.0 mV inside +-0.4 V (row end_room, ss sample 10; 12.5 mV at ff with no mismatch
before this ladder). The CI run on 9e0076f, the same circuit, gave every row of signoff's table to the printed digit
but the SNDR rows, which it could not measure at ss sample 6 (the model bench's operating point, mended in 3f562b3).
The ladder's new devices changed the mismatch draw of every device after it in fosca_core (the array and the
latches), so seeds 1-10 are new draws for those. Its converter's benches simulated Magic's extraction of the drawn
array (capacitance only) and the other blocks' schematics, hence "met on the extracted array". scripts/results_table.py
wrote the tables here and in the datasheet from that run's spec folder. Earlier runs are in docs/cost.md and the
history. Since 8f67c47 row array_end reads the end thresholds as clocked crossings at lclk with ideal held inputs
(bench ends_held; signoff/pending).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL, static trip points, 10 seeds at each corner | at most 0.5 | 0.2351 | LSB | ff sample 9 | 0.0972 | 0.2351 | met on the extracted array |
| missing codes, same runs | at most 0 | 0 | codes | tt sample 1 | 0 | 0 | met on the extracted array |
| INL (end-point), same runs | at most 0.75 | 0.3609 | LSB | ff sample 3 | 0.0917 | 0.3609 | met on the extracted array |
| DNL stretch, same runs | at most 0.3 | 0.2351 | LSB | ff sample 9 | 0.0972 | 0.2351 | met on the extracted array (stretch) |
| T/H third harmonic, full-scale 60 MHz at 250 MS/s | at most -40 | -53.48 | dBc | ss | -62.99 | -53.48 | met on the extracted array |
| input-referred noise, .noise plus kT/C | at most 1 | 0.29221 | mV rms | tt temp=85 | 0.26489 | 0.29221 | met on the extracted array |
| SNDR at 120 MHz, model, slow corner with mismatch | at least 28 | 30.5 | dB | ss sample 3 | 30.5 | 31.369 | met on the extracted array |
| SNDR stretch at 120 MHz, model, slow corner with mismatch | at least 29.5 | 30.5 | dB | ss sample 3 | 30.5 | 31.369 | met on the extracted array (stretch) |
| model DNL minus transistor DNL, same corner and seed | at most 0.15 | 0.3534 | LSB | tt sample 1 | 0.1281 | 0.3534 | missed on the extracted array |
| scanned word bits that differ from the latch outputs, five mid-code inputs | at most 0 | 0 | bits | tt vid=-0.3125 | 0 | 0 | met on the extracted array |
| scanned word's code minus the input's code, same runs (zero: neither above nor below) | at least 0, at most 0 | 0 | codes | tt vid=-0.3125 | 0 | 0 | met on the extracted array |
| power at 250 MS/s, whole converter as transistors | at most 25 | 17.083 | mW | tt | 17.083 | 17.083 | met on the extracted array |
| missing codes on the whole converter's ramp, same run as power | at most 0 | 0 | codes | tt | 0 | 0 | met on the extracted array |
| encoder bench failures, RTL and hardened netlist | at most 0 | 0 | failures | tt | 0 | 0 | met |
| encoder worst setup slack at 250 MHz, slow Liberty corner | at least 0 | 0.2125 | ns | tt | 0.2125 | 0.2125 | met |
| encoder worst hold slack, fast Liberty corner | at least 0 | 0.2485 | ns | tt | 0.2485 | 0.2485 | met |
| encoder layout DRC violations | at most 0 | 0 | violations | tt | 0 | 0 | met |

Every sample (seed) of the trip rows, in seed order:

| Figure | Corner | Seeds 1..10 |
|---|---|---|
| dnl_lsb | tt | 0.1658 0.1172 0.1763 0.1696 0.1699 0.2168 0.1320 0.1188 0.1556 0.1943 |
| dnl_lsb | ss | 0.1697 0.1385 0.1244 0.1598 0.0972 0.1611 0.1291 0.1885 0.1533 0.1751 |
| dnl_lsb | ff | 0.1994 0.1466 0.2026 0.1857 0.1481 0.1485 0.1589 0.1697 0.2351 0.1335 |
| missing_codes | tt | 0 0 0 0 0 0 0 0 0 0 |
| missing_codes | ss | 0 0 0 0 0 0 0 0 0 0 |
| missing_codes | ff | 0 0 0 0 0 0 0 0 0 0 |
| inl_lsb | tt | 0.2329 0.2136 0.1891 0.2025 0.2076 0.1728 0.1946 0.1810 0.1850 0.2053 |
| inl_lsb | ss | 0.2223 0.1986 0.2113 0.1928 0.0917 0.1426 0.1521 0.1190 0.1543 0.2316 |
| inl_lsb | ff | 0.2219 0.2684 0.3609 0.3238 0.2507 0.2604 0.2370 0.2142 0.2886 0.1628 |
| model_dnl_error_lsb | tt | 0.3534 0.1281 0.2037 0.2117 0.2800 0.1342 0.2036 0.1515 0.1426 0.2450 |
| model_dnl_error_lsb | ss | 0.2393 0.2164 0.2123 0.1604 0.1723 0.1480 0.1938 0.1508 0.1725 0.2228 |
| model_dnl_error_lsb | ff | 0.2517 0.1784 0.2995 0.1812 0.2983 0.1954 0.2838 0.3009 0.3084 0.2969 |

## Use

Two commands do all the set-up and the work on a fresh machine of this kind (the tools below installed); each
installs numpy, pytest and matplotlib with `python3 -m pip` when they are missing:

    make sim            # the whole converter as transistors at CORNER (tt, ss or ff; tt by default): ramp and
                        # near-Nyquist sine, encoder cosimulated; codes, DNL, INL, SNDR, power in build/sim/
                        # and two plots of each run point POINT: build/sim/POINT/ramp_codes.png, the ramp
                        # halves' codes against the input and the sample, and build/sim/POINT/sine_spectrum.png,
                        # the sine's spectrum with its SNDR in the title
    make test           # what CI runs: the project's Python tests, `signoff run signoff/fosca_flash.toml`,
                        # `signoff run signoff/fosca_array.toml` (the drawn array), and the list of what is
                        # not met or not built yet (signoff/pending)

More: `make mc SEEDS=10 CORNER=ss` prints every trip point of each fixed mismatch seed (build/mc/trips.csv);
`make scan VIN=0.12` prints the 31-bit thermometer word shifted out in test mode at that differential input (volts,
within ±0.5) and the latch outputs, and keeps them in build/scan/POINT/word.txt; `make model CORNER=ss` prints the
real-number model's SNDR against input frequency from block runs at that corner (no mismatch; build/model/) and
draws it in build/model/POINT/sndr_frequency.png, with the model's SNDR on the sim bench's stimulus;
`make flow` hardens the encoder (OpenROAD flow, build/flow) and prints its slacks, DRC count and power;
`make layout` draws the preamplifier array in Magic (build/layout/fosca_array.gds) and `make lvs` runs signoff's drc,
lvs and pex on it (signoff/fosca_array.toml). Every command that simulates the converter draws the array first.

A corner means the same conditions in every command: its own supply and temperature as the locked limits give them
(tt 1.8 V 27 C, ss 1.71 V -40 C, ff 1.89 V 85 C); each command prints the conditions it runs at. `TEMP=X` on make's
command line (-40 to 85) runs `make sim`, `mc`, `scan` and `model` at X C instead (`signoff sim ... --at temp=X`);
`make layout`, `lvs`, `flow`, `test`, `signoff` and `pytest` refuse it with one line, as they simulate nothing at a
temperature of their own. TEMP in the environment is not read (it is many tools' temporary folder). A wrong corner,
a non-number, or an input out of range is refused with a one-line error before any simulation.

Runs of minutes print their progress while they run: `signoff sim` shows a bench's figures only when it has ended,
so the make targets follow the run's command.log files (scripts/follow.py) and print each line a bench writes that
starts with `progress:`. The sim bench prints each of its three runs' clock periods done of the planned every minute;
the model bench prints its four block runs and its six conversions. The trip bench (`make mc`) and the scan deck
(`make scan`) print none yet: a plain deck under signoff runs with ngspice's simulated-time report turned off.

## Tools

Nothing here comes from a registry but numpy, pytest and matplotlib (the plots of `make sim` and `make model`, their
test, and scripts/plots.py).
The tools are installed on this machine's image, at these paths (versions as they report themselves); `.ci/run`
checks that signoff, ngspice, iverilog, vvp, magic, netgen, klayout, yosys and openroad are on PATH, that
`$PDK_ROOT` holds sky130A and that `$FLOW_HOME` holds the OpenROAD flow scripts, and fails plainly if one is missing.

| tool | version | where | used for |
|---|---|---|---|
| signoff | | /opt/signoff/bin/signoff | judging: `signoff run` (sign-off), `signoff sim` (one bench); it builds nothing |
| ngspice | 45, with KLU and XSPICE d_cosim | /usr/local/bin/ngspice | every analog bench |
| Magic | 8.3.629 | /usr/local/bin/magic, with the kit's `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc` | drawing the array (`make layout`); signoff's drc and extraction |
| netgen | 1.5.321 | /usr/local/bin/netgen | signoff's lvs |
| KLayout | 0.30.8 | /usr/local/bin/klayout | the OpenROAD flow's DRC of the encoder |
| Icarus Verilog | 13.0 | /opt/sim/bin/iverilog, /opt/sim/bin/vvp | the encoder's cosimulation in ngspice (d_cosim), its bench, the model |
| Yosys | 0.69 | /usr/local/bin/yosys | the flow's synthesis |
| OpenROAD, OpenROAD flow scripts | 26Q2 | /usr/local/bin/openroad; the flow scripts at `$FLOW_HOME` (/opt/orfs/flow) | hardening the encoder (`make flow`) |
| sky130A kit | | `$PDK_ROOT/sky130A` (/opt/pdk/sky130A), with sky130_fd_sc_hd | device models, Magic's tech and device generators, the standard cells |
| GNU make, Python 3 | Python 3.11 | python3 on PATH | the commands; benches' scripts |
| numpy, pytest | | the Python package index, installed by `make` when missing | benches' post-processing; the tests |

`signoff` ends every `signoff run` with one verdict (read `signoff help`): `SIGNOFF PASS`, every check passed (only
this is signed off); `SIGNOFF OPEN`, all that failed is on the pending list (`signoff/pending`; exit 0);
`SIGNOFF PARTIAL`, some checks were left out by `--only` or `--early`, so the run judged only part of the design
(exit 0; `make lvs` runs `signoff run signoff/fosca_array.toml --only drc,lvs,pex`, which leaves the array's bench
row out, so by that rule its verdict is PARTIAL, not a sign-off); `SIGNOFF FAIL`
(exit 1) or `SIGNOFF ERROR` (a configuration that cannot be read, exit 2). `signoff sim` judges one bench while
designing and says "Not a sign-off".

## Files

- `cells/`: one subcircuit a file (fosca_th, fosca_ladder, fosca_bias, fosca_clkgen, fosca_preamp,
  fosca_array, fosca_latch) and fosca_core, the analog top (generated by `scripts/gen_core.py`); fosca_array
  and the array bench's variants (benches/fosca_array_variants.spice) are generated by `scripts/gen_array.py`.
- `layout/fosca_array.tcl`: the Magic script that draws the array (`make layout`); `layout/plot_layout.py` its picture.
- `rtl/fosca_encoder.sv`: the encoder; `benches/fosca_encoder_cosim.sv` wraps it for ngspice's d_cosim;
  `flow/` its OpenROAD flow (sky130hd, 4.0 ns, slow and fast Liberty corners); `tests/encoder_tb.sv` its
  self-checking bench, run by benches/encoder.py on the RTL and on the flow's routed netlist.
- `model/fosca_adc.sv`: the real-number model (docs/model.md: its equations and where each parameter comes from);
  `scripts/fosca_model.py` runs it in Icarus.
- `benches/`: plain ngspice decks and the command benches (trip, trip_settings, settle, ends, sim, model, encoder, flow)
  with their post-processing; `benches/blocks.py` is fosca_core in one ngspice session and the model's block runs on
  it (crossings, gains, latch offsets), shared by the trip and model benches; `benches/sigma.sp` with
  `scripts/sigma_split.py` splits the threshold sigma by source; `scripts/term_sweep.py` is the termination sweep
  that set R_T and the closing resistors.
- `signoff/`: the configuration, the locked limits (an equal copy of the specification's) and `pending`.
- `docs/`: the datasheet (datasheet.md), the block contract (interfaces.md), the model (model.md), design failures
  (failures.md), the design-review table (review.md), simulation cost (cost.md).
- `scripts/adc_metrics.py`: DNL, INL, SNDR as the specification defines them; `tests/` checks them on cases
  with known answers, the encoder, the make commands' arguments and the planted cases.
- `scripts/check_args.py` checks the make variables and states a run's conditions; `scripts/follow.py` shows the
  benches' `progress:` lines while `signoff sim` runs; `scripts/collect.py` gathers a make target's results into
  build/; `scripts/results_table.py` writes the README's and the datasheet's tables from a sign-off run's spec folder;
  `scripts/plots.py` the datasheet's plots (docs/plots) from a sign-off run; `scripts/build_plots.py` the plots that
  `make sim` and `make model` write beside their results in build/ (a run without its data is an error, never an
  empty plot).
