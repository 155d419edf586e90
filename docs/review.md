# fosca-flash: design review table

Each finding of the design review of the plan (R1-R7, "fosca-flash design review of the plan") and each case
of the second review ("Cases from a second review of the plan"), the run that covers it, and its result now.
Results name the run that made them; "not run" says so plainly.

| finding | the run that covers it | result now |
|---|---|---|
| R1 preamp pairs steered at their own thresholds | array bench, every corner: gain at every latch input at its own crossing (array.gain_min, row array_gain) and over the range | (filled from the sign-off run) |
| R2 statistics and the gain-averaging trade | array bench (A, F), latch bench (offset sigma, row latch_offset), trip (DNL over 10 seeds x 3 corners, row dnl) | |
| R3 track restarts during regeneration | latch bench at ss (latch.flips, row latch_flips); sim bench: code errors on the near-Nyquist sine | |
| R4 noise bench's hold node floats in .op | noise bench in track: hold-node DC against the input, DC gain printed | |
| R5 simulation cost over the CI limit | docs/cost.md from measured seconds per period; CI log's whole-run time | |
| R6 trip search robustness | trip bench at ss and ff; planted case tests/faults/short_latch16_inputs.patch (tests/test_planted_faults.py) | |
| R7 same draw for the model's offsets | model bench (not built yet: pending) | not run: the model is not built |
| second review, case 1: array settled when the latches fire | settle bench, tt ss ff (row settle) | |
