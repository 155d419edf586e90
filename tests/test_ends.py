"""The ends bench's own arithmetic (benches/ends.py) on synthetic readings (no simulation): a straight line's crossing
is found exactly with every pair agreeing, a bent line shows its bend as the pairs' disagreement, a crossing with fewer
than two levels on either side is nan (never a figure), and the schedule reads every level of both ends once, after
the warm-up and one unread period after the jump."""
import math
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ends  # noqa: E402


def test_straight_line_crossing_and_resolution():
    points = [(v, 3.7 * (v + 0.3712)) for v in ends.LEVELS_LO]
    x, gain, res = ends.crossing(points)
    assert abs(x + 0.3712) < 1e-12
    assert abs(gain - 3.7) < 1e-9
    assert res < 1e-12


def test_bent_line_shows_in_resolution():
    points = [(v, 3.7 * (v + 0.3712) + 20 * (v + 0.3712) ** 2) for v in ends.LEVELS_LO]
    x, _, res = ends.crossing(points)
    assert abs(x + 0.3712) < 1e-4
    assert res > 1e-5


def test_not_bracketed_is_nan():
    # crossing between the two lowest levels: one level below it
    points = [(v, 3.7 * (v + 0.395)) for v in ends.LEVELS_LO]
    assert all(math.isnan(f) for f in ends.crossing(points))
    points = [(v, 3.7 * (v + 0.2)) for v in ends.LEVELS_LO]   # no level above it
    assert all(math.isnan(f) for f in ends.crossing(points))


def test_schedule():
    samples = ends.schedule()
    read = [s for s in samples if s[1]]
    assert [s[0] for s in read] == ends.LEVELS_LO + ends.LEVELS_HI
    assert samples[:ends.WARMUP] == [(ends.LEVELS_LO[0], False, "warm-up")] * ends.WARMUP
    jump = ends.WARMUP + len(ends.LEVELS_LO)
    assert samples[jump] == (ends.LEVELS_HI[0], False, "after the jump")
    assert len(samples) <= 40


def test_held_core_cuts_the_th_from_the_array():
    """Mode held: the T/H stays with its outputs unloaded, hp/hn come from the ideal sample-and-hold of vid put on the
    ladder's line, and everything else of fosca_core is unchanged."""
    body, model = ends.held_core(1.8)
    core = open(os.path.join(ROOT, "cells", "fosca_core.spice")).read()
    assert ".subckt fosca_core_held vid vip vin" in body
    assert "xth vip vin phs phsb vbp thp thn vdd vss fosca_th" in body
    assert "xth vip vin phs phsb vbp hp hn vdd vss fosca_th" not in body
    assert "sshv vid vh phs 0 ends_idsw" in body and "vt=0.9000" in model
    assert "bshp hp 0 v = (v(r0)+v(r17))/2 + v(vh)/2*(v(r17)-v(r0))/0.425" in body
    kept = [line for line in core.split("\n") if line.startswith(("x", "v")) and not line.startswith("xth ")]
    assert all(line in body for line in kept)
