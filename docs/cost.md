# fosca-flash: simulation cost

Design review R5 asks for the sign-off run's cost from measured costs. Figures below were measured on this machine
(8 cores, one ngspice thread a run); each names its run and how many other simulations shared the machine, since a
period costs more on a loaded machine. The clean-clone CI run's own time is the figure that counts (README).

**The sign-off run is now on the array's extraction.** Since 126a53c the converter's configuration holds fosca_array's
layout key, so every bench that holds the array (trip, trip_settings, settle, model, scan, sim, and the array, T/H and
noise benches) simulates Magic's extraction of the drawn array; the other cells stay schematics. Every section below
up to "This round: the sign-off run on the extraction" describes runs on the array's schematic (unless it says
otherwise); the last section has the first figures on the extraction and the count of clocked periods that no
machine moves.

## Seconds per clock period of fosca_core

Profile runs of the trip bench's clocked deck (fosca_core at tt, schematic array, a fixed staircase, `rusage`), three
or four runs on 8 cores at once; decks in /tmp, generated from a trip run's pass deck, not committed:

| setting | 400 ns idle start | 20 clocked periods after it | run |
|---|---|---|---|
| second cut as it was: reltol 1e-3, step bound 1 ns | 26.1 s | 107 s (5.4 s a period) | profile, tt |
| device bypass (`.option bypass=1`) | 19.4 s | 81 s | profile, tt |
| bypass and a step bound of one clock period (4 ns) | 12.4 s | 80 s (4.0 s a period) | profile, tt |
| bypass, 4 ns, reltol 5e-4 (the trip and settle benches) | - | about 1.36 x the line above | 30-period fixed-input runs: 2 min 32 s against 1 min 52 s |
| bypass, 4 ns, reltol 1e-4 | - | about 2.4 x | same runs: 4 min 32 s |

A period costs about 85 accepted time points and 5 Newton iterations each; loading the device models is 78 % of the
analysis time. The sim bench, whose encoder is cosimulated and whose input moves, takes about 205 accepted and 86
rejected time points a period (a 600 ns profile of its deck: 50 periods in 377 s, five runs on 8 cores).

Why reltol 5e-4 in the trip and settle benches: docs/failures.md (a latch 0.5 mV above its threshold decided at
random at the default 1e-3).

## The trip bench

