"""The trip bench's search (benches/trip.py) on a stand-in chain with known trip points, no simulation: its pass 0
returns bracket centres a known distance from the true trip points (and its 33 levels' decisions), and each clocked
reading is 1 above a latch's trip point and 0 below. The search must find every trip point to half its final interval
(TARGET / 2) in the passes the cost note counts (two when the held crossing is within STEP, three within twice it), never
print a wrong trip point when the centres are far off, and print a trip point it cannot bracket as nan, a missing
code."""
import contextlib
import io
import os
import random
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))


def half_interval_mv():
    import trip
    return trip.TARGET / 2 * 1e3


def search(tmp_path, seed, spread, stuck=None):
    os.environ.update(SIGNOFF_VDD="1.8", SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="unused", SIGNOFF_NETLIST="unused")
    import trip
    rnd = random.Random(seed)
    true = [(k - 15) * 0.025 + rnd.gauss(0, 0.0015) for k in range(31)]
    centres = [t + rnd.uniform(-spread, spread) for t in true]

    def decide(level):
        return [0.0 if i == stuck else (1.8 if level > true[i] else 0.0) for i in range(31)]

    coarse_levels = [(j - 16) * 0.025 for j in range(33)]
    trip.coarse_pass = lambda vdd: (centres, [0.0] * 31, [decide(v) for v in coarse_levels], coarse_levels, 0.0)
    passes = []

    def clocked(vdd, levels, number, periods, analog_rises=()):
        passes.append(len(levels))
        return {}, [decide(level) for level in levels], 0.0

    trip.clocked_pass = clocked
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        trip.main()
    values = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
    return true, values, passes


@pytest.mark.parametrize("seed", range(5))
@pytest.mark.parametrize("spread", [0.0024, 0.0049])
def test_every_trip_point_found(tmp_path, seed, spread):
    true, values, passes = search(tmp_path, seed, spread)
    assert values["missing_codes"] == "0" and values["unbracketed"] == "0"
    for k in range(31):
        assert abs(float(values[f"t{k + 1}_mv"]) - true[k] * 1e3) <= half_interval_mv() + 1e-9
    assert len(passes) <= (2 if spread <= 0.0025 else 3)


@pytest.mark.parametrize("seed", range(3))
def test_far_centres_give_no_wrong_trip_point(tmp_path, seed):
    """Centres up to 20 mV off: each trip point is either found to half its final interval or printed nan."""
    true, values, passes = search(tmp_path, seed, 0.02)
    for k in range(31):
        value = values[f"t{k + 1}_mv"]
        assert value == "nan" or abs(float(value) - true[k] * 1e3) <= half_interval_mv() + 1e-9
    if int(values["unbracketed"]) > 0:
        assert int(values["missing_codes"]) > 0 and values["dnl_lsb"] == "nan"


def test_stuck_latch_is_nan_and_missing(tmp_path):
    true, values, passes = search(tmp_path, 0, 0.0015, stuck=15)
    assert values["t16_mv"] == "nan"
    assert int(values["missing_codes"]) > 0 and values["dnl_lsb"] == "nan" and values["inl_lsb"] == "nan"


def test_a_large_step_gets_a_period_before_its_reading():
    import trip
    assert trip.periods_of([0.0, 0.01, 0.2, 0.21]) == [1, 1, 2, 1]
