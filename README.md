# fosca-flash

fosca-flash is a 5-bit, 250 MS/s interpolating flash ADC on SKY130 (1.8 V) for the baseband of an OFDM
receiver: an open-loop track-and-hold (nMOS switch with a half-size dummy, MIM hold capacitors, a
pfet_01v8_lvt source follower whose n-well a replica follower drives), a res_high_po reference ladder whose
end followers copy the T/H's transfer (their corrections from a res_high_po replica, each tap decoupled), an
array of 16 resistor-loaded double differential pairs and two interface amplifiers with offset averaging, 2x
resistive interpolation, the triple-cross termination and output equalisers that start each hold from
balance (drawn in Magic, extracted), 31 StrongARM latches with SR latches, and a bubble-tolerant thermometer-to-binary encoder with a
thermometer scan mode for production test. It is meant to have no missing codes over corners and mismatch,
untrimmed. Input 0.8 V p-p differential at 0.5 V common mode from 50 ohm (LSB 25 mV).

Every block is in transistors, closed over the corners and mismatch where the runs below say so, with the
preamplifier array drawn, checked (drc, lvs, pex) and its own bench run on its extraction (capacitance only); the
whole-converter benches still simulate the array's schematic (signoff/pending says why). A real-number
SystemVerilog model (model/fosca_adc.sv) takes its parameters from block runs on the same corner and mismatch draw
and gives the SNDR against input frequency; the encoder is hardened in sky130_fd_sc_hd by the OpenROAD flow (flow/)
and checked on its RTL and its routed netlist. What is not met or not built yet stands in `signoff/pending`.

```
 vip,vin ──► fosca_th ──hp,hn──► fosca_array ──op1..31,on1..31──► 31 x fosca_latch ──t1..t31──► fosca_encoder ──► code[4:0]
 (0.5 V CM,  switch+dummy,       16 preamps + 2 interface amps,     StrongARM + SR latch          (SystemVerilog)     scan_out
  50 ohm)    C_H, lvt follower   averaging/2x interpolation ring     │
 vrefp,vrefn ──► fosca_ladder ──r0..r17──┘                            │
 clk ──► fosca_clkgen ──phs, phsb (T/H), lclk (latches), eqb (array) ┘   fosca_bias ──vbn, vbp──► th, ladder, array
```

## Results

