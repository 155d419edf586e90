"""The trip bench's search (benches/trip.py, measure) on a stand-in chain with known trip points, no simulation.

The stand-in answers as the ngspice session does: start() and advance() return the new sample's latch-input
differentials (GAIN x (level - crossing), clipped) and the decisions of the sample before it (1 above a latch's
trip point). Its crossings miss the trip points by a common shift and a spread per latch, as the core's held
crossings miss its decided trip points. The search must find every trip point to half its final interval
(TARGET / 2) within the architecture's 150 periods, never print a wrong trip point when the crossings are far
off, print a latch it cannot bracket as nan (a missing code), take no reading right after a large step, and
measure its warm-up."""
import math
import os
import random
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import trip  # noqa: E402

VDD = 1.8


class StandIn:
    """Latch k: differential GAIN (v - crossing_k) clipped at +-0.6 V, plus memory * 0.5**n in sample n (the
    settling after clock start); decision 1 above trip_k. stuck: that latch's inputs are shorted (differential 0,
    decision 0). A decision taken right after a level change of more than BIG_STEP is wrong (the chain's memory)."""
    GAIN = 3.8

    def __init__(self, trips, crossings, stuck=None, memory=0.0):
        self.trips, self.crossings, self.stuck, self.memory = trips, crossings, stuck, memory
        self.levels = []

    def diff(self, level):
        n = len(self.levels) - 1
        return [0.0 if k == self.stuck else
                max(-0.6, min(0.6, self.GAIN * (level - self.crossings[k]))) + self.memory * 0.5 ** n
                for k in range(31)]

    def decide(self, m):
        level = self.levels[m]
        after_step = m > 0 and abs(level - self.levels[m - 1]) > trip.BIG_STEP
        out = []
        for k in range(31):
            one = k != self.stuck and level > self.trips[k]
            out.append(VDD if one != after_step else 0.0)
        return out

    def start(self, level):
        self.levels = [level]
        return self.diff(level)

    def advance(self, level, analog=True):
        self.levels.append(level)
        return (self.diff(level) if analog else None), self.decide(len(self.levels) - 2)


def chain(seed, shift, spread, trend=0.0, **kw):
    """Trip points 25.5 mV apart with 1.5 mV of mismatch; crossings that miss them by shift, a trend of +-trend
    from end to end, and a spread per latch."""
    rnd = random.Random(seed)
    trips = [(k - 15) * 0.0255 + rnd.gauss(0, 0.0015) for k in range(31)]
    crossings = [t - shift - trend * (k - 15) / 15 + rnd.gauss(0, spread) for k, t in enumerate(trips)]
    return trips, StandIn(trips, crossings, **kw)


def half_interval():
    return trip.TARGET / 2


@pytest.mark.parametrize("seed", range(4))
@pytest.mark.parametrize("shift", [0.0, -0.011, 0.006])
def test_every_trip_point_found_within_the_period_budget(seed, shift):
    trips, standin = chain(seed, shift, 0.001, trend=0.005)
    result = trip.measure(standin, VDD)
    assert result["unbracketed"] == 0 and result["undecided"] == 0 and result["inconsistent"] == 0
    for k in range(31):
        assert abs(result["trips"][k] - trips[k]) <= half_interval() + 1e-12
    assert result["periods"] <= 150


@pytest.mark.parametrize("seed", range(4))
@pytest.mark.parametrize("spread", [0.004, 0.01])
def test_far_crossings_give_no_wrong_trip_point(seed, spread):
    """Crossings 4 and 10 mV rms off at random: each trip point is found to half its interval, or nan."""
    trips, standin = chain(seed, 0.0, spread)
    result = trip.measure(standin, VDD)
    for k in range(31):
        value = result["trips"][k]
        assert math.isnan(value) or abs(value - trips[k]) <= half_interval() + 1e-12


def test_stuck_latch_is_nan_and_missing():
    trips, standin = chain(0, 0.0, 0.001, stuck=15)
    result = trip.measure(standin, VDD)
    assert math.isnan(result["trips"][15])
    figures = trip.adc_metrics.static_figures(result["trips"])
    assert figures["missing_codes"] > 0 and math.isnan(figures["dnl_lsb"]) and math.isnan(figures["inl_lsb"])


def test_warm_up_is_measured():
    """A chain that remembers its start for several samples is warmed up longer than one that does not."""
    _, quick = chain(1, 0.0, 0.001)
    _, slow = chain(1, 0.0, 0.001, memory=0.05)
    assert trip.measure(quick, VDD)["warmup"] == trip.WARMUP_MIN + 1
    slow_result = trip.measure(slow, VDD)
    assert slow_result["settled"] and slow_result["warmup"] >= 8      # 0.05 x 0.5**n < 0.5 mV / 2 from n = 7


def test_order_and_periods_a_level_do_not_move_a_trip_point(monkeypatch):
    """The C7 settings (descending order, two periods a level, warm-up doubled) on the same stand-in chain."""
    trips, standin = chain(2, -0.004, 0.001)
    base = trip.measure(standin, VDD)["trips"]
    monkeypatch.setattr(trip, "DESCENDING", True)
    monkeypatch.setattr(trip, "PPL", 2)
    monkeypatch.setattr(trip, "WARMUP_SCALE", 2)
    _, again = chain(2, -0.004, 0.001)
    other = trip.measure(again, VDD)["trips"]
    for k in range(31):
        assert abs(base[k] - trips[k]) <= half_interval() + 1e-12
        assert abs(other[k] - trips[k]) <= half_interval() + 1e-12
