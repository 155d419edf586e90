# fosca-flash: simulation cost

Design review R5 asks for the sign-off run's cost from measured costs. Figures below were measured on this machine
(8 cores, one ngspice thread a run); each names its run and how many other simulations shared the machine, since a
period costs more on a loaded machine. The clean-clone CI run's own time is the figure that counts (README).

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

| bench | runs in a sign-off run | measured (this round, work tree) |
|---|---|---|
| trip | 30 (10 seeds x 3 corners) | about 12.5 min a run at tt (above), more on a machine loaded as CI's is |
| scan | 15 (5 inputs x 3 corners) | 6.2 min at tt (bypass and 4 ns bound; 8.5 min before), six runs on 8 cores |
| sim | 1 | 35 min at tt (40.5 min before), six to eight runs on 8 cores |
| settle | 3 | about 5.5 min a run (tt, ss) at reltol 5e-4 |
| th_hd3, th_hd3_120 | 6 | 6 min a run at tt (th_hd3) |
| th_acq, noise, clkgen, bias, array | 3 + 2 + 3 + 3 + 3 | short (a few minutes each) |
| latch | 20 samples at tt + 2 | the latch alone: short |
| signoff/fosca_array.toml | drc, lvs, pex and the array bench on the extraction at 3 corners | beside the converter's run |
| project tests (pytest) | one trip run at tt (the planted case R6), the rest short | beside the converter's run |

Sum: trip about 30 x 12.5 = 375 core-minutes, scan 90, sim 35, settle 17, the T/H benches 36, the rest about 40, and
beside them the planted trip run and the drawn array's run (about 30): about 620 core-minutes, 78 minutes on 8 cores
at best and more with the machine loaded past its cores, as CI's run is (its time: README). That is over the
architecture's 480 core-minutes and the issue's hour. The
order of the runs is signoff's (the specification's rows first): the sim bench's one long run starts once the 30 trip
runs are under way and ends the run. Ways further down: one ngspice session a sample with the passes as `stop` and
`resume` of one transient (no idle start and no expansion a pass: about a tenth of a sample), a trip bench at reltol
1e-4 would cost about 1.7 x this one (its error: docs/failures.md), and the model's thresholds as the bracket once the
model exists (next issue).