A sample is one ngspice session (benches/trip.py): one netlist expansion (3.8 s at tt with no mismatch, from
the session's `rusage`), one 400 ns idle start, a measured warm-up at vid = 0, then a staircase of one level a trip
point interleaved with the search's levels, one clocked period a level (two after a step over 2.5 LSB). Measured
(`signoff sim ... trip`, work tree, one thread a run):

| run | periods | time | machine |
|---|---|---|---|
| tt, no mismatch (`--samples 0`) | 90 (warm-up 7) | 8.9 min (analysis 522 s of 532 s; 117 accepted and 43 rejected time points a period, 4.8 iterations each) | two other runs on 8 cores |
| ss, no mismatch | 101 (warm-up 12, the settling test of docs/failures.md's fourth round before its fix) | 11.5 min | six to eight other runs |
| ff, no mismatch | 108 (warm-up 10, likewise) | 12.3 min | six to eight other runs |
| tt sample 2 | 121 (warm-up 12, likewise) | 14.1 min | six to eight other runs |

The bench before it (pass 0 and 3-7 search passes, each a deck with its own expansion and idle start, about 16 s a
deck under CI's load) took 94-188 periods a sample, 137 on average, and 13-23 min a sample in the clean-clone CI run
on 6bd53ad. A clocked period costs about 5.9 s at tt with two other runs on the machine and 6.8-7.2 s with eight, so a
sample of the one-session bench costs about 10-14 min under CI's load. At reltol 1e-4 a search costs about 1.9 x
(23.7 min against 12.8, the pass-based search, tt).

## Per bench and for a whole sign-off run

Measured in the clean-clone CI run on 23c7683 (`bash .ci/run`, 5,497 s on 8 cores, `make test` exit 0), from each
run's files (first and last written, so a run's wall time on a machine shared by the converter's sign-off run, the
drawn array's sign-off run and the project's tests):

| bench | runs | minutes a run | core-minutes | started, ended (minutes into the converter's run) |
|---|---|---|---|---|
| trip | 30 (10 seeds x 3 corners) | 9.7-14.2 (89-129 periods) | 347 | 0, 47 |
| th_hd3 | 3 | 8.0-8.7 | 25 | 37, 52 |
| noise | 2 | 0.1 | 0.3 | 44, 45 |
| scan | 15 (5 inputs x 3 corners) | 6.7-7.2 | 104 | 44, 61 |
| sim | 1 | 33.2 | 33 | 58, 92 |
| array, latch (22), clkgen, settle, th_acq, th_hd3_120, bias | 40 | 0.0-7.5 | 77 | 58, 72 |
| signoff/fosca_array.toml: drc, lvs, pex and the array bench on the extraction (3) | 3 + checks | 12.7-13.6 a bench run | about 45 | beside, ended at about 14 |
| project tests (pytest, nice 5; the planted R6 trip run) | 52 tests | 52 min in all | about 15 | beside, ended at about 53 |

Sum: about 650 core-minutes (the converter's sign-off run 590), 81 minutes on 8 cores at best; the run took 92. The
trip runs are 59 % of the converter's run: 347 core-minutes against about 490 for the pass-based bench in the CI run on 6bd53ad (16 min a
sample). The order of the runs is signoff's (the specification's rows first): the sim bench's one run is dispatched once
the 30 trip, 3 th_hd3, 2 noise and 15 scan runs have been, 58 minutes in, and its 33 minutes end the run. That is over
the architecture's 480 core-minutes and the issue's hour. What would bring it down, measured or estimated: a clocked
period at reltol 1e-3 in place of 5e-4 (1/1.36 of the cost) needs another cure for the decision noise of
docs/failures.md (a tighter trtol at 1e-3 was clean in the fixed-input runs, not costed in a trip run); fewer readings
a trip point need held crossings that predict the decided trip points better than the 2-8 mV seen with mismatch
(docs/failures.md, fourth round); the model's thresholds as the staircase's prediction once the model exists (next
issue); the T/H benches' 10 ps step bound is not a lever (a 40 ps bound moved HD3 by 7 dB).

## The sim bench as three runs at once

benches/sim.py runs the sim bench as three ngspice runs at the same time, one thread each: the ramp's low half and
high half (68 periods each) and the sine from E4, 79, 79 and 83 clocked periods after the 400 ns start against the
one deck's 217. `signoff sim signoff/fosca_flash.toml sim --corner tt` in the sim-split work tree (4c79617): 270 s wall,
the runs ending 247, 251 and 268 s after their start, with two other ngspice runs (another worker's) on the machine as
it started (load average 2.2 at its start, 8.4 at its end). The one deck took 33.2 min in the CI run on 23c7683
above, under the sign-off run's load; the three runs have not run in CI yet.

## This round: the model's block runs, and the machine

The machine that ran this round's work (8 cores, after a restart) runs a clocked period of fosca_core about 2.7 times
faster than the one that ran the clean-clone CI run on 23c7683 above: a load test of 8 trip samples at once (`signoff
sim signoff/fosca_flash.toml trip --corner tt --samples 8`, work tree, stopped after four minutes) did 26-30 periods
a minute a run, about 2.1 s a period, against 6.8-7.2 s with eight runs in that CI run; `make scan VIN=0.12` took
about 4 minutes beside three to five other runs, against 6.7-7.2 min a scan run in that CI run. Figures of this
round's own runs (work tree, one thread a run):

| run | periods | time | machine |
|---|---|---|---|
| trip, tt samples 1 and 2 (block runs of up to three samples a level) | 159, 146 | 388, 370 s | two to four other runs |
| trip, ss samples 1 and 2 (the sign-off's settings) | 164, 184 | 309, 348 s | two other runs |
| trip, no mismatch, tt / ss / ff | 157 / 153 / 152 | | three runs at once |
| model bench, ss samples 1 and 2: core session, T/H, settle, noise, Icarus | 58-59 of block runs | 130-136, 103-106, 40-43, 3, 13 s (293-297 s a sample, over the architecture's 4 minutes) | two runs at once |
| trip_settings, tt samples 1 and 2 (two trip sessions at once each) | 147 + 255, 149 + 254 | 500, 474 s | four sessions at once |
| sim (three runs at once) | 79, 79, 83 | 270 s | two other runs |

The model's block runs add 53-60 periods to every trip sample (the search from the model's thresholds takes 80-119,
no fewer than the crossing-based search's), so a trip sample now takes about 150-185 periods: over the architecture's
150 (row trip_periods, pending). The sign-off run adds the model bench (10 samples at ss), the trip bench with no
mismatch at three corners (rows trip_sys, trip_sys_inl), trip_settings (2 samples, two sessions each), the encoder
and flow benches (each runs the OpenROAD flow, about 2.5 minutes on two threads), and the sim bench now runs as three
runs of about 4.5 minutes. The clean-clone CI run's own time on this commit is the figure that counts (README).

Measured in the clean-clone CI run on e73d7b1 (`bash .ci/run`, 2,850 s, `make test` exit 0), from each run's files
(first and last written; signoff writes every run's folder at the start, so a start is only known for the benches
dispatched later):

| bench | runs | minutes a run | core-minutes | started, ended (minutes into the converter's run) |
|---|---|---|---|---|
| trip (30 seeds and 3 with no mismatch) | 33 | 5.1-8.1 (143-184 periods) | 209 | 0, 43.5 |
| th_hd3 | 3 | 2.1-2.2 | 6.5 | 19, 23.5 |
| model | 10 | 4.6-5.3 | 51 | 22, 33 |
| scan | 15 | | | ended 36 |
| encoder, flow (each the OpenROAD flow on two threads) | 1, 1 | | | ended 37, 38 |
| sim (three runs at once) | 1 | | | ended 41 |
| trip_settings (two sessions at once) | 2 | 10.9-11.1 | 44 | 36, 47.5 |
| array, latch (22), clkgen, settle, th_acq, th_hd3_120, bias | 40 | 0.0-2.2 | 37 | 37, 46 |

The run ended with trip_settings, dispatched last among the long runs, 47.5 minutes in; the converter's sign-off run
took 2,848 s, inside the issue's hour on this machine. On the machine of the run on 23c7683 (about 2.7 x slower a
period) the same work would take some two hours: that estimate, not a run, is all this round has of it.

The clean-clone CI run on 3613a98 (the sim post's latency check mended; the same benches) gave the same figures and took
2,569 s (`make test` exit 0; the converter's sign-off run 2,566 s, the project tests 1,564 s beside it).

After the review's mend (134e868: the model bench's settle block run on the settle bench's own deck, 0.2 ns step
bound, no bypass), the clean-clone CI run took 2,662 s (`make test` exit 0; the converter's sign-off run 2,660 s), with
two `make model` runs on clean clones sharing the machine for its first ten minutes.

## This round: the sign-off run on the extraction, and its cost in clocked periods

The architecture (section "Benches") asks for the sign-off run's cost also as a figure no machine moves: the clocked
periods of fosca_core that a whole `signoff run signoff/fosca_flash.toml` simulates. Every bench that simulates
fosca_core now prints its own as `periods`, counted from what it ran (the 400 ns idle start before the clock is not
counted; netlist expansion and the idle start are in each run's time, so a short run's seconds a period are high):

| bench | periods of one run, as the bench counts them | one run |
|---|---|---|
| trip | clocked samples of its one session: warm-up, the model's block runs and the search (benches/trip.py) | 143-184 (CI on e73d7b1) |
| trip_settings | the two trip sessions' periods, summed | 402, 403 (tt samples 1 and 2, work tree of the round before) |
| settle | its deck's transient after the clock's start: 4 warm-up samples and 19 levels of two | 42 |
| taps | its deck's clocked transient after the clock's start: five levels, 10 + 4 x 12 periods (its second transient, the idle start to 1200 ns with the clock held low, has no clocked period; its time is in the run's) | 58 |
| ends | its deck's transient after the clock's start: 4 warm-up samples, 10 levels at each end, one unread period after the jump between the ends, to 2.3 ns past the last clk rise | 24.575 |
| model | the core session's periods (blocks.core_blocks returns them) and the settle block's deck (4 + 2 x 7); the loaded T/H's 71 periods hold no fosca_core and are printed apart (th_periods) | 52 + 18 = 70 (below) |
| scan | (end of fosca_core's clock - clock start) / period = (439 - 400) / 4 ns; (562 - 400) / 4 ns = 40.5 before 147db5c (below) | 9.75 |
| sim | its three runs' transients after the clock's start: 79 + 79 + 83 | 241 |

scripts/cost_table.py reads a sign-off run's folder (build/signoff/fosca_flash/spec/BENCH/POINT/: command.log of a
command bench, run.log of a deck, and spec/values.csv once the run has ended) and prints per bench the runs, their
clocked periods, minutes a run (from the seconds the bench printed, ngspice's `rusage` in a deck's log, or else the
run folder's file times), threads at once and core-minutes; and for the whole run its periods, core-minutes and
seconds a period (the core-seconds of the fosca_core runs over their periods). It exits 1 when a run that simulates
fosca_core printed no periods. Runs a whole sign-off run holds: trip 33 (10 seeds x 3 corners and 3 with no
mismatch), trip_settings 2, model 10, settle 3, scan 15, sim 1. With the counts above that is, by estimate and not
from a run, about 7,200-8,600 periods (trip 4,700-6,100 of them, trip_settings about 800, model 700-780, scan 608 (146 since 147db5c),
sim 241, settle 126); the CI run's own table from the script is the figure.

First runs on the extraction, on this machine (work tree, the benches as committed in 8a90529; `make layout`, then
`signoff sim signoff/fosca_flash.toml BENCH --corner tt`, no mismatch, one thread a run, at most two of mine at once),
beside the same benches with `--schematic` run just after on the same code:

| run | periods | time (ngspice run) | seconds a period | machine | figure |
|---|---|---|---|---|---|
| settle, extraction | 42 | 226.9 s (signoff sim: 235.8 s) | 5.40 | with scan beside it and one to two other workers' trip sessions (load average 0.5 at start, 3.6 at end) | settle_err 0.0746 LSB |
| settle, schematic | 42 | 149.8 s (151.0 s) | 3.57 | with scan beside it and two other workers' trip sessions (load average 2.7 at start, 4.5 at end) | settle_err 0.1439 LSB, as before |
| scan vid = 0.12, extraction | 40.5 | 198.9 s elapsed, 195.0 s analysis (207.6 s) | 4.91 | beside settle's extraction run, the same two trip sessions (load average 0.5, 3.9) | bits_differ 0, code_error 0 |
| scan vid = 0.12, schematic | 40.5 | 189.7 s elapsed, 185.3 s analysis (190.7 s) | 4.68 | beside settle's schematic run, the same two trip sessions, and another worker's scan for its last 40 s (load average 2.7, 3.9) | bits_differ 0, code_error 0 |
| sim, extraction, its three runs held to two cores (`taskset -c 0,1`) | 241 (79 + 79 + 83) | 864.3 s (the runs ended 838, 863 and 861 s after the start; signoff sim 875.1 s) | 7.2 core-seconds (2 cores x 864.3 s / 241) | four to seven other workers' runs on the other cores (load average 3.4 at start, 7.6 at end) | missing_codes 0, power_mw 17.45, sndr_db 32.48 |
| model, extraction, `--samples 0` | 70 (core 52, settle block 18) | 593.7 s: core session 209.2, T/H 234.4, settle block 128.9, noise 5.3, Icarus 16.0 | 8.48 (the core session alone 4.0) | alone of mine; one to four other workers' runs (a scan, then four trip sessions; load average 2.5 at start, 4.1 at end) | sndr_120mhz_db 31.23 |

So on the extraction a clocked period of the settle deck (0.2 ns step bound, no bypass) costs 1.51 x the schematic's
and one of the scan deck (bypass, 4 ns bound) 1.05 x; one run each, on a machine shared as the table says. The
model bench at tt with no mismatch on the extraction took 9.9 minutes against the architecture's 4 a sample (293-297 s a
sample at ss on the schematic, the round before, with the settle block then a copy with bypass); its T/H block alone
took 3.9 minutes (103-106 s then). The sign-off's model runs (ss, 10 seeds) were not run here.
The sim bench held to two cores is no cost figure of the sign-off's three-core run (scripts/cost_table.py counts it
at three threads, 43.2 core-minutes, where it had two: 28.8); the round before, on the schematic and three cores, it
took 270 s (3.4 core-seconds a period). The settle figure moved from 0.1439 LSB (schematic) to 0.0746 LSB on the extraction in these two runs of the same
code.


### The trip bench on the extraction, and the confirmed search (design review D4) that did not fit

Work-tree runs at tt (`signoff sim signoff/fosca_flash.toml trip --corner tt --samples 0` and `--samples 2`), one
thread a run, beside up to eight other runs (load average 5-8); the commit is the code each used
(docs/failures.md, sixth round):

| run | periods | seconds | seconds a period |
|---|---|---|---|
| the landed search, balanced sources, schematic array, no mismatch | 160 | 393.6 | 2.46 |
| the same on the extraction, side by side with it | 148 | 574.7 | 3.88 |
| confirmed search, offsets to 4 mV (8a4b596), no mismatch and samples 1, 2 | 238, 243, 245 | 1,017, 962, 969 | 4.0-4.3 |
| its attempts 2-3 (7887ebe, cb4a7fb), samples 1, 2 | 272-290 | 1,158-1,299 | 4.3-4.5 |
| 7887ebe at reltol 1e-4 without bypass (D6), no mismatch | 253 | 2,264 | 8.9 |

A clocked period on the extraction costs 1.58 x the schematic's (the two runs side by side). By estimate (not a run),
from the clean-clone CI run on ba553ca below (the landed search, 137-186 periods a sample; 6,620 s): the confirmed
search at about 1.6 x the periods, with the model bench's block runs and trip_settings grown alike, would add some 400
wall core-minutes to its 955, about 165 minutes of 8 cores: past CI's two hours. The sign-off keeps the landed search.

A reduced extraction (branch work of this round, not merged): Magic's extraction with its couplings under 0.3 fF
between signal nets split to ground at both nodes, through signoff's own `extracted` key, which accepted it ("Circuits
match uniquely"; a copy with one tail finger changed was refused). The settle deck run directly in ngspice, two at a
time at tt: 0.89 x Magic's netlist a Newton iteration with the same iterations and time points; settle_err 0.0642
against 0.0812 LSB, single latches' readings moved by up to 0.074 LSB; the array bench 75-103 s a run on either. An
11 % saving did not change what fits in CI's time, and a netlist that moves a row's latch readings that much is no
stand-in for Magic's, so it was not taken.

### The clean-clone CI run on ba553ca (the converter on the extraction)

`bash .ci/run` on a clean clone of ba553ca (empty HOME, CI=true, no standard input, 8 cores): `make test` exit 2 after
6,620 s, the converter's sign-off run 6,618 s (SIGNOFF FAIL only by the stale settle row of signoff/pending: README),
the drawn array's run SIGNOFF PASS beside it, the project tests (131 passed) 3,365 s beside it at nice 5. For its first
69 minutes a `nice -n 19` run of the specification's commands on another clone shared the machine (`make lvs` took
902 s there). `python3 scripts/cost_table.py build/signoff/fosca_flash` on that run's folder (generated; its minutes
are wall minutes on a machine loaded to 10-12 runs on 8 cores, so its core-minutes count waiting as work):

| bench | runs | clocked periods of fosca_core | minutes a run | threads | core-minutes | s a period | time from |
|---|---|---|---|---|---|---|---|
| array | 3 | - | 3.1-3.9 | 1 | 10.3 | - | files |
| bias | 3 | - | 0.0 | 1 | 0.0 | - | files |
| clkgen | 3 | - | 0.2 | 1 | 0.6 | - | files |
| encoder | 1 | - | 4.2 | 2 | 8.3 | - | files |
| flow | 1 | - | 4.2 | 2 | 8.5 | - | files |
| latch | 22 | - | 0.6-1.1 | 1 | 17.2 | - | files |
| model | 10 | 780.0 | 11.8-13.1 | 1 | 124.6 | 9.59 | bench_seconds |
| noise | 2 | - | 0.1-0.2 | 1 | 0.3 | - | files |
| scan | 15 | 607.5 | 4.3-9.2 | 1 | 90.2 | 8.91 | rusage |
| settle | 3 | 126.0 | 5.4-5.8 | 1 | 17.0 | 8.10 | sim_seconds |
| sim | 1 | 241.0 | 17.1 | 3 | 51.4 | 12.80 | sim_seconds |
| th_acq | 3 | - | 0.8-1.0 | 1 | 2.7 | - | files |
| th_hd3 | 3 | - | 6.5-9.9 | 1 | 26.2 | - | files |
| th_hd3_120 | 3 | - | 5.4-6.5 | 1 | 18.1 | - | files |
| trip | 33 | 5257.0 | 11.2-20.7 | 1 | 483.1 | 5.51 | sim_seconds |
| trip_settings | 2 | 785.0 | 23.5-24.8 | 2 | 96.8 | 7.40 | bench_seconds |

periods = 7796.5
core_minutes = 955.4
core_minutes_fosca_core = 863.1
seconds_a_period = 6.64

The trip runs were dispatched first (the specification's rows' order); the three runs with no mismatch (rows trip_sys,
trip_sys_inl) and trip_settings came with the project's rows about 85 minutes in and ended the run (trip_settings
23.5-24.8 min, two sessions each). 7,797 clocked periods of fosca_core in all (trip 5,257 of them), about 6.6 s a
period of wall time at that load. Against the issue's hour: missed; against CI's two hours the margin is about ten
minutes. What would bring it down, by the figures above: the trip runs are half the run's work (483 of 955
core-minutes), and the confirmed search that design review D4 asks for would add half as much again to them; a
cheaper clocked period (the reduced extraction: 0.89 x) or fewer clocked periods a sample are the levers, and both
were tried this round without enough gain (above).

## This round: the scan bench's clock, and the order of the project's rows

Since 147db5c the scan bench clocks fosca_core only up to its capture edge: its clock stops low 3 ns after E9, while
the encoder's clock runs on for the 31 shift edges, which read only the encoder's scan register, frozen at E9 (header
of the scan bench). A scan run simulates 9.75 clocked periods of fosca_core in place of 40.5; the 15 runs of a sign-off
run 146 in place of 608. `make scan VIN=0.12` at tt on the work tree of 147db5c, beside three trip sessions (load
average about 4 on 8 cores): bits_differ 0, code_error 0, ones 20; ngspice 104.4 s elapsed, 99.5 s of analysis,
against 198.9 s for the full clock in the run on the extraction above. Signoff dispatches rows in the order of the
configuration (the locked rows first); the long project rows (trip_settings, trip_sys, trip_sys_inl, trip_periods,
settle) now come first among the project's rows, so they no longer start last and end the run, as trip_settings did
in the CI run on ba553ca (dispatched about 85 minutes in).

The machine of this round (after a restart; 8 cores) ran the trip bench at tt on the work tree of 274f6cc, three
sessions at once with the scan run above (`signoff sim signoff/fosca_flash.toml trip --corner tt --samples 2`):

| run | periods (warm-up, block runs, search) | seconds | seconds a period | dnl / inl (LSB) | model_dnl_error (LSB) |
|---|---|---|---|---|---|
| no mismatch | 148 (3, 49, 92) | 766 | 5.2 | 0.0919 / 0.0906 | 0.1960 |
| sample 1 | 152 (3, 50, 95) | 802 | 5.3 | 0.1278 / 0.1851 | 0.2087 |
| sample 2 | 158 (3, 53, 99) | 825 | 5.2 | 0.1926 / 0.2778 | 0.3973 |

Its `rusage` for the run with no mismatch: 17,744 accepted and 6,335 rejected time points (120 and 43 a period),
115,000 Newton iterations; of 738 s of analysis, 536 s loading the device models, 94 s factoring and 24 s solving.
Device evaluation is the cost of a period, so fewer devices simulated, or fewer time points a period, would move it;
the bench's numerics were not changed this round (design review D6 asks that a change of them be compared trip point
by trip point, which was not run). The same session's log holds one "Too many iterations without convergence" with
"tran simulation interrupted" at its 95th stop (t about 402 ns, two periods into the clock); the bench resumed and
ended normally, and the bench's failure pattern does not catch that message (noted, not changed this round).

By the counts of the CI run on ba553ca with the scan runs' 462 periods fewer, a sign-off run simulates about 7,335
clocked periods of fosca_core; at the 4.1 s a period that the review measured for the extraction with eight runs on 8
cores, that is about 500 core-minutes of fosca_core alone, past an hour of 8 cores before the other benches and the
project's tests. The clean-clone CI run's own figures are the ones that count (README and below).

## The taps bench (design review D1)

benches/taps.sp (a deck and benches/taps_post.py) at tt on the array's extraction, work tree of d366c16, `signoff sim
signoff/fosca_flash.toml taps --corner tt` beside one other run of mine (load average 3-5 on 8 cores): 58
clocked periods, ngspice 277 s for the clocked transient (0.2 ns step bound, reltol 5e-4, no bypass option: 4.8 s a period
with its 400 ns idle start) and 55 s for the idle one, 332 s in all (`rusage`); 5 min 41 s for the whole `signoff
sim`. Three corners add about 17 minutes of one core to a sign-off run.
## This round: the ends bench (design review D2)

The ends bench (benches/ends.py, 1c401ea; no row judges it yet, docs/failures.md: fosca_core at DC levels, the settle
deck's numerics, one batch ngspice run a corner, no mismatch): 24.575 clocked periods a run; at three corners it
would add about 74 periods to a sign-off run if a row took it (the sign-off runs the benches its rows name: the CI
run on ba553ca ran no sigma or th_span bench). `signoff sim signoff/fosca_flash.toml ends --corner tt` on the work tree of
1c401ea, on the extraction, after `make layout`, with one other worker's runs on the machine (load average 2.0 at
start): 108.8 s of ngspice (sim_seconds), 117.0 s for signoff sim, 4.4 s a period with the 400 ns idle start in it.


### The clean-clone CI run on a7a5348

`bash .ci/run` on a clean clone of a7a5348 (empty HOME, CI=true, no standard input, 8 cores, nothing else of mine on
the machine): `make test` exit 0 after 4,686 s (78.1 minutes); the converter's sign-off run SIGNOFF OPEN after
4,683 s, the drawn array's run SIGNOFF PASS beside it, the project tests (151 passed) 2,538 s beside it at nice 5.
`python3 scripts/cost_table.py build/signoff/fosca_flash` on that run's folder (generated; wall minutes on a machine
loaded to 8-12 runs, so its core-minutes count waiting as work):

| bench | runs | clocked periods of fosca_core | minutes a run | threads | core-minutes | s a period | time from |
|---|---|---|---|---|---|---|---|
| array | 3 | - | 1.0 | 1 | 3.0 | - | files |
| bias | 3 | - | 0.0 | 1 | 0.0 | - | files |
| clkgen | 3 | - | 0.1 | 1 | 0.4 | - | files |
| encoder | 1 | - | 4.2 | 2 | 8.4 | - | files |
| flow | 1 | - | 4.6 | 2 | 9.2 | - | files |
| latch | 22 | - | 0.5-0.6 | 1 | 11.9 | - | files |
| model | 10 | 780.0 | 9.1-12.1 | 1 | 100.9 | 7.76 | bench_seconds |
| noise | 2 | - | 0.1 | 1 | 0.2 | - | files |
| scan | 15 | 146.2 | 1.0-1.8 | 1 | 21.1 | 8.66 | rusage |
| settle | 3 | 126.0 | 4.2-6.2 | 1 | 15.9 | 7.59 | sim_seconds |
| sim | 1 | 241.0 | 13.4 | 3 | 40.2 | 10.00 | sim_seconds |
| taps | 3 | 174.0 | 4.7-6.0 | 1 | 16.5 | 5.70 | rusage |
| th_acq | 3 | - | 0.6-0.7 | 1 | 1.9 | - | files |
| th_hd3 | 3 | - | 5.1-5.5 | 1 | 16.1 | - | files |
| th_hd3_120 | 3 | - | 3.9-4.5 | 1 | 12.7 | - | files |
| trip | 33 | 5257.0 | 8.0-14.0 | 1 | 342.7 | 3.91 | sim_seconds |
| trip_settings | 2 | 785.0 | 18.3-19.1 | 2 | 74.8 | 5.72 | bench_seconds |

periods = 7509.2
core_minutes = 676.2
core_minutes_fosca_core = 612.1
seconds_a_period = 4.89

Against the run on ba553ca (7,797 periods, 955 core-minutes, 6,620 s): the scan runs' 146 periods in place of 608
(147db5c), the taps bench's 174 added, and the trip, trip_settings, model, settle and sim benches' periods the same to
the period (5,257 for trip: the trip bench is deterministic on one circuit). The runs' last files, in minutes after
the array was drawn: trip 71.7 (its three runs with no mismatch, rows trip_sys and trip_sys_inl, last among them),
trip_settings 73.4, taps 73.4, th_hd3_120 78.1 (the last row's bench, dispatched 73.6 minutes in). Against the
issue's hour: missed by 18 minutes. The trip runs are half the work (343 of 676 core-minutes) and were dispatched from
the start; at about 150 periods a sample, 33 samples and 3.9 s a period under this load they hold some 43 minutes of
8 cores by themselves, and the model bench's ten samples (101 core-minutes) and trip_settings (75) most of the rest.
What would bring it under the hour is fewer clocked periods of the trip runs or a cheaper period: the levers tried are
in the sections above (the reduced extraction, 0.89 x; the confirmed search, 1.6 x the periods) and neither was taken.

### The clean-clone CI run on 7828c9f

`bash .ci/run` on a clean clone of 7828c9f (empty HOME, CI=true, no standard input, 8 cores, nothing else of mine on
the machine), run again because a commit after the run on a7a5348 changed the Makefile (matplotlib's cache in
build/): `make test` exit 0 after 3,823 s (63.7 minutes); SIGNOFF OPEN after 3,821 s with the same nine failing rows,
each under its row of signoff/pending; the drawn array's run SIGNOFF PASS; 151 project tests passed in 2,133 s beside
it. The same 7,509.2 clocked periods (every bench's count equal to the run on a7a5348), but 556 wall core-minutes
against 676 and 4.00 s a period against 4.89: the trip runs took 2.95 s a period against 3.91 on the same machine and
load of the sign-off's own runs, a spread of the machine that no setting of the project moved. Last files, minutes
after the array was drawn: model 49.1, trip 57.4, trip_settings 59.2, taps 60.0, th_hd3_120 63.7. Against the
issue's hour: missed by 3.7 minutes in this run and by 18 in the run before it, on the same work.

## This round: the project rows' order, and the clean-clone CI run on 4dd2e49

Since b4acc72 the T/H's project rows (th_hd3_120, th_acq, th_acq_end) come right after the long project rows in
signoff/fosca_flash.toml, so their runs (about 4 minutes each for th_hd3_120) no longer start last: in the CI run on
7828c9f th_hd3_120's three runs were dispatched 59.8 minutes in and ended the run at 63.7. Since 05b16f4 `make test`
prints pytest's twelve longest tests. The ends_held bench (row array_end since 8f67c47) adds three runs of about
25 clocked periods; scripts/cost_table.py lists it without periods (its deck holds the chain's cells in place of the
fosca_core instance that the script looks for), which this round did not change.

`bash .ci/run` on a clean clone of 4dd2e49 (the ends redrawn and the neutralising MIMs; empty HOME, CI=true, no
standard input, 8 cores, nothing else of mine on the machine): `make test` exit 2 after 4,195 s (69.9 minutes);
SIGNOFF FAIL (scan_code, missing_codes, and the sim bench's post stopped: docs/failures.md, "The redraw and the
neutralisation in the clean-clone CI run, reverted"); the drawn array's run SIGNOFF PASS; 152 project tests passed in
2,223 s beside it, of which 1,880 s the planted R6 trip run (its one trip session at nice 5) and under 52 s each of
the others. `python3 scripts/cost_table.py build/signoff/fosca_flash` on that run (generated; it exits 1 on this run
because the sim bench's stopped post printed no periods):

| bench | runs | clocked periods of fosca_core | minutes a run | threads | core-minutes | s a period | time from |
|---|---|---|---|---|---|---|---|
| array | 3 | - | 0.9-1.0 | 1 | 2.9 | - | files |
| bias | 3 | - | 0.0 | 1 | 0.0 | - | files |
| clkgen | 3 | - | 0.1 | 1 | 0.4 | - | files |
| encoder | 1 | - | 3.4 | 2 | 6.8 | - | files |
| ends_held | 3 | - | 1.9-2.1 | 1 | 6.0 | - | sim_seconds |
| flow | 1 | - | 3.8 | 2 | 7.6 | - | files |
| latch | 22 | - | 0.5-0.6 | 1 | 11.3 | - | files |
| model | 10 | 779.0 | 7.9-10.4 | 1 | 85.7 | 6.60 | bench_seconds |
| noise | 2 | - | 0.1 | 1 | 0.2 | - | files |
| scan | 15 | 146.2 | 0.9-1.4 | 1 | 16.8 | 6.88 | rusage |
| settle | 3 | 126.0 | 4.0-5.2 | 1 | 14.4 | 6.84 | sim_seconds |
| sim | 1 | nan | 11.5 | 3 | 34.6 | nan | files |
| taps | 3 | 174.0 | 5.7-6.3 | 1 | 18.0 | 6.19 | rusage |
| th_acq | 3 | - | 0.6-0.7 | 1 | 1.9 | - | files |
| th_hd3 | 3 | - | 4.5-4.9 | 1 | 14.2 | - | files |
| th_hd3_120 | 3 | - | 3.7-4.1 | 1 | 11.8 | - | files |
| trip | 33 | 5005.0 | 8.0-12.8 | 1 | 322.6 | 3.87 | sim_seconds |
| trip_settings | 2 | 705.0 | 15.4-16.2 | 2 | 63.2 | 5.37 | bench_seconds |

core_minutes = 618.3 (fosca_core's benches 555.2). The trip runs took 5,005 periods (the neutralised chain needed
fewer search periods) at 3.87 s a period, against 2.95 in the run on 7828c9f: 323 core-minutes against 259. Last
files, minutes after the CI run's start: trip's 30 seeded runs 38.4, model 54.6, sim 60.0, trip 65.1 (its three runs
with no mismatch), trip_settings 65.7, th_hd3_120 68.9, latch 69.9: the T/H's rows no longer end the run alone, and
the run's last 4 minutes hold the short rows. Against the issue's hour: missed by 10 minutes. What sets it is the
trip work (the 33 trip sessions and trip_settings' four, 386 of 618 core-minutes) and, in this run, 1.3 x the seconds
a trip period of the run on 7828c9f on the same machine; the project rows' trip runs and trip_settings cannot be
dispatched before the locked rows' runs. The planted R6 test's trip session (nice 5, 31 minutes) shares the cores
throughout.

The clean-clone CI run on aec4880 (the circuit of 7828c9f again, with the rows' order, ends_held and the Makefile
changes of this round; same conditions): `make test` exit 0 after 3,651 s (60.9 minutes), SIGNOFF OPEN with the
nine rows of signoff/pending failing and no other (checked on its report.json), the drawn array's run SIGNOFF PASS,
152 project tests passed in 2,090 s beside it; HOME left empty. scripts/cost_table.py on it: 7,509.2 clocked periods
(every bench's count as in the runs on a7a5348 and 7828c9f), 545.7 wall core-minutes (fosca_core's benches 487.7),
3.90 s a period. Against the issue's hour: missed by 0.9 minutes.

## This round: the clock schedule over the range, and the clean-clone CI run on fabe5ba

New runs in the sign-off: the clkgen bench at 36 conditions (tt, ss, ff x 1.71, 1.8, 1.89 V x -40, 27, 55, 85 C;
about 20 s each), the sim_sine bench at ss 1.71 V 85 C (83 clocked periods, one thread), and the settle bench at
reltol 1e-4 with a 50 ps step bound (about twice its earlier run time in the CI run, 8.3-10.2 minutes a run).

`bash .ci/run` on a clean clone of fabe5ba (empty HOME, CI=true, no standard input, 8 cores, nothing else of mine on
the machine): `make test` exit 2 after 4,549 s (75.8 minutes), SIGNOFF FAIL on missing_codes alone (design
failures, "The clock schedule when warm"); the drawn array SIGNOFF PASS; 157 project tests passed in 2,095 s beside
it. `python3 scripts/cost_table.py build/signoff/fosca_flash` on that run (generated):

| bench | runs | clocked periods of fosca_core | minutes a run | threads | core-minutes | s a period | time from |
|---|---|---|---|---|---|---|---|
| array | 3 | - | 1.2-1.5 | 1 | 4.1 | - | files |
| bias | 3 | - | 0.0 | 1 | 0.0 | - | files |
| clkgen | 36 | - | 0.3-0.4 | 1 | 14.1 | - | files |
| encoder | 1 | - | 4.0 | 2 | 7.9 | - | files |
| ends_held | 3 | - | 2.6-2.8 | 1 | 8.1 | - | sim_seconds |
| flow | 1 | - | 4.4 | 2 | 8.9 | - | files |
| latch | 22 | - | 0.5-0.7 | 1 | 12.1 | - | files |
| model | 10 | 675.0 | 7.7-15.6 | 1 | 96.2 | 8.55 | bench_seconds |
| noise | 2 | - | 0.1 | 1 | 0.2 | - | files |
| scan | 15 | 146.2 | 1.1-1.6 | 1 | 19.5 | 8.00 | rusage |
| settle | 3 | 126.0 | 8.3-10.2 | 1 | 28.8 | 13.69 | sim_seconds |
| sim | 1 | 241.0 | 14.9 | 3 | 44.6 | 11.10 | sim_seconds |
| sim_sine | 1 | 83.0 | 10.6 | 1 | 10.6 | 7.68 | sim_seconds |
| taps | 3 | 174.0 | 6.3-6.8 | 1 | 19.8 | 6.82 | rusage |
| th_acq | 3 | - | 0.9-1.0 | 1 | 2.9 | - | files |
| th_hd3 | 3 | - | 4.1-4.7 | 1 | 12.9 | - | files |
| th_hd3_120 | 3 | - | 5.5-6.7 | 1 | 18.0 | - | files |
| trip | 33 | 4789.0 | 6.7-17.2 | 1 | 289.7 | 3.63 | sim_seconds |
| trip_settings | 2 | 767.0 | 21.0-21.5 | 2 | 84.9 | 6.64 | bench_seconds |

7,001 clocked periods, 683.3 wall core-minutes (fosca_core's benches 594.0), 5.09 s a period. Against the run on
aec4880 (545.7 core-minutes, 60.9 minutes): the new runs add about 39 core-minutes (clkgen 14, settle 14 more,
sim_sine 11), and model, sim, scan and trip_settings ran 15-35 % slower a period on this machine in this run.

## The ends' room at ff: the clean-clone CI run on 9e0076f

No new runs: row end_room reads the trip bench's runs. `bash .ci/run` on a clean clone of 9e0076f (empty HOME,
CI=true, no standard input, 8 cores, nothing else of mine on the machine): `make test` exit 2 after 4,334 s (72.2
minutes), SIGNOFF FAIL on the model bench's ss sample 6 alone (design failures, "The ends' room at ff"); the drawn
array SIGNOFF PASS; 158 project tests passed in 2,102 s beside it. `python3 scripts/cost_table.py
build/signoff/fosca_flash` on that run: 629.7 wall core-minutes (fosca_core's benches 548.0), trip 299.3 over 33 runs
(3.77 s a period); its total of periods reads nan because the failed model run printed none. Against fabe5ba's
683.3: the same runs, settle, sim, taps and trip_settings 25-35 % faster a period on this machine in this run.
