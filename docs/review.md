# fosca-flash: design review table

Each finding of the design review of the plan ("fosca-flash design review of the plan", R1-R7) and each case of
the second review ("Cases from a second review of the plan"), the run that covers it, and its result now.
A result names the run that made it; "not run" says so plainly. "Sign-off run" is the `signoff run
signoff/fosca_flash.toml` of CI (`make test`) on the commit that carries this table; block figures come from
the `signoff sim` runs named.

| finding | the run that covers it | result now |
|---|---|---|
| R1 preamp pairs steered at their own thresholds (the outer thresholds had no gain) | array bench at tt, ss, ff: gain at every latch input at its own crossing (row array_gain) and within +-1 LSB of it; the 31 crossings and their errors | pairs wired (ip, rp) and (in, rn); least gain 4.03 / 3.85 / 4.14 at tt / ss / ff, every one of the 31 crossings found (array bench while designing); the sign-off run's figure stands in spec/table.md |
| R2 statistics and the gain-averaging trade | array bench (A and F: rows array_gain, array_avg), latch bench (offset sigma over 20 seeds: row latch_offset), trip (DNL over 10 seeds x 3 corners: row dnl) | A 3.85-4.14, F 2.26-2.34 (array bench); latch offset 3.65 mV sigma on 30 seeds at tt (latch designer's run); DNL over the seeds: sign-off run |
| R3 track restarts during regeneration | latch bench at ss (row latch_flips: full-scale opposite step at track start); sim bench: code errors on the 121 MHz sine | no flip at tt, ss, ff (latch bench); sim at tt: 2 of 64 sine samples more than one code off (max 2): open, see failures (settling) |
| R4 noise bench's hold node floated in .op | noise bench in track (phs = vdd, phsb = 0): hold nodes against the inputs, mid latch input at 0 V, DC gain printed | hold nodes within 1e-6 mV of the inputs, mid latch input 0 V, gain 4.09; vn 0.31 mV at 27 C, 0.34 mV at 85 C (row noise, met) |
| R5 simulation cost over the CI limit | docs/cost.md from measured seconds per period; the sign-off run's time in CI's log | 2.1 s a clock period of fosca_core (KLU); about 360 core-minutes summed; trip over its 200-period budget (docs/cost.md) |
| R6 trip search robustness | trip bench at ss and ff (in the sign-off run, 10 seeds each); planted case tests/faults/short_latch16_inputs.patch in tests/test_planted_faults.py (one trip run at tt) | planted case: t16 nan, a missing code, DNL nan (pytest, passed before the bracket extensions; CI reruns it); ten-seed trip run at ss and ff: every trip point found in all 20 runs (up to 7 passes); at tt seed 1 one trip point inconsistent (nan) from a warm-up artefact of short passes (failures): it fails, never passes |
| R7 same draw for the model's offsets | model bench: not built yet (signoff/pending: model) | not run. fosca_core carries vos1..vos31; the trip bench already prints the draw fingerprint (fp1_mv..fp31_mv) the model bench will compare |
| second review, case 1: the array settled when the latches fire | settle bench at tt, ss, ff (row settle): full-scale steps, latch-input differentials at lclk's rise, referred to the input by the least array gain | the case holds: 0.22 LSB at tt (k = 31), against 0.1 LSB; open (signoff/pending). The 120 MHz sine part of the suggested bench and the error's entry into the model are not built |
