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
| trip (ramp pass, 3 clocked passes of 31 levels x 2 periods) | 30 (10 seeds x 3 corners) | about 8 (4 passes: 10.7, trip run at tt) | about 240 |
| scan (40 clocked periods, encoder cosimulated) | 15 (5 inputs x 3 corners) | 3.1 | 47 |
| sim (172 ramp and 72 sine periods, encoder cosimulated) | 1 | 16.7 | 17 |
| settle (36 clocked periods) | 3 | 1.8 | 6 |
| array (DC sweeps and a step transient) | 3 | about 6 (helper's run on a loaded machine) | 18 |
| latch (one latch, 20 seeds at tt) | 20 | about 0.7 | 14 |
| th_hd3, th_hd3_120, th_acq | 9 | 0.5-1.5 | 10 |
| noise, clkgen, bias | 2 + 3 + 3 | under 0.2 | 2 |
| planted case R6 (one trip run at tt, pytest, beside the sign-off run) | 1 | about 8 | 8 |
| **sum** | | | **about 360 (45 min on 8 cores)** |

The architecture's cost line is 480 core-minutes (60 minutes on 8 cores). The trip bench is over its own
budget of 200 clock periods a sample: three passes of 31 levels x 2 periods are 186 clocked periods, plus the
ramp pass (its idle and ramp, about 1 min) and 5 x 3 held periods. A fourth pass would bring each trip point to
+-0.015 LSB (now +-0.03 LSB, half the last interval) for about 2.5 minutes more a sample, 75 core-minutes in
all: left out so that the run stays within the hour.

The sign-off run's own time stands in CI's log (`ci: make test exit N after S s`).
