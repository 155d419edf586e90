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

Figures of the second cut. The clean-clone CI run of this cut (`bash .ci/run` on a clone, the sign-off run of
`make test`) was stopped before its end for the session's time: the trip figures below are read from its per-run logs,
the runs that had finished (named); every other figure is a work-tree `signoff sim` run of the bench named, while the
blocks were designed (docs/review.md names each). What misses stands in `signoff/pending`; CI's sign-off run repeats
everything.

| Row | Limit | Figures | Where | Status |
|---|---|---|---|---|
| DNL, static trip points, 10 seeds at each corner | at most 0.5 LSB | tt seeds 1,2,3,4,5,6,7,8,9,10: 0.2314 0.3930 0.5224 0.1864 0.2827 nan 0.4731 0.3707 0.2606 0.4676; ss seeds 1,2,3,4,5,6,7,8,9,10: 0.2554 0.2168 0.2262 0.2257 0.1721 0.1744 0.1910 0.1992 0.2570 0.2183; ff seeds 1,2: 0.5148 0.2070 | CI run's logs | missed: 0.52 at tt seed 3, nan at tt seed 6 |
| missing codes, same runs | 0 | tt seeds 1,2,3,4,5,6,7,8,9,10: 0 0 0 0 0 1 0 0 0 0; ss seeds 1,2,3,4,5,6,7,8,9,10: 0 0 0 0 0 0 0 0 0 0; ff seeds 1,2: 0 0 | CI run's logs | missed: tt seed 6 (one trip point not bracketed) |
| INL (end-point), same runs | at most 0.75 LSB | tt seeds 1,2,3,4,5,6,7,8,9,10: 0.2854 0.4923 0.3418 0.2142 0.2887 nan 0.3804 0.4122 0.3406 0.3630; ss seeds 1,2,3,4,5,6,7,8,9,10: 0.2926 0.2450 0.3327 0.1621 0.3061 0.2032 0.2393 0.2521 0.2181 0.3412; ff seeds 1,2: 0.6583 0.4501 | CI run's logs | missed: nan at tt seed 6 |
| T/H third harmonic, full-scale 60 MHz | at most -40 dBc | -61.4 / -53.5 / -62.1 dBc at tt / ss / ff | th_hd3, work tree, extracted array | met |
| input-referred noise, .noise plus kT/C | at most 1 mV rms | 0.27 / 0.29 mV at 27 / 85 C | noise, work tree, extracted array | met |
| SNDR at 120 MHz, model | at least 28 dB | | | not built (model) |
| model DNL minus transistor DNL | at most 0.15 LSB | | | not built (model) |
| scanned bits that differ, five mid-code inputs | 0 | 0 at vid = +-0.3125 V at ss and ff, +0.3125 V at tt | scan, work tree | the other 10 runs not run in this cut |
| scanned code minus the input's code | 0 both ways | 0 at vid = +-0.3125 V at ss and ff, +0.3125 V at tt | scan, work tree | the other 10 runs not run in this cut |
| power at 250 MS/s | at most 25 mW | 12.3 mW at ss -40 C (`make sim CORNER=ss TEMP=-40`); tt not measured | sim, work tree | tt: work-tree run timed out on a loaded machine |
| missing codes on the whole converter's ramp | 0 | 0 at ss -40 C (same run; SNDR 32.2 dB at 121 MHz, 4 of 64 sine samples over one code off) | sim, work tree | tt not measured |
| encoder bench, setup, hold, DRC | | | | not built (next issue) |
| array: least gain at a latch input | at least 3.5 | 4.07 / 4.12 / 4.12 (4.17 extracted, tt) | array, work tree | met |
| array: end thresholds k = 1, 2, 30, 31 | at most 0.05 LSB | 0.061 / 0.118 / 0.100 | array, work tree | missed |
| array: systematic DNL / INL of the crossings | 0.1 / 0.15 LSB | at most 0.075 / 0.111 | array, work tree | met |
| array: averaging factor F | at least 2.2 | 2.32 / 2.25 / 2.35 | array, work tree | met |
| array: tail headroom at the lowest tap, ss | at least 0 mV | +93 mV | array, work tree | met |
| latch: offset sigma, 20 seeds at tt | at most 4 mV | 2.72 mV | latch, work tree | met |
| latch: decision at 3.5 mV, ss / flips / power at tt | 0.5 ns / 0 / 51.5 uW | 0.476 ns / 0 / 71.6 uW | latch, work tree | power missed |
| clock: period margin | at least 0 | 1.05 / 0.47 / 1.46 ns | clkgen, work tree | met |
| latch inputs at lclk after a full-scale step | at most 0.1 LSB | 0.13 / 0.21 (tt / ss) | settle, work tree | missed |
| T/H HD3 at 120 MHz | at most -40 dBc | -56.4 / timed out / -58.5 | th_hd3_120, work tree | ss not measured |
| T/H acquisition 0.7 ns into track / at the sampling instant | 2.5 mV | 6.66 / 0.98 / 7.51 and 0.25 / 1.06 / 0.18 mV | th_acq, work tree, extracted array | 0.7 ns missed |
| bias settled within 1 % | at most 350 ns | 215 / 281 / 174 ns | bias, work tree | met |
| the drawn array: drc, lvs, pex | pass | pass (500 devices, 90 ports match; 55,137 um2) | `make lvs` | met |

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
