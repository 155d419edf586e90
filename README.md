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

This is the second cut: every block in transistors, closed over the corners and mismatch where the runs below say so,
with the preamplifier array drawn, checked (drc, lvs, pex) and its own bench run on its extraction (capacitance
only); the whole-converter benches still simulate the array's schematic (signoff/pending says why).
The real-number model and the encoder's hardening come next; what is not met or not built yet stands in
`signoff/pending`.

```
 vip,vin ──► fosca_th ──hp,hn──► fosca_array ──op1..31,on1..31──► 31 x fosca_latch ──t1..t31──► fosca_encoder ──► code[4:0]
 (0.5 V CM,  switch+dummy,       16 preamps + 2 interface amps,     StrongARM + SR latch          (SystemVerilog)     scan_out
  50 ohm)    C_H, lvt follower   averaging/2x interpolation ring     │
 vrefp,vrefn ──► fosca_ladder ──r0..r17──┘                            │
 clk ──► fosca_clkgen ──phs, phsb (T/H), lclk (latches), eqb (array) ┘   fosca_bias ──vbn, vbp──► th, ladder, array
```

## Results

Figures of the first cut (schematic, no layout yet), from `signoff sim signoff/fosca_flash.toml` runs of every
bench at the corners and seeds its rows name, on the commit that carries this table: the trip bench's ten seeds
at each corner in one run, every other bench in a second run (array at ss in a third, after the second's ran out
of time); the table is signoff's spec/table.md of those runs. CI's `make test` repeats them all in one
`signoff run signoff/fosca_flash.toml`, whose verdict is SIGNOFF OPEN: everything that misses stands in
`signoff/pending`. Rows of the specification first, then the project's own rows (the architecture's budgets).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL, static trip points, 10 seeds at each corner | at most 0.5 |  | LSB |  |  |  | not measured: nan at tt sample 1; the other 29 runs 0.13 to 0.75 (tt sample 2) |
| missing codes, same runs | at most 0 | 1 | codes | tt sample 1 | 0 | 1 | missed on the schematic |
| INL (end-point), same runs | at most 0.75 |  | LSB |  |  |  | not measured: nan at tt sample 1; the other 29 runs at most 0.68 (tt sample 3) |
| DNL stretch, same runs | at most 0.3 |  | LSB |  |  |  | not measured (stretch) |
| T/H third harmonic, full-scale 60 MHz at 250 MS/s | at most -40 | -56.69 | dBc | ss | -60.34 | -56.69 | met on the schematic |
| input-referred noise, .noise plus kT/C | at most 1 | 0.35767 | mV rms | tt temp=85 | 0.32323 | 0.35767 | met on the schematic |
| SNDR at 120 MHz, model, slow corner with mismatch | at least 28 | | dB | | | | not built (model) |
| model DNL minus transistor DNL, same corner and seed | at most 0.15 | | LSB | | | | not built (model) |
| scanned word bits that differ from the latch outputs, five mid-code inputs | at most 0 | 0 | bits | tt vid=-0.3125 | 0 | 0 | met on the schematic |
| scanned word's code minus the input's code, same runs | at most 0 | 1 | codes | ss vid=0.3125 | -1 | 1 | missed on the schematic |
| power at 250 MS/s, whole converter as transistors | at most 25 | 17.202 | mW | tt | 17.202 | 17.202 | met on the schematic |
| missing codes on the whole converter's ramp, same run as power | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| encoder bench failures, RTL and hardened netlist | at most 0 | | failures | | | | not built |
| encoder setup / hold slack, DRC (OpenROAD flow) | | | | | | | not built |
| array: least gain at a latch input at its own crossing (budget A >= 3.5) | at least 3.5 | 3.8472 | | ss | 3.8472 | 4.1423 | met on the schematic |
| array: end thresholds k = 1, 2, 30, 31 from ideal, triple-cross termination, no mismatch | at most 0.05 | 0.098712 | LSB | ss | 0.047638 | 0.098712 | missed on the schematic |
| array: systematic DNL of the crossings, no mismatch | at most 0.1 | 0.070337 | LSB | ff | 0.018538 | 0.070337 | met on the schematic |
| array: systematic INL of the crossings, no mismatch | at most 0.15 | 0.1014 | LSB | ff | 0.033523 | 0.1014 | met on the schematic |
| array: averaging factor F | at least 2.2 | 2.265 | | ss | 2.265 | 2.3403 | met on the schematic |
| array: tail Vds above Vdsat + 50 mV at the lowest tap | at least 0 | 106.03 | mV | ss | 106.03 | 106.03 | met on the schematic |
| latch: input-referred offset sigma at the latch input (budget 4 mV) | at most 4 | 3.3965 | mV | tt, sigma of 20 samples | 3.3965 | 3.3965 | met on the schematic |
| latch: decision time at 1 mV converter-input overdrive (3.5 mV at the latch) | at most 0.5 | 0.47576 | ns | ss | 0.47576 | 0.47576 | met on the schematic |
| latch: decisions flipped by a full-scale opposite step at track start | at most 0 | 0 | flips | ss | 0 | 0 | met on the schematic |
| latch: power of one latch with its SR latch at 250 MS/s | at most 51.5 | 71.607 | uW | tt | 71.607 | 71.607 | missed on the schematic |
| clock: margin of D1 + D2 + acquisition 0.7 ns + guard 0.2 ns within the 4 ns period | at least 0 | 0.47109 | ns | ss | 0.47109 | 1.4585 | met on the schematic |
| latch inputs at lclk rise after a full-scale step, from final, input-referred | at most 0.1 | 0.3696 | LSB | ss | 0.1233 | 0.3696 | missed on the schematic |
| scanned word's code minus the input's code, from below | at least 0 | -1 | codes | ss vid=-0.3125 | -1 | 1 | missed on the schematic |
| T/H third harmonic at 120 MHz full scale | at most -40 | -52.89 | dBc | ss | -54.11 | -52.89 | met on the schematic |
| T/H acquisition of a full-scale step, 0.7 ns into track | at most 2.5 | 5.2548 | mV | tt | 4.2501 | 5.2548 | missed on the schematic |
| T/H: hold-node error at the end of track (sampling instant) after a full-scale step | at most 2.5 | 1.3703 | mV | ss | 0.3485 | 1.3703 | met on the schematic |
| bias: settled within 1 % from the supply ramp, before the benches start the clock (400 ns) | at most 350 | 280.92 | ns | ss | 174.35 | 280.92 | met on the schematic |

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
`make layout` draws the preamplifier array in Magic (build/layout/fosca_array.gds) and `make lvs` runs signoff's
drc, lvs and pex on it (signoff/fosca_array.toml).
A wrong corner, a non-number, or an input out of range is refused with a one-line error before any
simulation.

