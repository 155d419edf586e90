"""The trip bench's search (benches/trip.py) on a stand-in chain with known trip points, no simulation: its ramp pass
returns bracket centres a known distance from the true trip points, and each clocked reading is 1 above a latch's trip
point and 0 below. The search must find every trip point to half its final interval (0.75 mV), in the passes the cost
note counts (three bisection passes and a probe of a bracket's unconfirmed end), and print a trip point it cannot
bracket as nan, a missing code."""
import contextlib
import io
import os
import random
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))


def search(tmp_path, seed, spread):
    os.environ.update(SIGNOFF_VDD="1.8", SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="unused", SIGNOFF_NETLIST="unused")
    import trip
    rnd = random.Random(seed)
    true = [(k - 15) * 0.025 + rnd.gauss(0, 0.0015) for k in range(31)]
    centres = [t + rnd.uniform(-spread, spread) for t in true]
    passes = []
    trip.ramp_pass = lambda vdd: (centres, centres, [0.0] * 31, 0.0)

    def clocked(vdd, levels, number, ppl):
        passes.append(len(levels))
        return [[1.8 if level > true[i] else 0.0 for i in range(31)] for level in levels], ppl * len(levels), 0.0

    trip.clocked_pass = clocked
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        trip.main()
    values = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
    return true, values, passes


@pytest.mark.parametrize("seed", range(5))
@pytest.mark.parametrize("spread", [0.003, 0.0055])
def test_every_trip_point_found(tmp_path, seed, spread):
    true, values, passes = search(tmp_path, seed, spread)
    assert values["missing_codes"] == "0" and values["unbracketed"] == "0"
    for k in range(31):
        assert abs(float(values[f"t{k + 1}_mv"]) - true[k] * 1e3) <= 0.75 + 1e-9
    assert len(passes) <= 4


def test_unbracketed_is_nan_and_missing(tmp_path):
    true, values, passes = search(tmp_path, 0, 0.02)
    assert int(values["missing_codes"]) > 0 and int(values["unbracketed"]) > 0
    assert values["dnl_lsb"] == "nan" and values["inl_lsb"] == "nan"
