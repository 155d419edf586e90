# fosca-flash: simulation cost

Design review R5 asks for the sign-off run's cost from measured seconds per clock period. Every figure below
was measured on this machine (8 cores, one ngspice thread a run) with `signoff sim` runs of the benches at tt,
on the first-cut cells; the sum is checked against the sign-off run's own time in CI's log.

## Seconds per clock period of fosca_core

| setting | seconds a clock period (4 ns) | run that measured it |
|---|---|---|
| Sparse 1.3, step bound 20 ps | about 5 | a 16-period debugging transient of fosca_core at tt |
| KLU, step bound 0.2 ns (what the benches use) | 2.1 | the same transient, 4 and 14 periods, difference |
| idle: clock held low, 400 ns of supply ramp and bias settling | 9 s in all | the same transient, clock started at 400 ns |

The step bound does not bind once the clock runs (the steps are set by the truncation error: 0.2 ns and 1 ns
gave the same time); KLU does (three times faster). A loosened reltol (3e-3) halved the time again but was not
taken: the latches resolve millivolts at their inputs.

A .dc of the whole core is not an option: every point failed dynamic gmin stepping and took about 12 s
(11 points in 2 min 16 s), so the trip bench brackets with a slow transient ramp instead.

## Per bench and for a whole sign-off run

| bench | runs in a sign-off run | minutes a run (measured, tt) | core-minutes |
|---|---|---|---|
| trip (ramp pass, 3 clocked passes of 31 levels x 2 periods, up to 4 extension passes) | 30 (10 seeds x 3 corners) | 11.9 on average (8.5 to 14.4; 5.8 passes on average), the ten-seed trip run, 8 runs at once on 8 cores | 356 |
| scan (40 clocked periods, encoder cosimulated) | 15 (5 inputs x 3 corners) | 3.1 | 47 |
| sim (172 ramp and 72 sine periods, encoder cosimulated) | 1 | 16.7 | 17 |
| settle (36 clocked periods) | 3 | 1.8 | 6 |
| array (DC sweeps and a step transient) | 3 | about 6 (helper's run on a loaded machine) | 18 |
| latch (one latch, 20 seeds at tt) | 20 | about 0.7 | 14 |
| th_hd3, th_hd3_120, th_acq | 9 | 0.5-1.5 | 10 |
| noise, clkgen, bias | 2 + 3 + 3 | under 0.2 | 2 |
| project tests (pytest, beside the sign-off run; the planted case R6 is one trip run at tt) | 1 | 17 (24 tests, the clean-clone CI run) | 17 |
| **sum** | | | **about 500 (over 60 min on 8 cores)** |

The architecture's cost line is 480 core-minutes (60 minutes on 8 cores): this first cut is over it, and
the sign-off run takes longer than the hour (the clean-clone CI run of this cut: see the issue's note). The
trip bench is over its own budget of 200 clock periods a sample: three passes of 31 levels x 2 periods are
186 clocked periods, plus the ramp pass (its idle and ramp, about 1 min), 5 x 3 held periods, and the
extension passes for the trip points that leave their bracket (5.8 passes a run on average). A fourth full
pass would bring each trip point to +-0.015 LSB (now +-0.03 LSB, half the last interval) for about 2.5
minutes more a sample: left out. Ways back under the line, for the next issue: more warm-up periods (fewer
trip points leave their bracket, so fewer extension passes), a bracket centre that follows the clocked chain
better (more held levels in the ramp pass), and the array bench's settling transient, which the settle bench
now covers on the whole chain, taken out of the array bench.

The sign-off run's own time stands in CI's log (`ci: make test exit N after S s`).