## Tools

- `signoff`, the project's sign-off command (it judges; it builds nothing). Only a last line `SIGNOFF PASS`
  is signed off; `SIGNOFF OPEN` means everything that failed is on the pending list.
- ngspice 45 (with XSPICE d_cosim), Icarus Verilog 13, Magic (with the kit's device generators), the sky130A
  kit under `$PDK_ROOT`, GNU make,
  Python 3 with numpy and pytest (`.ci/run` installs what a registry serves).

## Files

- `cells/`: one subcircuit a file (fosca_th, fosca_ladder, fosca_bias, fosca_clkgen, fosca_preamp,
  fosca_array, fosca_latch) and fosca_core, the analog top (generated by `scripts/gen_core.py`); fosca_array
  and the array bench's variants (benches/fosca_array_variants.spice) are generated by `scripts/gen_array.py`.
- `layout/fosca_array.tcl`: the Magic script that draws the array (`make layout`); `layout/plot_layout.py` its picture.
- `rtl/fosca_encoder.sv`: the encoder; `benches/fosca_encoder_cosim.sv` wraps it for ngspice's d_cosim.
- `benches/`: plain ngspice decks and the command benches (trip, settle) with their post-processing;
  `benches/sigma.sp` with `scripts/sigma_split.py` splits the threshold sigma by source; `scripts/term_sweep.py`
  is the termination sweep that set R_T and the closing resistors.
- `signoff/`: the configuration, the locked limits (an equal copy of the specification's) and `pending`.
- `docs/`: the block contract (interfaces.md), design failures (failures.md), the design-review table
  (review.md), simulation cost (cost.md).
- `scripts/adc_metrics.py`: DNL, INL, SNDR as the specification defines them; `tests/` checks them on cases
  with known answers, the encoder, and the planted cases.
