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
run (`bash .ci/run`, empty HOME, CI=true, no standard input) on commit 134e868, written by scripts/results_table.py
from that run's spec folder (signoff's own table.md, then every trip seed's figures from its logs). That run passed in
2,662 s on 8 cores (`make test` exit 0): SIGNOFF OPEN for the converter, with every miss in `signoff/pending`;
SIGNOFF PASS for the drawn array (`signoff run signoff/fosca_array.toml`: drc, lvs, pex and the array bench on its
extraction); 88 project tests passed, the planted cases among them. The runs on e73d7b1 (2,850 s) and 3613a98
(2,569 s) gave the same table but for the model's SNDR rows (30.068 dB worst there; the model bench's settle block run
now takes the settle bench's own deck: docs/failures.md). The trip bench is one ngspice session a sample at reltol
5e-4: first the model's block runs on that sample's draw, then the transistors' trip search from the model's
thresholds; each trip point is the middle of a bracket of at most 2.5 mV, and the same seed run twice with the bench's
own settings changed moved trip points by up to 0.12 LSB (row trip_settings). The row model_dnl reads "not measured"
because one of its 30 runs (ss sample 4) printed nan: its two draw fingerprints differed by more than the bench's
tolerance (docs/failures.md); the other 29 lie at 0.13-0.53 LSB against 0.15 (the seed table below). Every block row
comes from the same run; the converter's benches simulate the array's schematic ("met on the schematic").

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL, static trip points, 10 seeds at each corner | at most 0.5 | 0.3362 | LSB | ff sample 1 | 0.1188 | 0.3362 | met on the schematic |
| missing codes, same runs | at most 0 | 0 | codes | tt sample 1 | 0 | 0 | met on the schematic |
| INL (end-point), same runs | at most 0.75 | 0.4099 | LSB | ff sample 6 | 0.1325 | 0.4099 | met on the schematic |
| DNL stretch, same runs | at most 0.3 | 0.3362 | LSB | ff sample 1 | 0.1188 | 0.3362 | missed on the schematic (stretch) |
| T/H third harmonic, full-scale 60 MHz at 250 MS/s | at most -40 | -53.35 | dBc | ss | -62.17 | -53.35 | met on the schematic |
| input-referred noise, .noise plus kT/C | at most 1 | 0.32998 | mV rms | tt temp=85 | 0.2986 | 0.32998 | met on the schematic |
| SNDR at 120 MHz, model, slow corner with mismatch | at least 28 | 29.927 | dB | ss sample 2 | 29.927 | 31.197 | met on the schematic |
| SNDR stretch at 120 MHz, model, slow corner with mismatch | at least 29.5 | 29.927 | dB | ss sample 2 | 29.927 | 31.197 | met on the schematic (stretch) |
| model DNL minus transistor DNL, same corner and seed | at most 0.15 |  | LSB |  |  |  | not measured |
| scanned word bits that differ from the latch outputs, five mid-code inputs | at most 0 | 0 | bits | tt vid=-0.3125 | 0 | 0 | met on the schematic |
| scanned word's code minus the input's code, same runs (zero: neither above nor below) | at least 0, at most 0 | 0 | codes | tt vid=-0.3125 | 0 | 0 | met on the schematic |
| power at 250 MS/s, whole converter as transistors | at most 25 | 17.389 | mW | tt | 17.389 | 17.389 | met on the schematic |
| missing codes on the whole converter's ramp, same run as power | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| encoder bench failures, RTL and hardened netlist | at most 0 | 0 | failures | tt | 0 | 0 | met |
| encoder worst setup slack at 250 MHz, slow Liberty corner | at least 0 | 0.2125 | ns | tt | 0.2125 | 0.2125 | met |
| encoder worst hold slack, fast Liberty corner | at least 0 | 0.2485 | ns | tt | 0.2485 | 0.2485 | met |
| encoder layout DRC violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| trip bench: clocked periods a sample in its one ngspice session (architecture, trip bench's budget; design review C7) | at most 150 | 184 | periods | ss sample 2 | 143 | 184 | missed on the schematic |
| clocked chain's systematic DNL: the trip bench with no mismatch (budget 0.1 LSB; design review C1) | at most 0.1 | 0.2338 | LSB | ss | 0.1298 | 0.2338 | missed on the schematic |
| clocked chain's systematic INL: the same runs (budget 0.15 LSB) | at most 0.15 | 0.3311 | LSB | ff | 0.1661 | 0.3311 | missed on the schematic |
| trip points moved by the trip bench's own settings (warm-up and periods a level doubled, order reversed; design review C7) | at most 0.02 | 0.1184 | LSB | tt sample 1 | 0.1006 | 0.1184 | missed on the schematic |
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
| dnl_lsb | tt | 0.2113 0.1576 0.1393 0.1669 0.1981 0.1188 0.1620 0.1596 0.2271 0.2438 |
| dnl_lsb | ss | 0.2497 0.1617 0.2011 0.2049 0.1792 0.1539 0.1869 0.1625 0.2394 0.2457 |
| dnl_lsb | ff | 0.3362 0.2120 0.1768 0.1859 0.2603 0.2473 0.1638 0.1566 0.1614 0.2051 |
| missing_codes | tt | 0 0 0 0 0 0 0 0 0 0 |
| missing_codes | ss | 0 0 0 0 0 0 0 0 0 0 |
| missing_codes | ff | 0 0 0 0 0 0 0 0 0 0 |
| inl_lsb | tt | 0.2858 0.2411 0.2044 0.1572 0.2106 0.1844 0.1715 0.1325 0.2309 0.2098 |
| inl_lsb | ss | 0.2116 0.2427 0.2523 0.1440 0.2043 0.2746 0.2222 0.2100 0.2068 0.2316 |
| inl_lsb | ff | 0.3704 0.2571 0.3866 0.3253 0.3687 0.4099 0.2759 0.3793 0.3397 0.2783 |
| model_dnl_error_lsb | tt | 0.2105 0.2090 0.1889 0.1822 0.2906 0.1306 0.1883 0.3236 0.2984 0.2799 |
| model_dnl_error_lsb | ss | 0.2872 0.5294 0.3089 nan 0.2020 0.3069 0.3146 0.3156 0.3015 0.2613 |
| model_dnl_error_lsb | ff | 0.2035 0.2765 0.2831 0.3792 0.2880 0.2819 0.2779 0.1575 0.2337 0.2836 |
| periods | tt | 147 149 148 157 162 143 147 154 157 167 |
| periods | ss | 164 184 172 167 150 161 164 165 175 164 |
| periods | ff | 154 158 166 176 164 160 150 147 163 167 |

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
