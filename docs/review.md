# fosca-flash: design review table

Each finding of the design review of the plan ("fosca-flash design review of the plan", R1-R7) and of the review of the
first cut ("Review of the first cut", C1-C10): the run that covers it, and its result now. A result names the run that
made it; "not run" says so plainly. "Sign-off run" is the `signoff run signoff/fosca_flash.toml` of CI (`make test`)
on the commit that carries this table, whose figures stand in the README's table; block figures come from the
`signoff sim` runs named (work tree, while designing).

| finding | the run that covers it | result now |
|---|---|---|
| R1 preamp pairs steered at their own thresholds | array bench at tt, ss, ff: gain at every latch input at its own crossing (row array_gain) | least gain at a latch input 4.07 / 4.12 / 4.12 at tt / ss / ff (array bench, schematic array, work tree); 4.17 at tt on the extraction (array bench through signoff/fosca_array.toml, work tree, after the front end's merge); every one of the 31 crossings found |
| R2 statistics and the gain-averaging trade | array bench (A, F: rows array_gain, array_avg), latch bench (row latch_offset), sigma bench (threshold sigma split by source, 10 samples a corner), trip (DNL over 10 seeds x 3 corners: row dnl) | A >= 4.07, F 2.32 / 2.25 / 2.35 (array bench, work tree); latch offset 2.72 mV sigma, 20 seeds at tt (latch bench, work tree); threshold sigma at the pins 2.04 / 2.13 / 1.96 mV at tt / ss / ff against the 1.8 mV budget, split array 1.86-1.94 (taps 0.10), latch / A 0.78-0.89 mV; DNL sigma a code 0.051-0.057 LSB (sigma bench, 10 samples a corner; docs/failures.md); DNL over the seeds: sign-off run |
| R3 track restarts during regeneration | latch bench at ss (row latch_flips); sim bench: code errors on the 121 MHz sine | no flip at ss (latch bench, work tree; row latch_flips); sim at ss -40 C: 4 of 64 samples of the 121 MHz sine more than one code off, max 2 (`make sim CORNER=ss TEMP=-40`, work tree); tt not run |
| R4 noise bench's hold node floated in .op | noise bench in track: hold nodes against the inputs, mid latch input at 0 V, DC gain printed (row noise) | hold nodes within 1.3e-6 mV of the inputs, mid latch input 9e-11 mV, gain 4.31; vn 0.27 mV at 27 C, 0.29 mV at 85 C (noise bench, work tree; row noise met); a ladder strip's contribution printed (0.08 uV at the output) |
| R5 simulation cost over the CI limit | docs/cost.md from measured costs; the sign-off run's time in CI's log | docs/cost.md: 4-5 s a clock period of the schematic core on a machine with 3-6 runs (bypass and a one-period step bound: a quarter less), about 1.4 x that at the trip bench's reltol 5e-4; a trip sample about 100 periods (pass 0 and two bisection passes); the clean-clone CI run's time: README. Over the architecture's 480 core-minutes |
| R6 trip search robustness | trip bench at tt, ss and ff (sign-off run, 10 seeds each); planted case tests/faults/short_latch16_inputs.patch in tests/test_planted_faults.py (one trip run at tt) | every trip point of the 30 runs found, no missing code (clean-clone CI run, README); tests/test_trip_search.py: every trip point found on a stand-in chain, far centres never give a wrong figure, a stuck latch prints nan and a missing code; the planted case timed out in that CI run (run at low priority; its time-out raised since): not shown this round |
| R7 same draw for the model's offsets | model bench: not built yet (signoff/pending: model); the trip bench prints the draw fingerprint fp1_mv..fp31_mv | not run: the model is the next issue's |
| second review of the plan, case 1: the array settled when the latches fire | settle bench at tt, ss, ff (row settle) | 0.13 LSB at tt, 0.21 at ss (settle bench, schematic array, work tree), from 0.22 / 0.37 before the equalisers: open (signoff/pending: settle; three attempts in docs/failures.md) |
| C1 latch kickback moves the ladder taps | trip with no mismatch (the chain's systematic DNL, budget 0.1 LSB); the taps' kick around lclk (th_span bench) | 1 pF MIM on each of r1..r16: the latches' kick on the taps 8.0 / 5.2 / 2.3 mV on r4 / r8 / r13 against 71.7 / 53.7 / 29.8 mV without (th_span at tt, work tree). The clocked chain's systematic DNL / INL with no mismatch at tt: 0.062 / 0.117 LSB with the trip bench at reltol 1e-4 (met), 0.164 / 0.133 at the sign-off's 5e-4 (work tree, this round's search with three bisection passes). The 0.24 LSB of the second cut was mostly the simulator's time-step noise (docs/failures.md, third round). ss and ff not run at the new tolerance; the rows trip_sys / trip_sys_inl are out of the sign-off run for its time (signoff/pending: trip.systematic) |
| C2 array outputs recover from saturation with no reset | settle bench at tt, ss, ff (row settle); the chain's memory in the real chain at ss: trip points approached from below and from above (trip, TRIP_ORDER) | equalisers in fosca_array on eqb from fosca_clkgen: settle 0.37 -> 0.21 LSB at ss (settle bench, work tree); the rest fits the T/H (C5); hysteresis in the real chain at ss by the trip bench's two orders: not run (C7 below) |
| C3 converter gain at the corners | scan at tt, ss, ff (rows scan, scan_code: zero both ways); held hp-hn against r17-r0 at +-0.4 V (th_span bench) | ladder corrections from a res_high_po replica, span on the held transfer, C_H 0.92 pF: held gain against the ladder span -1.34 / +0.06 / +1.81 % at ss / tt / ff (th_span, work tree; first cut +6.1 / +2.5 / -1.5 %); scan at vid = +-0.3125 V, ss and ff: code error 0, bits 0 (scan, work tree); every corner and input: sign-off run |
| C4 held common mode against the ladder centre, end preamps | th_span bench: held CM minus ladder centre at every corner; array bench headroom at ff | held CM minus ladder centre -6.1 / -9.0 / -10.9 mV at ss / tt / ff (th_span, work tree; budget 20 mV); with the held CM 11 mV low the end thresholds move to within 0.034 LSB at tt (array bench section 2b, work tree; ss and ff: sign-off run); tail headroom at ss +93 mV (array bench, work tree; -75 mV at ff, which the budget does not name) |
| C5 hold node after the sampling instant | th_acq bench at ss: hold node at clk's rise against at lclk's rise after a full-scale step | the step's trace on the hold node at lclk's rise 1.20 mV (0.048 LSB) at ss (th_acq, work tree): under the 0.05 LSB that asks for a fix; the settle bench's overshoot at ss is larger (2.5-4 mV at the input): open under the settle row |
| C6 `make sim CORNER=ss TEMP=-40` failed on a fresh clone | tests/test_spec_commands.py: each specification command on a clean clone up to its first simulation or drawing step; `make sim CORNER=ss TEMP=-40` run once in full | TEMP, CORNER, SEEDS and VIN unexported in the Makefile; tests/test_spec_commands.py runs `make sim CORNER=ss TEMP=-40`, `make mc SEEDS=10`, `make scan VIN=0.12`, `make layout`, `make lvs` on a clean clone up to their first simulation or drawing step (passes); `make sim CORNER=ss TEMP=-40` in full (work tree, second attempt; the first timed out on a loaded machine): 12.3 mW, no missing code, SNDR 32.2 dB at 121 MHz, 4 of 64 sine samples more than one code off |
| C7 trip points depended on the search's warm-up; each pass re-expanded the netlist | trip on one seed twice: defaults, then warm-up and periods a level doubled and the levels' order reversed (section C7 below); the same search at reltol 5e-4 and 1e-4; cost per sample in docs/cost.md | open. Found: at the default reltol 1e-3 the decisions near a trip point were the simulator's, not the circuit's (a latch 0.5 mV past its threshold decided 1 in 20 of 28 periods at a fixed input; docs/failures.md), which explains the earlier moves of 4-5 mV. The sign-off's bench now runs at 5e-4: its trip points lie up to 2.05 mV (0.08 LSB) from those at 1e-4 (tt, no mismatch), more than the 0.02 LSB asked; 1e-4 costs about 1.7 x, past CI's time. Not one session: pass 0 and two bisection passes are three decks a sample (plus extensions), each expanded (5-8 s) with a 400 ns idle start at a 4 ns step bound; about 100 clocked periods a sample (at most 150 asked: met) |
| C8 bench hooks in the drawn cell | LVS of the drawn fosca_array against its schematic (`make lvs`); the array bench's variants generated beside the cell | `make lvs` (signoff run signoff/fosca_array.toml --only drc,lvs,pex): drc, lvs (500 devices, 90 ports match) and pex pass, 55,137 um2, 3,643 fF of wiring; fosca_array.spice has no source and no parameter (scripts/gen_array.py) |
| C9 dummy latch loads on the ring smaller than a latch's input | array bench: end thresholds with the corrected loads (row array_end) | xdl1/xdl2 now the latch pair's device (W 10, L 0.7); end thresholds 0.061 / 0.118 / 0.100 LSB at tt / ss / ff after the termination's unit sweep (array bench, work tree): open, row array_end (attempts and analysis in docs/failures.md) |
| C10 the locked scan_code row bounded the error from above only | the lock bounds it both ways; the project row scan_code_low is gone | lock copied; scan_code judged both ways in the sign-off run |

## Held-out seeds

Three seeds the sign-off never uses (`signoff sim signoff/fosca_flash.toml trip --corner ss,ff --samples 3 --seed 1`),
beside the sign-off's ten: started at low priority beside the clean-clone CI run and stopped unfinished for the
session's time. Not run.

## C7: the same seed twice, and the bench's tolerance

The trip bench's own settings against its figures (all at tt, work tree or the clean-clone CI run named):

- Tolerance, no mismatch, the same search (three halvings of a +-6 mV bracket; work tree): reltol 5e-4 against 1e-4,
  trip points up to 2.05 mV (0.08 LSB) apart, DNL 0.164 against 0.062 LSB, INL 0.133 against 0.117; reltol 1e-3
  against 5e-4 (the second cut's bench against this round's first), up to 4.2 mV apart. The sign-off's 5e-4 leaves
  an error of the bench of about 2 mV a trip point (signoff/pending: trip.tolerance). The sign-off's stepping search,
  no mismatch, tt (work tree): 5e-4 against 1e-4, trip points up to 3.07 mV (0.12 LSB) apart, DNL 0.157 against
  0.102 LSB, INL 0.165 against 0.133; 113 and 112 periods.
- Sample 1, the sign-off's search (stepping from the held crossing), defaults against the warm-up and the periods a
  level doubled and the levels taken in descending order: the default run is the clean-clone CI run's tt sample 1
  (DNL 0.1585, INL 0.2075, 5 passes, 152 periods); the run with the settings changed was started at low priority beside
  that CI run and had not finished when the session ended: not compared. C7 stays open.
- Periods a sample in that CI run: 94 to 188 clocked periods (tt 102-188, ss 119-182, ff 94-159); seven of the 30
  samples over the 150 that C7 asks for, all of them found every trip point.
- Determinism: sample 2 run twice with the same settings (a work-tree `signoff sim` and the clean-clone CI run) gave
  the same figures (DNL 0.1788, INL 0.1969, 3 passes, 116 periods).
