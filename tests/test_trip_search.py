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
    settling after clock start), plus its series source; decision 1 above trip_k. With a series source the latch turns
    where its input differential is GAIN (trip_k - crossing_k + model_error_k): the latch offset the model's
    bisection finds, off by model_error_k from what the latch does at its trip point. stuck: that latch's inputs are
    shorted (differential 0, decision 0). A decision taken right after a level change of more than BIG_STEP is
    wrong (the chain's memory). late: the decisions of the sample just run, else of the one before."""
    GAIN = 3.8

    def __init__(self, trips, crossings, stuck=None, memory=0.0, model_error=None, source_slope=0.0):
        self.trips, self.crossings, self.stuck, self.memory = trips, crossings, stuck, memory
        self.source_slope = source_slope
        self.model_error = model_error or [0.0] * 31
        self.levels, self.vos = [], []

    def diff(self, m):
        level, vos = self.levels[m], self.vos[m]
        return [0.0 if k == self.stuck else
                max(-0.6, min(0.6, self.GAIN * (level - self.crossings[k]))) + self.memory * 0.5 ** m + vos[k]
                for k in range(31)]

    def decide(self, m):
        level, vos = self.levels[m], self.vos[m]
        after_step = m > 0 and abs(level - self.levels[m - 1]) > trip.BIG_STEP
        x = self.diff(m)
        out = []
        for k in range(31):
            if k == self.stuck:
                one = False
            elif any(vos):
                one = x[k] > (self.GAIN * (self.trips[k] - self.crossings[k] + self.model_error[k])
                              + self.source_slope * vos[k])
            else:
                one = level > self.trips[k]
            out.append(VDD if one != after_step else 0.0)
        return out

    def start(self, level):
        self.levels, self.vos = [level], [[0.0] * 31]
        return self.diff(0)

    def advance(self, level, analog=True, vos=None, late=False, pre=None):
        now = list(self.vos[-1])
        for k, v in (vos or {}).items():
            now[k - 1] = v
        if pre is not None:                  # the early reading: this level's differentials with the sources set so far
            self.levels.append(level)
            self.vos.append(now)
            early = self.diff(len(self.levels) - 1)
            self.levels.pop()
            self.vos.pop()
            latches, callback = pre
            for k, v in callback({k: early[k - 1] for k in latches}).items():
                now[k - 1] = v
        self.levels.append(level)
        self.vos.append(now)
        m = len(self.levels) - 1
        decided = m if late else m - 1
        return (self.diff(m) if analog else None), self.decide(decided), decided


def equations(params):
    """The model's thresholds from its equations (as model/fosca_adc.sv): crossing + offset / gain."""
    return [c + o / g for c, g, o in zip(params["crossing_v"], params["gain"], params["latch_offset_v"])]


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


def test_model_block_runs_on_the_stand_in():
    """The block runs find the stand-in's crossings and gains, and its latch offsets (GAIN (trip - crossing) at the
    latch) to half the bisection's final bracket plus the error of the series-source correction; with a latch whose
    offset moves by 0.2 of the series source, the calibration latches find that slope."""
    for slope in (0.0, 0.2):
        trips, standin = chain(3, -0.004, 0.001, trend=0.005, source_slope=slope)
        blocks = trip.blocks.core_blocks(standin, VDD)
        assert abs(blocks["source_slope"] - slope) < 0.03
        for k in range(31):
            assert abs(blocks["crossing_v"][k] - standin.crossings[k]) < 1e-6
            assert abs(blocks["gain"][k] - StandIn.GAIN) < 1e-6
            offset = StandIn.GAIN * (trips[k] - standin.crossings[k])
            # to half its final bracket (the width the bench prints) and the slope's error over its series source
            bound = blocks["offset_width_v"][k] / 2 + 0.03 * abs(blocks["offset_vos_v"][k]) + 1e-4
            assert abs(blocks["latch_offset_v"][k] - offset) <= bound
        levels = len(trip.blocks.plan())
        assert blocks["block_periods"] <= 1 + levels * trip.blocks.BISECT_LAST


@pytest.mark.parametrize("seed", range(3))
@pytest.mark.parametrize("error", [0.0, 0.001])
def test_search_from_the_model_thresholds(seed, error):
    """With the model's thresholds as the staircase (the stand-in's latches off the model by error rms, input-referred,
    and moving with the series source by 0.2 of it), every trip point is found to half its interval; the model's
    thresholds lie within the block runs' resolution of them; the two fingerprints agree. (The period budget is the
    trip_periods row's, on the transistors; this stand-in's spread of offsets is about twice the chain's.)"""
    rnd = random.Random(50 + seed)
    trips, standin = chain(seed, -0.004, 0.001, trend=0.005, model_error=[rnd.gauss(0, error) for _ in range(31)],
                           source_slope=0.2)
    result = trip.measure(standin, VDD, model=equations)
    params = result["params"]
    for k in range(31):
        assert abs(result["trips"][k] - trips[k]) <= half_interval() + 1e-12
        # half the offset's final bracket and the slope's error over its series source, through the gain
        bound = (params["offset_width_v"][k] / 2 + 0.03 * abs(params["offset_vos_v"][k])) / StandIn.GAIN
        assert abs(result["model_trips"][k] - trips[k]) <= bound + 4 * error + 1e-4
    assert all(abs(a - b) <= trip.FP_TOL for a, b in zip(result["fingerprint"], result["fingerprint2"]))


def test_end_crossing_beyond_the_staircase():
    """Latch 1's crossing below the staircase's lowest level (as at ff with no mismatch): found on the line through
    its two readings nearest zero."""
    trips, standin = chain(0, 0.009, 0.001)
    assert standin.crossings[0] < trip.blocks.ARRAY_LEVELS[0]
    blocks = trip.blocks.core_blocks(standin, VDD)
    assert abs(blocks["crossing_v"][0] - standin.crossings[0]) < 1e-6
    assert abs(blocks["gain"][0] - StandIn.GAIN) < 1e-6


def test_unmeasured_parameter_gives_no_model_threshold():
    """A latch whose block runs leave its offset unbracketed has a nan model threshold, never a made-up number."""
    trips, standin = chain(1, 0.0, 0.001, stuck=15)
    result = trip.measure(standin, VDD, model=equations)
    assert math.isnan(result["model_trips"][15])


def test_model_dnl_error():
    ideal = [(k - 15) * 0.025 for k in range(31)]
    error, _ = trip.model_dnl_error(ideal, ideal, True)
    assert error == 0
    moved = list(ideal)
    moved[10] += 0.0025                      # 0.1 LSB: codes 10 and 11 change width by -+0.1 LSB
    error, _ = trip.model_dnl_error(moved, ideal, True)
    assert abs(error - 0.1) < 1e-9
    assert math.isnan(trip.model_dnl_error(moved, ideal, False)[0])      # not one draw
    missing = list(ideal)
    missing[4] = math.nan
    assert math.isnan(trip.model_dnl_error(ideal, missing, True)[0])
