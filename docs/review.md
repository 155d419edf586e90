# fosca-flash: design review table

Each finding of the design review of the plan ("fosca-flash design review of the plan", R1-R7) and of the review of the
first cut ("Review of the first cut", C1-C10) and of the third landing ("Review of the third landing", D1-D8, at the
end): the run that covers it, and its result now. A result names the run that
made it; "not run" says so plainly. "Sign-off run" is the `signoff run signoff/fosca_flash.toml` of CI (`make test`)
on the commit that carries this table, whose figures stand in the README's table; block figures come from the
`signoff sim` runs named (work tree, while designing).

| finding | the run that covers it | result now |
|---|---|---|
| R1 preamp pairs steered at their own thresholds | array bench at tt, ss, ff: gain at every latch input at its own crossing (row array_gain) | least gain at a latch input 4.07 / 4.12 / 4.12 at tt / ss / ff (array bench, schematic array, work tree); 4.17 at tt on the extraction (array bench through signoff/fosca_array.toml, work tree, after the front end's merge); every one of the 31 crossings found |
| R2 statistics and the gain-averaging trade | array bench (A, F: rows array_gain, array_avg), latch bench (row latch_offset), sigma bench (threshold sigma split by source, 10 samples a corner), trip (DNL over 10 seeds x 3 corners: row dnl) | A >= 4.07, F 2.32 / 2.25 / 2.35 (array bench, work tree); latch offset 2.72 mV sigma, 20 seeds at tt (latch bench, work tree); threshold sigma at the pins 2.04 / 2.13 / 1.96 mV at tt / ss / ff against the 1.8 mV budget, split array 1.86-1.94 (taps 0.10), latch / A 0.78-0.89 mV; DNL sigma a code 0.051-0.057 LSB (sigma bench, 10 samples a corner; docs/failures.md); DNL over the seeds: sign-off run |
| R3 track restarts during regeneration | latch bench at ss (row latch_flips); sim bench: code errors on the 121 MHz sine | no flip at ss (latch bench, work tree; row latch_flips); sim at ss -40 C: 4 of 64 samples of the 121 MHz sine more than one code off, max 2 (`make sim CORNER=ss TEMP=-40`, work tree); tt: 0 code errors at the converter's measured aperture delay (-80.8 ps) and 0 at phs's fall (sim bench, CI on e73d7b1) |
| R4 noise bench's hold node floated in .op | noise bench in track: hold nodes against the inputs, mid latch input at 0 V, DC gain printed (row noise) | hold nodes within 1.3e-6 mV of the inputs, mid latch input 9e-11 mV, gain 4.31; vn 0.27 mV at 27 C, 0.29 mV at 85 C (noise bench, work tree; row noise met); a ladder strip's contribution printed (0.08 uV at the output) |
| R5 simulation cost over the CI limit | docs/cost.md from measured costs; the sign-off run's time in CI's log | docs/cost.md: about 5.9 s a clock period of the schematic core at tt with two other runs on the machine, 6.8-7.2 s with eight (reltol 5e-4, bypass, a one-period step bound); the one-session trip bench 89-129 periods and 9.7-14.2 min a sample (clean-clone CI run on 23c7683) against 94-188 periods and 13-23 min for the pass-based bench (clean-clone CI run on 6bd53ad); the clean-clone CI run on 23c7683: 5,497 s, about 650 core-minutes. Over the architecture's 480 core-minutes and the issue's hour; this round: the clean-clone CI run on e73d7b1 took 2,850 s on 8 cores on a machine about 2.7 x faster a clocked period than the one of the run on 23c7683 (docs/cost.md, this round); the clean-clone CI run on ba553ca, every converter bench on the array's extraction: 6,620 s, 7,797 clocked periods of fosca_core, 955 wall core-minutes (docs/cost.md): over the hour, inside CI's two hours by about ten minutes; the clean-clone CI run on a7a5348 (scan runs clocked to their capture edge only, 147db5c; the taps bench added): 4,686 s, 7,509 clocked periods, 676 wall core-minutes, `make test` exit 0: over the hour by 18 minutes; on 7828c9f the same 7,509 periods took 3,823 s (556 wall core-minutes; 2.95 s a trip period against 3.91): over the hour by 3.7 minutes |
| R6 trip search robustness | trip bench at tt, ss and ff (sign-off run, 10 seeds each); planted case tests/faults/short_latch16_inputs.patch in tests/test_planted_faults.py (one trip run at tt); tests/test_trip_search.py on a stand-in chain | the planted case passes with the one-session bench (latch 16 nan, a missing code, DNL nan; work tree, 20 min beside seven other runs); the stand-in tests pass: every trip point found to +-1.25 mV within 150 periods with crossings that miss by a common shift of -11 to +6 mV and a trend, far crossings (4 and 10 mV rms) give no wrong figure, a stuck latch prints nan and a missing code, no reading right after a large step, the warm-up measured; every trip point of the 30 sign-off runs found: sign-off run (README) |
| R7 same draw for the model's offsets | trip bench: the model's block runs first on each sample's own session and draw (benches/blocks.py: a staircase of 17 levels and three calibration levels, each latch bisected on its series source near its own threshold, offsets taken back to zero source), the model's thresholds from its own equations (model/fosca_adc.sv), then the trip search; the draw fingerprint (latch 16 at vid = 0) before the block runs and after the search; row model_dnl at tt, ss, ff x 10 seeds; the model bench (rows sndr, sndr_stretch) runs the same block runs | sign-off run (CI on e73d7b1): model DNL minus transistor DNL 0.131-0.324 / 0.202-0.529 / 0.158-0.379 LSB at tt / ss / ff against 0.15: open (signoff/pending: model_dnl, three attempts in docs/failures.md, fifth round); fingerprints agreed in 29 of 30 samples, ss sample 4 differed by 1.53 mV against the bench's 1 mV (a false alarm within one session: docs/failures.md); the model bench's own block runs give the model the same DNL as the trip bench's on each of the 10 ss samples (model_dnl_lsb 0.2070-0.6042, equal to four digits sample by sample, CI on e73d7b1): one method, one draw a seed in both benches; model SNDR 29.93-31.20 dB at 121 MHz, ss, 10 seeds (rows sndr and sndr_stretch met; CI on 134e868) |
| second review of the plan, case 1: the array settled when the latches fire | settle bench at tt, ss, ff (row settle) | 0.13 LSB at tt, 0.21 at ss (settle bench, schematic array, work tree), from 0.22 / 0.37 before the equalisers: open (signoff/pending: settle; three attempts in docs/failures.md) |
| C1 latch kickback moves the ladder taps | trip with no mismatch (the chain's systematic DNL, budget 0.1 LSB); the taps' kick around lclk (th_span bench) | 1 pF MIM on each of r1..r16: the latches' kick on the taps 8.0 / 5.2 / 2.3 mV on r4 / r8 / r13 against 71.7 / 53.7 / 29.8 mV without (th_span at tt, work tree). The clocked chain's systematic DNL / INL with no mismatch (`signoff sim ... trip --samples 0`, work tree, reltol 5e-4): tt 0.131 / 0.190 LSB (one-session bench; its first version 0.095 / 0.159), ss 0.103 / 0.151, ff 0.166 / 0.229; at reltol 1e-4 with the pass-based search, tt 0.062 / 0.117 (met). The bench's own spread (brackets of +-1.25 mV a trip point, and the tolerance's noise: C7) is up to about 0.1 LSB of DNL, as large as the budget, so the rows trip_sys / trip_sys_inl stay out of the sign-off run (signoff/pending: trip.systematic); rows trip_sys and trip_sys_inl back in the sign-off run (CI on e73d7b1, the search from the model's thresholds): DNL 0.130 / 0.234 / 0.194, INL 0.183 / 0.166 / 0.331 LSB at tt / ss / ff: open (signoff/pending), inside the bench's own spread of 0.10-0.12 LSB (trip_settings) |
| C2 array outputs recover from saturation with no reset | settle bench at tt, ss, ff (row settle); the chain's memory in the real chain at ss: trip points approached from below and from above (trip, TRIP_ORDER) | equalisers in fosca_array on eqb from fosca_clkgen: settle 0.37 -> 0.21 LSB at ss (settle bench, work tree); the rest fits the T/H (C5); hysteresis in the real chain at ss by the trip bench's two orders (ss samples 1 and 2, staircase falling, work tree, against the clean-clone CI run's rising runs on 23c7683): mean move of the 31 trip points -0.11 and +0.06 mV, spread 1.70 and 2.06 mV rms, largest 4.59 and 4.65 mV; no hysteresis seen at the size of the bench's resolution (C7 below) |
| C3 converter gain at the corners | scan at tt, ss, ff (rows scan, scan_code: zero both ways); held hp-hn against r17-r0 at +-0.4 V (th_span bench) | ladder corrections from a res_high_po replica, span on the held transfer, C_H 0.92 pF: held gain against the ladder span -1.34 / +0.06 / +1.81 % at ss / tt / ff (th_span, work tree; first cut +6.1 / +2.5 / -1.5 %); scan at vid = +-0.3125 V, ss and ff: code error 0, bits 0 (scan, work tree); every corner and input: sign-off run |
| C4 held common mode against the ladder centre, end preamps | th_span bench: held CM minus ladder centre at every corner; array bench headroom at ff | held CM minus ladder centre -6.1 / -9.0 / -10.9 mV at ss / tt / ff (th_span, work tree; budget 20 mV); with the held CM 11 mV low the end thresholds move to within 0.034 LSB at tt (array bench section 2b, work tree; ss and ff: sign-off run); tail headroom at ss +93 mV (array bench, work tree; -75 mV at ff, which the budget does not name) |
| C5 hold node after the sampling instant | th_acq bench at ss: hold node at clk's rise against at lclk's rise after a full-scale step | the step's trace on the hold node at lclk's rise 1.20 mV (0.048 LSB) at ss (th_acq, work tree): under the 0.05 LSB that asks for a fix; the settle bench's overshoot at ss is larger (2.5-4 mV at the input): open under the settle row |
| C6 `make sim CORNER=ss TEMP=-40` failed on a fresh clone | tests/test_spec_commands.py: each specification command on a clean clone up to its first simulation or drawing step; `make sim CORNER=ss TEMP=-40` run once in full | TEMP, CORNER, SEEDS and VIN unexported in the Makefile; tests/test_spec_commands.py runs `make sim CORNER=ss TEMP=-40`, `make mc SEEDS=10`, `make scan VIN=0.12`, `make layout`, `make lvs` on a clean clone up to their first simulation or drawing step (passes); `make sim CORNER=ss TEMP=-40` in full (work tree, second attempt; the first timed out on a loaded machine): 12.3 mW, no missing code, SNDR 32.2 dB at 121 MHz, 4 of 64 sine samples more than one code off; this round on a clean clone after the CI run: `make lvs` (drc, lvs, pex pass) and `make scan VIN=0.12` (20 ones, 0 bits differ) exit 0; `make mc SEEDS=10` ran its ten trip runs and stopped at signoff sim's exit 1 before its table (docs/failures.md), mended, and on a fresh clone of 26b490e it printed every seed's trip points (the CI run's figures), exit 0; `make sim CORNER=ss TEMP=-40` there: 12.37 mW, no missing code on the ramp, SNDR 32.2 dB at 121 MHz, 4 of 64 sine samples off by up to 2 codes, exit 0; `make sim` (tt): the CI run's figures, exit 0; this round on clean clones of e73d7b1 after its CI run (empty HOME): `make mc SEEDS=10` printed every seed's trip points (the CI run's figures, seed by seed), exit 0; `make layout && make lvs`: drc, lvs, pex pass, exit 0; `make scan VIN=0.12`: 20 ones, 0 bits differ, exit 0; `make model` and `make model CORNER=ss`: their SNDR tables (datasheet), exit 0; `make flow`: the CI run's slacks, 0 DRC, exit 0; `make sim CORNER=ss TEMP=-40` stopped at the post's latency check (docs/failures.md), mended in 922ac31, and on a clean clone of 922ac31: 12.36 mW, no missing code, SNDR 31.71 dB, 0 code errors at the aperture delay (4 at phs's fall), exit 0; this issue, on clean clones of c48d57f (the code of the CI run on ba553ca, docs after it) with an empty HOME, the converter on the extracted array: `make layout` exit 0 (43 s), `make lvs` drc, lvs, pex pass, exit 0 (902 s at nice 19 beside the CI run); `make scan VIN=0.12` 20 ones, 0 bits differ, word in build/scan, exit 0; `make sim CORNER=ss TEMP=-40` 12.39 mW, no missing code (ramp DNL 0.27, INL 0.32 LSB), SNDR 31.99 dB, 0 code errors at the aperture delay (6 at phs's fall), exit 0; `make model` its table (31.26-31.28 dB at 10-121 MHz at tt, 31.44 dB on the sim bench's stimulus against the transistors' 32.48 dB at tt in the CI run), exit 0; `make mc SEEDS=10` every seed's trip points, the CI run's tt figures seed for seed, exit 0; no file written in HOME. The first `make scan` of that clone, at nice 19 beside the CI run, timed out at its 40 minutes (starved, not a failure of the bench; rerun above); this round on a clean clone of 69c5fc3 after the CI run on a7a5348 (empty HOME, no standard input): `make sim` 346 s (17.45 mW, SNDR 32.48 dB, no code error), `make scan VIN=0.12` 67 s, `make layout` and `make lvs` (drc, lvs, pex pass, 10 s), `make model` 437 s, `make sim CORNER=ss TEMP=-40` 402 s (12.39 mW, no missing code, SNDR 31.99 dB, no code error at the aperture delay, 6 at phs's fall), `make model CORNER=ss`, each exit 0; HOME was left with matplotlib's font cache (mended in 0d6df64: MPLCONFIGDIR in build/); then each command alone on its own fresh clone of 7edb34b-16d9b3a (no build/, empty HOME): `make layout` 1 s, `make lvs` 11 s (drc, lvs, pex pass), `make scan VIN=0.12` 69 s, `make mc SEEDS=10` 696 s (tt DNL 0.128-0.222 LSB, the CI run's figures seed by seed), `make sim CORNER=ss TEMP=-40` 285 s (12.39 mW, SNDR 31.99 dB, no code error), `make model` 330 s; each exit 0, HOME left empty; this round, each on its own clean clone of 3f562b3 (empty HOME, no standard input, four at once after the CI run on 9e0076f): `make sim CORNER=ss TEMP=-40` 12.25 mW, no missing code (ramp DNL 0.24, INL 0.12 LSB), SNDR 30.29 dB, no code error at the aperture delay; `make sim CORNER=ss TEMP=85` 15.34 mW, no missing code, SNDR 32.06 dB, no code error; `make mc SEEDS=10` every seed's trip points, the CI run's tt figures seed for seed; `make layout && make lvs` drc, lvs, pex pass; `make scan VIN=0.12` 20 ones, 0 bits differ; `make model` its table (31.37-31.51 dB at 10-121 MHz at tt); each exit 0, HOME left empty |
| C7 trip points depended on the search's warm-up; each pass re-expanded the netlist | trip on one seed twice: defaults, then warm-up and periods a level doubled and the levels' order reversed (section C7 below); the same search at reltol 5e-4 and 1e-4; cost per sample in docs/cost.md | one netlist expansion and one ngspice session a sample (levels set by `alter` at a stop after every clk rise), warm-up measured at a trip point (3-5 samples with mismatch), 89-129 clocked periods a sample in the sign-off run (row trip_periods, at most 150: met; 88-120 in the held-out runs). The pair on tt sample 1: trip points up to 3.59 mV (0.14 LSB) apart, 1.34 mV rms, DNL 0.202 against 0.143 LSB: more than the 0.02 LSB asked. Open (signoff/pending: trip.tolerance): the search's brackets (+-1.25 mV) and the time step's noise at reltol 5e-4 (up to 3 mV against 1e-4) are both larger than 0.5 mV; this round the trip_settings bench runs the pair in the sign-off (row trip_settings, tt, 2 samples: CI on e73d7b1 moved trip points up to 0.118 and 0.101 LSB, 1.32 and 1.31 mV rms, mean -0.10 and +0.28 mV): open (signoff/pending: trip_settings) |
| C8 bench hooks in the drawn cell | LVS of the drawn fosca_array against its schematic (`make lvs`); the array bench's variants generated beside the cell | `make lvs` (signoff run signoff/fosca_array.toml --only drc,lvs,pex): drc, lvs (500 devices, 90 ports match) and pex pass, 55,137 um2, 3,643 fF of wiring; fosca_array.spice has no source and no parameter (scripts/gen_array.py) |
| C9 dummy latch loads on the ring smaller than a latch's input | array bench: end thresholds with the corrected loads (row array_end) | xdl1/xdl2 now the latch pair's device (W 10, L 0.7); end thresholds 0.061 / 0.118 / 0.100 LSB at tt / ss / ff after the termination's unit sweep (array bench, work tree): open, row array_end (attempts and analysis in docs/failures.md) |
| C10 the locked scan_code row bounded the error from above only | the lock bounds it both ways; the project row scan_code_low is gone | lock copied; scan_code judged both ways in the sign-off run |

## Held-out seeds

Three seeds the sign-off never uses (`signoff sim signoff/fosca_flash.toml trip --corner ss --samples 3 --seed 1`,
and the same at ff: samples 10001-10003), one-session bench, work tree, beside six to eight other runs:

| corner | sample | DNL (LSB) | INL (LSB) | missing codes | periods |
|---|---|---|---|---|---|
| ss | 10001 | 0.2565 | 0.2465 | 0 | 120 |
| ss | 10002 | 0.1750 | 0.3800 | 0 | 105 |
| ss | 10003 | 0.1748 | 0.1691 | 0 | 88 |
| ff | 10001 | 0.1542 | 0.2487 | 0 | 97 |
| ff | 10002 | 0.1724 | 0.3291 | 0 | 99 |
| ff | 10003 | 0.3480 | 0.4493 | 0 | 105 |

The sign-off's ten seeds a corner with the same bench (`signoff sim signoff/fosca_flash.toml trip --corner tt,ss,ff
--samples 10`, work tree, the commit before the clean-clone CI run, whose figures it gave again: README): DNL 0.181-0.331
and INL 0.177-0.317 LSB at ss, DNL 0.150-0.252 and INL 0.259-0.444 at ff (tt: DNL 0.134-0.314, INL 0.142-0.329), no
missing code, 89-129 periods. The held-out seeds fall in the same ranges but one: ff sample 10003's DNL of 0.348 LSB
lies above the ten sign-off seeds' 0.252 at ff (under the 0.5 LSB limit, over the 0.3 stretch).

## C7: the same seed twice, and the bench's tolerance

The trip bench's own settings against its figures (tt, work tree or the clean-clone CI run named):

- The one-session bench (this round), tt sample 1, run twice on the same code: defaults (warm-up 4, one period a
  level, staircase rising; 104 periods, DNL 0.2021, INL 0.2991 LSB) against the warm-up doubled, two periods a level
  (the first unread) and the staircase falling with every search sweep reversed (198 periods, DNL 0.1430, INL 0.2496).
  Trip points up to 3.59 mV (0.14 LSB) apart (latches 6 and 7), 1.34 mV rms, mean -0.22 mV; 29 of 31 within 2.5 mV
  (the sum of two brackets' half-widths) and 11 within 0.5 mV (0.02 LSB). Both runs used the warm-up test on latches
  15-17 (replaced by latch 16 alone before the sign-off's runs; both settled in 4 samples at tt). C7's 0.02 LSB is not
  met: the brackets alone allow 0.1 LSB, and the time step's noise at reltol 5e-4 is of the same size (below).
- The same pair on tt sample 2 (warm-up 12 samples by the old test in both, 121 against 221 periods): trip points up to
  2.00 mV apart, 1.16 mV rms, mean -0.08 mV, all 31 within 2.5 mV; DNL 0.1920 against 0.1828, INL 0.1903 against
  0.2762. Sample 2 with a warm-up of 12 against 3 samples (the old settling test against the sign-off's; same order
  and periods a level): up to 2.53 mV apart, 1.11 mV rms, mean -0.06 mV. In all three comparisons the mean move is
  under 0.25 mV: no sign of the chain's memory at that size; the spread of about 1.2 mV rms is the bench's resolution.
- The two orders at ss (design review C2's hysteresis): ss samples 1 and 2 with the staircase falling (TRIP_ORDER
  descending, all else default; work tree, b627a42) against the same samples rising in the clean-clone CI run on
  23c7683: mean moves -0.11 and +0.06 mV, 1.70 and 2.06 mV rms, largest 4.59 and 4.65 mV (27 and 23 of 31 within
  2.5 mV); DNL 0.2314 against 0.2100 and 0.2050 against 0.1895, INL 0.1992 against 0.2577 and 0.2915 against 0.2561;
  120 and 104 periods against 110 and 129. The spread at ss is larger than at tt (latches one LSB off their crossings
  jitter by +-3 mV at ss at this tolerance: docs/failures.md, fourth round).
- No mismatch, tt: the first one-session version (crossings read 100 ps after lclk reached 90 %, sweeps after the
  staircase; 139 periods) and the sign-off's version (read at lclk's half-way rise, interleaved; 90 periods) put the
  trip points up to 2.70 mV apart (DNL 0.095 against 0.131, INL 0.159 against 0.190).
- Tolerance, no mismatch, the pass-based search of the third round (three halvings of a +-6 mV bracket; work tree):
  reltol 5e-4 against 1e-4, trip points up to 2.05 mV (0.08 LSB) apart, DNL 0.164 against 0.062 LSB, INL 0.133 against
  0.117; reltol 1e-3 against 5e-4, up to 4.2 mV apart. Its stepping search: 5e-4 against 1e-4, up to 3.07 mV (0.12 LSB)
  apart, DNL 0.157 against 0.102 LSB, INL 0.165 against 0.133. The one-session bench at 1e-4 was not run (about 1.9 x
  the cost).
- The pass-based bench's runs: the clean-clone CI run on 6bd53ad took 94 to 188 clocked periods a sample (seven of the
  30 over 150); its tt sample 1 (152 periods, DNL 0.1585, INL 0.2075) against the one-session default above: trip points
  up to 3.21 mV apart, mean -0.45 mV.
- Determinism: the same run twice gives the same figures (the pass-based bench's sample 2 in a work-tree run and the
  CI run: DNL 0.1788, INL 0.1969, 116 periods; the one-session bench with extra readings of the latch inputs added,
  which do not touch the simulation, gave the same trip points as without them).

## Review of the third landing (D1-D8)

Runs named as in docs/failures.md, sixth round: work-tree `signoff sim signoff/fosca_flash.toml trip --corner tt`
runs on the array's extraction, the commit being the code each used; "CI run" is the clean-clone CI run on ba553ca,
whose figures stand in the README.

| finding | the run that covers it | result now |
|---|---|---|
| D1 the taps' memory | the taps bench (benches/taps.sp, row tap_memory: r0..r17 at lclk over the periods after level changes, input-referred on each preamp's reference r_i - r_(17-i)) at tt; the trip bench with no mismatch at ff and ss with the taps from ideal buffers of the ladder's own nodes, beside the same bench as committed (two copies of 48a0047); separating runs of the taps bench on copies (vbn from an ideal buffer, R_L halved, the reference devices' Cgd neutralised by ideal capacitors, schematic); the neutralising MIMs drawn (81a4eb4) with the taps, array, settle and trip benches at tt on the extraction, then taps, settle and trip at ss and ff on a clone of 1ea27e8; the sign-off run's taps runs at every corner | tt, extraction (work tree of d366c16): 0.196 LSB on a preamp's reference (0.148 on one tap) against 0.02; the numerics at reltol 1e-4 move it by 0.001. ~5 pF a tap (one attempt) leaves the taps 5.4 LSB short at the 400 ns start, 0.027 (pair 0.052) with a 1400 ns start: not taken. Ideal taps: ff DNL / INL 0.188 / 0.235 -> 0.138 / 0.086 (the ff bow is the taps'); ss 0.173 / 0.199 -> 0.132 / 0.213 (the ss INL is not; that run's draw check failed). Seen before: block-run levels read again after an unread period moved 2.6-3.3 mV input-referred when the level before lay 0.6 V away (tt samples 1 and 2, 7887ebe). This round (docs/failures.md, D1 second round; D1, Cgd neutralisation drawn): vbn no share (0.1996); R_L halved 0.148; R_L halved with 2 pF a tap 0.112 (not taken); ideal neutralising capacitors on the schematic 0.043 (7.7 fF) to 0.006 (10.1 fF). Taken: two MIMs a preamp (rp to on 9.5 fF, rn to op 10.4 fF), drawn, make lvs passes: 0.0031 / 0.0404 / 0.0310 LSB at tt / ss / ff (taps bench, extraction); trip with no mismatch DNL / INL 0.122 / 0.141, 0.166 / 0.218, 0.129 / 0.121 (the ff bow gone); settle 0.0507 / 0.0857 / 0.0444. Met at tt, open at ss and ff. In the clean-clone CI run on 4dd2e49 the converter with it missed scan_code and missing_codes (the thresholds at the pins spread outward; design failures, "The redraw and the neutralisation in the clean-clone CI run, reverted"), so it was reverted (aec4880) until R_R is retuned: open (signoff/pending: tap_memory) |
| D2 the ends at lclk | the ends bench's mode held (benches/ends.py, b02d418; bench ends_held: fosca_core with the T/H's outputs cut and hp/hn from an ideal sample-and-hold of vid on the ladder's line, latches 1, 2, 30, 31 at lclk's 50 % rise), its stand-in of known thresholds (ends_held_standin) and a second run with another warm-up and reading instant (ends_held_alt); the termination retuned on it; R_T from narrow strips and one over-range preamp per end (ends_held_or), schematic; design failures, "D2, the ends at lclk" | the figure's resolution 0.00004 LSB on the stand-in; two runs within 0.008 LSB (tt, ss); row array_end moved onto it: 0.2409 / 0.3233 / 0.2257 LSB at tt / ss / ff (extraction of the layout before the D3 redraw, NT 52, NC 3.5). Retuned: NT 86, NC 2 gives 0.0575 / 0.1385 / 0.1517, but the DC rows array_dnl_sys and array_inl_sys then miss (0.124 / 0.209 at tt): not taken. Narrow-strip R_T: 0.03 LSB better (schematic, tt). Over-range preamps (schematic, own termination): 0.0421 / 0.1336 / 0.0596 at tt / ss / ff against 0.1342 / 0.1322 / 0.2778 without: not taken. Open |
| D3 the ends' wiring | the array bench's post (benches/array_loads.py, 5f99af8): the extraction's capacitance on ap0, an0, ap17, an17, op1/on1, op2/on2, summed from the netlist's capacitors (`signoff sim signoff/fosca_flash.toml array --corner tt`); the ends redrawn (da0069a: closing halves at the two ends, shielded channel-B tracks, equal odd and even stubs), `make lvs`, the settle and ends benches at tt on 6e65b15 and da0069a | as the review found them (6e65b15): ap0 86.49 fF, an0 38.07, ap17 68.8, an17 29.96, op1/on1 21.73/22.18, op2/on2 2.911/2.818, ap0-ap17 23.16 fF. Redrawn (da0069a; drc, lvs, pex pass): ap0 43.14, an0 43.19, ap17 46.51, an17 45.58, op1/on1 21.94/22.39, op2/on2 4.48/4.31, ap0-ap17 0 (tt, extraction). Array settle_ns 1.922 -> 1.882 ns, settle_lin_ns 1.038 -> 1.088; settle_err 0.0812 -> 0.0756 LSB (within what the settle bench resolves between layouts); ends end_err 0.051 -> 0.074 LSB (at lclk 0.190 -> 0.214): what-ifs show the lost ap0-ap17 coupling held both (design failures, "D3, the ends' wiring (redraw)"). Odd outputs' 22 fF is the preamps' own wiring, not their stubs. Wiring done; the ends at lclk stay open under D2. Reverted with the neutralisation after the CI run on 4dd2e49 (aec4880; design failures, "The redraw and the neutralisation in the clean-clone CI run, reverted"): open |
| D4 the trip search's bracket | trip bench with each trip point confirmed at its estimate +-0.3 mV, on a 0.6 mV grid (893dc56 and the three commits before it); tests/test_trip_search.py on the stand-in | built and run at tt (four attempts, docs/failures.md): every trip point in a 0.6 mV bracket, the stand-in's trip_settings move 0 by construction; 238-290 periods a sample against 150, so the sign-off runs the landed search (brackets of +-1.25 mV) and trip_settings, trip_periods stay open (signoff/pending). The trip_settings pair of the confirmed search was not finished |
| D5 model_dnl's resolution | fosca_core's second source vosn<k>, set +-v/2 by the block runs (in the sign-off); offsets to a stated width (8a4b596 .. 893dc56) | balanced sources in the sign-off: the offset's slope stays (-0.23 extraction, -0.35 schematic, tt, no mismatch: not the common mode); with offsets to 4 mV and the confirmed search, model DNL error 0.050-0.150 LSB at tt in five runs (one nan: an offset left wider than 4 mV); not in the sign-off (cost, D4), so model_dnl stays open with the landed method's figures (CI run) |
| D6 the bench's numerics | the same search at tt, no mismatch, reltol 1e-4 without bypass against 5e-4 with bypass (7887ebe) | trip points up to 1.26 mV apart, 0.67 mV rms, a gain-like trend (-1.2 mV bottom, +1.3 mV top); DNL 0.038 against 0.070 LSB, INL 0.090 against 0.057; 1.95 x the time |
| D7 pending's reasons | each row of signoff/pending rewritten from the runs named in it | rewritten from the CI run and the runs above; the runs that separate causes by ideal taps, ideal R_T or ideal held inputs were not run, and no row claims such a cause |
| D8 the converter on the extraction | fosca_flash.toml with fosca_array's layout key: every converter bench on Magic's extraction (sign-off run); docs/cost.md | done: the CI run's rows on the extracted array (README: every specification row met but model_dnl; DNL 0.125-0.286 LSB, within the 0.3 stretch at every seed; settle met at every corner, 0.057-0.083 LSB); a clocked period 3.9 s against 2.46 s on the schematic at tt (1.58 x, two runs side by side), so the run takes longer than the hour (docs/cost.md; 4,686 s in the clean-clone CI run on a7a5348, whose rows repeat those of the run on ba553ca figure for figure). A reduced extraction (couplings under 0.3 fF split to ground, through signoff's `extracted` key) was built and accepted by signoff but not taken: 0.89 x a Newton iteration of the settle deck, and it moved single latches' settle readings by up to 0.074 LSB |

| clock generator drops every other hold, ss 1.71 V 55-85 C | clkgen bench every period, 36 conditions (clock_* rows); sim_sine ss 85 C (sim_hot); planted long one-shot | met (CI on fabe5ba): least margins 0.12, 0.12 ns; sine clean; planted case caught |
| codes 0 and 31 outside +-0.4 V at ff | trip bench's end_room_mv, row end_room (every sample, three corners); ladder mirrors redrawn | met (CI on 9e0076f): no missing code in 30 draws, least room 17.0 mV (ss) |
