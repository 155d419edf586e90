# fosca-flash: simulation cost

Design review R5 asks for the sign-off run's cost from measured costs. Figures below were measured on this machine
(8 cores, one ngspice thread a run); each names its run. The machine was often loaded beyond its cores while the
second cut was designed (several helpers' runs at once), so the per-period figures below are upper bounds; the
clean-clone sign-off run's own time is the figure that counts.

## Seconds per clock period of fosca_core

| setting | seconds a clock period (4 ns) | run that measured it |
|---|---|---|
| first cut, KLU, step bound 0.2 ns | 2.1 | first cut's debugging transient (idle machine) |
| second cut (equalisers, tap capacitors, ladder replica), schematic array | about 7 (load ~12 on 8 cores) | 60 periods at a fixed input, `signoff/dev_drift.toml` (not committed), 427 s with the 400 ns idle |
| second cut, extracted array (capacitance only) | about 12 (load ~12-16) | a trip sample's first pass in a clean-clone run: 33 periods and the idle in 6.8 min |

With the extraction the sign-off run would have passed CI's 120 minutes, so the converter's benches simulate the
schematic array (signoff/pending: extracted.converter).

## The trip bench

A sample is a ramp pass (the bracket) and clocked passes, each a new deck: three bisection passes of 31 levels at one
period a level, then extension passes (two periods a level) for the trip points whose bracket end was never read.
The work-tree trip runs with no mismatch (`signoff sim -j 3 --out build/v_trip signoff/fosca_flash.toml trip --corner
tt,ss,ff --samples 0`, extracted array, load ~12-16) took 7 passes at tt and ss, 36-39 minutes each: the ramp pass
about 6 min, each bisection pass about 5.5 min, each extension pass 3.5-5 min whatever its few levels (its deck's
expansion and its 400 ns of idle before the clock starts). The one-session search of design review C7 (one expansion a
sample) is not in the product: see docs/failures.md.

## Per bench and for a whole sign-off run

| bench | runs in a sign-off run | note |
|---|---|---|
| trip | 30 (10 seeds x 3 corners) + 3 with no mismatch (rows trip_sys) | the dominant cost |
| scan | 15 (5 inputs x 3 corners) | 40 clocked periods, encoder cosimulated |
| sim | 1 | 244 clocked periods, encoder cosimulated |
| settle | 3 | 142 clocked periods |
| th_hd3, th_hd3_120, th_acq | 9 | th_hd3_120 is the longest of the T/H benches |
| latch | 20 + 2 | one latch |
| array, clkgen, bias, noise | 3 + 3 + 3 + 2 | short |
| signoff/fosca_array.toml | drc, lvs, pex and the array bench on the extraction at 3 corners | beside the converter's run |
| project tests (pytest) | one trip run at tt (the planted case R6), the commands' test, the rest short | beside the converter's run |

## The sum, and what it means

The clean-clone CI run of this cut (its per-run logs; 10-11 simulations on 8 cores): trip samples took 19-26 min at tt
(4-7 passes) and 14-15 min at ss (3-4 passes). With the other benches at their work-tree costs (scan about 8 min a
run, sim about 50 min, th_hd3_120 about 13 min a run, settle about 8 min a run) the sign-off run sums to about
1,000 core-minutes: about two hours on 8 cores, over CI's 120 minutes and twice the architecture's 480 core-minutes.
That run was stopped before its end. What moved it: a clock period of the core costs about 2.5 times the first cut's
(12 periods of the core at tt with the 400 ns idle, loaded machine, signoff/dev_* configurations on edited copies of the
cells, not committed: 201 s as it stands, 172 s with the equalisers held off, 190 s without the tap capacitors; the rest
not located), and the
trip search's passes (each a new deck with its 400 ns idle). Ways back, for the next issue: the one-session search
started from a saved operating state rather than a supply ramp each pass, the model's thresholds as the bracket
(fewer passes), and locating the rest of the period's cost.
