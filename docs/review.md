# fosca-flash: design review table

Each finding of the design review of the plan ("fosca-flash design review of the plan", R1-R7) and of the review of the
first cut ("Review of the first cut", C1-C10): the run that covers it, and its result now. A result names the run that
made it; "not run" says so plainly. "Sign-off run" is the `signoff run signoff/fosca_flash.toml` of CI (`make test`)
on the commit that carries this table, whose figures stand in the README's table; block figures come from the
`signoff sim` runs named (work tree, while designing).

| finding | the run that covers it | result now |
|---|---|---|
| R1 preamp pairs steered at their own thresholds | array bench at tt, ss, ff: gain at every latch input at its own crossing (row array_gain) | @R1@ |
| R2 statistics and the gain-averaging trade | array bench (A, F: rows array_gain, array_avg), latch bench (row latch_offset), sigma bench (threshold sigma split by source, 10 samples a corner), trip (DNL over 10 seeds x 3 corners: row dnl) | @R2@ |
| R3 track restarts during regeneration | latch bench at ss (row latch_flips); sim bench: code errors on the 121 MHz sine | @R3@ |
| R4 noise bench's hold node floated in .op | noise bench in track: hold nodes against the inputs, mid latch input at 0 V, DC gain printed (row noise) | @R4@ |
| R5 simulation cost over the CI limit | docs/cost.md from measured costs; the sign-off run's time in CI's log | @R5@ |
| R6 trip search robustness | trip bench at ss and ff (sign-off run, 10 seeds each); planted case tests/faults/short_latch16_inputs.patch in tests/test_planted_faults.py (one trip run at tt) | @R6@ |
| R7 same draw for the model's offsets | model bench: not built yet (signoff/pending: model); the trip bench prints the draw fingerprint fp1_mv..fp31_mv | not run: the model is the next issue's |
| second review of the plan, case 1: the array settled when the latches fire | settle bench at tt, ss, ff (row settle) | @S1@ |
| C1 latch kickback moves the ladder taps | trip with no mismatch at every corner (row trip_sys: systematic DNL of the clocked chain); the taps' kick around lclk (th_span bench) | @C1@ |
| C2 array outputs recover from saturation with no reset | settle bench at tt, ss, ff (row settle); the chain's memory in the real chain at ss: trip points approached from below and from above (trip, TRIP_ORDER) | @C2@ |
| C3 converter gain at the corners | scan at tt, ss, ff (rows scan, scan_code: zero both ways); held hp-hn against r17-r0 at +-0.4 V (th_span bench) | @C3@ |
| C4 held common mode against the ladder centre, end preamps | th_span bench: held CM minus ladder centre at every corner; array bench headroom at ff | @C4@ |
| C5 hold node after the sampling instant | th_acq bench at ss: hold node at clk's rise against at lclk's rise after a full-scale step | @C5@ |
| C6 `make sim CORNER=ss TEMP=-40` failed on a fresh clone | tests/test_spec_commands.py: each specification command on a clean clone up to its first simulation or drawing step; `make sim CORNER=ss TEMP=-40` run once in full | @C6@ |
| C7 trip points depended on the search's warm-up; each pass re-expanded the netlist | trip on one seed twice: defaults, then warm-up and periods a level doubled and the levels' order reversed; cost per sample in docs/cost.md | @C7@ |
| C8 bench hooks in the drawn cell | LVS of the drawn fosca_array against its schematic (`make lvs`); the array bench's variants generated beside the cell | @C8@ |
| C9 dummy latch loads on the ring smaller than a latch's input | array bench: end thresholds with the corrected loads (row array_end) | @C9@ |
| C10 the locked scan_code row bounded the error from above only | the lock bounds it both ways; the project row scan_code_low is gone | lock copied; scan_code judged both ways in the sign-off run |

## Held-out seeds

Three seeds the sign-off never uses (`signoff sim signoff/fosca_flash.toml trip --corner C --samples 3 --seed S`), beside
the sign-off's ten:

@HELDOUT@

## C7: the same seed twice

@C7RUNS@