The table below is the sign-off run (`signoff run signoff/fosca_flash.toml` inside `make test`) of a clean-clone CI
run (`bash .ci/run`, empty HOME, CI=true) on commit 23c7683, written by scripts/results_table.py from that run's
spec folder (signoff's own table.md, then every trip seed's figures from its logs). That run passed in 5,497 s on
8 cores (`make test` exit 0): SIGNOFF OPEN for the converter, with every miss in `signoff/pending`; SIGNOFF PASS for
the drawn array (`signoff run signoff/fosca_array.toml`: drc, lvs, pex and the array bench on its extraction); 52
project tests passed, the planted R6 case among them. The trip bench is one ngspice session a sample at reltol
5e-4; each trip point is the middle of a bracket of at most 2.5 mV, and one seed run twice with the bench's own
settings changed moved trip points by up to 3.6 mV (0.14 LSB; signoff/pending: trip.tolerance). Every block row
comes from the same run; the converter's benches simulate the array's schematic ("met on the schematic"). What misses
stands in `signoff/pending`; the model and the encoder's hardening are the next issue's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL, static trip points, 10 seeds at each corner | at most 0.5 | 0.3305 | LSB | ss sample 9 | 0.1341 | 0.3305 | met on the schematic |
| missing codes, same runs | at most 0 | 0 | codes | tt sample 1 | 0 | 0 | met on the schematic |
| INL (end-point), same runs | at most 0.75 | 0.444 | LSB | ff sample 5 | 0.1415 | 0.444 | met on the schematic |
| DNL stretch, same runs | at most 0.3 | 0.3305 | LSB | ss sample 9 | 0.1341 | 0.3305 | missed on the schematic (stretch) |
| T/H third harmonic, full-scale 60 MHz at 250 MS/s | at most -40 | -53.35 | dBc | ss | -62.17 | -53.35 | met on the schematic |
| input-referred noise, .noise plus kT/C | at most 1 | 0.32998 | mV rms | tt temp=85 | 0.2986 | 0.32998 | met on the schematic |
| SNDR at 120 MHz, model, slow corner with mismatch | at least 28 |  | dB |  |  |  | not measured |
| SNDR stretch at 120 MHz, model, slow corner with mismatch | at least 29.5 |  | dB |  |  |  | not measured (stretch) |
| model DNL minus transistor DNL, same corner and seed | at most 0.15 |  | LSB |  |  |  | not measured |
| scanned word bits that differ from the latch outputs, five mid-code inputs | at most 0 | 0 | bits | tt vid=-0.3125 | 0 | 0 | met on the schematic |
| scanned word's code minus the input's code, same runs (zero: neither above nor below) | at least 0, at most 0 | 0 | codes | tt vid=-0.3125 | 0 | 0 | met on the schematic |
| power at 250 MS/s, whole converter as transistors | at most 25 | 17.406 | mW | tt | 17.406 | 17.406 | met on the schematic |
| missing codes on the whole converter's ramp, same run as power | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| encoder bench failures, RTL and hardened netlist | at most 0 |  | failures |  |  |  | not measured |
| encoder worst setup slack at 250 MHz, slow Liberty corner | at least 0 |  | ns |  |  |  | not measured |
| encoder worst hold slack, fast Liberty corner | at least 0 |  | ns |  |  |  | not measured |
| encoder layout DRC violations | at most 0 |  | violations |  |  |  | not measured |
| trip bench: clocked periods a sample in its one ngspice session (architecture, trip bench's budget; design review C7) | at most 150 | 129 | periods | ss sample 2 | 89 | 129 | met on the schematic |
| array: least gain at a latch input at its own crossing (budget A >= 3.5) | at least 3.5 | 4.123 |  | ff | 4.123 | 4.1951 | met on the schematic |
| array: end thresholds k = 1, 2, 30, 31 from ideal, triple-cross termination, no mismatch | at most 0.05 | 0.11852 | LSB | ss | 0.061044 | 0.11852 | missed on the schematic |
| array: systematic DNL of the crossings, no mismatch | at most 0.1 | 0.075158 | LSB | ff | 0.024847 | 0.075158 | met on the schematic |
| array: systematic INL of the crossings, no mismatch | at most 0.15 | 0.1111 | LSB | ff | 0.038002 | 0.1111 | met on the schematic |
| array: averaging factor F (offset of one preamp alone over that seen at the latch inputs) | at least 2.2 | 2.253 |  | ss | 2.253 | 2.3529 | met on the schematic |
| array: tail Vds above Vdsat + 50 mV at the lowest tap | at least 0 | 92.637 | mV | ss | 92.637 | 92.637 | met on the schematic |
| latch: input-referred offset sigma at the latch input (budget 4 mV) | at most 4 | 2.7224 | mV | tt, sigma of 20 samples | 2.7224 | 2.7224 | met on the schematic |
| latch: decision time at 1 mV converter-input overdrive (3.5 mV at the latch) | at most 0.5 | 0.4758 | ns | ss | 0.4758 | 0.4758 | met on the schematic |
| latch: decisions flipped by a full-scale opposite step at track start | at most 0 | 0 | flips | ss | 0 | 0 | met on the schematic |
| latch: power of one latch with its SR latch at 250 MS/s, q toggling every period (budget 1.7 mW / 33) | at most 51.5 | 71.599 | uW | tt | 71.599 | 71.599 | missed on the schematic |
| clock: margin of D1 + D2 + acquisition 0.7 ns + guard 0.2 ns within the 4 ns period | at least 0 | 0.46789 | ns | ss | 0.46789 | 1.456 | met on the schematic |
| latch inputs at lclk rise after a full-scale step, from final, input-referred | at most 0.1 | 0.1439 | LSB | tt | 0.0694 | 0.1439 | missed on the schematic |
| T/H third harmonic at 120 MHz full scale (budget; it feeds the model) | at most -40 | -47.67 | dBc | ss | -58.11 | -47.67 | met on the schematic |
| T/H acquisition of a full-scale step: hold-node error from the input's differential 0.7 ns into track (budget 0.1 LSB) | at most 2.5 | 6.1977 | mV | ff | 1.1001 | 6.1977 | missed on the schematic |
| T/H: hold-node error from the input's differential at the end of track (sampling instant) after a full-scale step | at most 2.5 | 0.7952 | mV | ss | 0.1889 | 0.7952 | met on the schematic |
| bias: settled within 1 % from the supply ramp, before the benches start the clock (400 ns) | at most 350 | 280.92 | ns | ss | 174.35 | 280.92 | met on the schematic |

Every sample (seed) of the trip rows, in seed order:

| Row | Corner | Seeds 1..10 |
|---|---|---|
| dnl_lsb | tt | 0.2021 0.1549 0.1341 0.2036 0.1746 0.2003 0.1485 0.1765 0.3138 0.2043 |
| dnl_lsb | ss | 0.2100 0.1895 0.2384 0.2146 0.2030 0.1812 0.2057 0.2305 0.3305 0.2020 |
| dnl_lsb | ff | 0.1862 0.2068 0.1550 0.1729 0.2523 0.2067 0.2352 0.2034 0.2002 0.1499 |
| missing_codes | tt | 0 0 0 0 0 0 0 0 0 0 |
| missing_codes | ss | 0 0 0 0 0 0 0 0 0 0 |
| missing_codes | ff | 0 0 0 0 0 0 0 0 0 0 |
| inl_lsb | tt | 0.2991 0.1736 0.1693 0.1841 0.2347 0.2217 0.2011 0.2288 0.3285 0.1415 |
| inl_lsb | ss | 0.2577 0.2561 0.3165 0.2011 0.2523 0.1980 0.2340 0.1768 0.2050 0.2172 |
| inl_lsb | ff | 0.3702 0.3067 0.3169 0.3436 0.4440 0.3149 0.3316 0.3510 0.3566 0.2591 |
| periods | tt | 104 98 102 101 105 91 102 101 94 93 |
| periods | ss | 110 129 119 116 115 101 110 106 95 116 |
| periods | ff | 110 89 98 95 94 96 103 105 96 92 |

The datasheet (docs/datasheet.md) has the block figures at each corner and the main curves.

## Use

Two commands do all the set-up and the work on a fresh machine of this kind (the tools below installed):

    make sim            # the whole converter as transistors (CORNER=tt TEMP=27 by default; CORNER is tt, ss or ff):
                        # ramp and near-Nyquist sine, encoder cosimulated; codes, DNL, INL, SNDR, power in build/sim/
    make test           # what CI runs: the project's Python tests, `signoff run signoff/fosca_flash.toml`,
                        # `signoff run signoff/fosca_array.toml` (the drawn array), and the list of what is
                        # not met or not built yet (signoff/pending)

More: `make mc SEEDS=10 CORNER=ss` prints every trip point of each fixed mismatch seed; `make scan VIN=0.12`
prints the 31-bit thermometer word shifted out in test mode at that differential input (volts, within ±0.5);
`make model [CORNER=ss]` prints the real-number model's SNDR against input frequency from block runs at that corner
(no mismatch); `make flow` hardens the encoder (OpenROAD flow, build/flow) and prints its slacks, DRC count and
power; `make layout` draws the preamplifier array in Magic (build/layout/fosca_array.gds) and `make lvs` runs
signoff's drc, lvs and pex on it (signoff/fosca_array.toml).
A wrong corner, a non-number, or an input out of range is refused with a one-line error before any
simulation.

## Tools

- `signoff`, the project's sign-off command (it judges; it builds nothing). Only a last line `SIGNOFF PASS`
  is signed off; `SIGNOFF OPEN` means everything that failed is on the pending list.
- ngspice 45 (with XSPICE d_cosim), Icarus Verilog 13, Magic (with the kit's device generators), the sky130A
  kit under `$PDK_ROOT` (with its sky130_fd_sc_hd library), the OpenROAD flow scripts at `$FLOW_HOME` with Yosys,
  OpenROAD and KLayout (the encoder's flow bench), GNU make,
  Python 3 with numpy and pytest (`.ci/run` installs what a registry serves); matplotlib for
  scripts/plots.py, which writes the datasheet's plots from a sign-off run (CI does not run it).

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
- `benches/`: plain ngspice decks and the command benches (trip, trip_settings, settle, sim, model, encoder, flow)
  with their post-processing; `benches/blocks.py` is fosca_core in one ngspice session and the model's block runs on
  it (crossings, gains, latch offsets), shared by the trip and model benches; `benches/sigma.sp` with
  `scripts/sigma_split.py` splits the threshold sigma by source; `scripts/term_sweep.py` is the termination sweep
  that set R_T and the closing resistors.
- `signoff/`: the configuration, the locked limits (an equal copy of the specification's) and `pending`.
- `docs/`: the datasheet (datasheet.md), the block contract (interfaces.md), the model (model.md), design failures
  (failures.md), the design-review table (review.md), simulation cost (cost.md).
- `scripts/adc_metrics.py`: DNL, INL, SNDR as the specification defines them; `tests/` checks them on cases
  with known answers, the encoder, and the planted cases.
