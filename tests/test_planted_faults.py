"""Planted cases: a deliberate bug is patched into a copy of the project and one bench must catch it.

R6 (design review): a latch whose inputs are shorted never trips where its threshold is. One trip run at
tt, no mismatch, on the patched copy must print that latch's trip point as nan and count a missing code.
The clock schedule: a D2 chain too slow for the period at ss 1.71 V 85 C must miss row clock_period (clkgen bench).
"""
import os
import re
import shutil
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def copy_project(where):
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.split()
    for name in files:
        source = os.path.join(ROOT, name)
        if os.path.isfile(source):
            target = os.path.join(where, name)
            os.makedirs(os.path.dirname(target), exist_ok=True)
            shutil.copy2(source, target)
    return where


def apply(where, patch):
    subprocess.run(["patch", "-p1", "-i", os.path.join(ROOT, patch)], cwd=where, check=True, capture_output=True)


def figures(log_text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log_text):
        found[name] = value
    return found


def test_shorted_latch_shows_nan_and_missing_code(tmp_path):
    where = copy_project(str(tmp_path / "copy"))
    apply(where, "tests/faults/short_latch16_inputs.patch")
    # The sign-off simulates the drawn array's extraction: the copy draws its own (build/ is not copied).
    subprocess.run(["make", "layout"], cwd=where, check=True, capture_output=True, timeout=600)
    # The time-out is three hours: in `make test` this test runs at a lower priority beside the sign-off run, and its
    # trip run gets little of a core while the sign-off's own trip runs hold all of them (at nice 10 a clean-clone CI
    # run timed it out at 1 h).
    done = subprocess.run(["signoff", "sim", "signoff/fosca_flash.toml", "trip", "--corner", "tt", "--samples", "0"],
                          cwd=where, capture_output=True, text=True, timeout=10800)
    logs = []
    for top, _, names in os.walk(os.path.join(where, "build", "signoff")):
        logs += [os.path.join(top, n) for n in names if n == "command.log" and "trip" in top]
    assert logs, f"the trip bench left no command.log:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    with open(logs[0]) as f:
        values = figures(f.read())
    assert values.get("t16_mv") == "nan", f"t16_mv = {values.get('t16_mv')}"
    assert int(values["missing_codes"]) >= 1
    assert values["dnl_lsb"] == "nan"


def clkgen_at_slow_hot(where):
    """The clkgen bench at ss 1.71 V 85 C in a copy: (signoff's output, the post's figures)."""
    done = subprocess.run(["signoff", "sim", "signoff/fosca_flash.toml", "clkgen", "--corner", "ss", "--at", "temp=85",
                           "--at", "vdd=1.71"], cwd=where, capture_output=True, text=True, timeout=1800)
    logs = []
    for top, _, names in os.walk(os.path.join(where, "build", "signoff")):
        logs += [os.path.join(top, n) for n in names if n == "post.log" and "clkgen" in top]
    assert len(logs) == 1, f"the clkgen bench left {len(logs)} post.log:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    with open(logs[0]) as f:
        return done.stdout, figures(f.read())


def test_slow_d2_chain_misses_the_clock_period(tmp_path):
    """The clock schedule's planted case: chain B (D2) loaded more heavily (tests/faults/clkgen_slow_d2_chain.patch);
    at ss 1.71 V 85 C the bench, which reads every period, must find D1 + D2 + 0.9 ns over the period, and row
    clock_period must be missed. The same run on an unpatched copy meets it: the planted bug, not the copy, fails."""
    where = copy_project(str(tmp_path / "copy"))
    apply(where, "tests/faults/clkgen_slow_d2_chain.patch")
    out, values = clkgen_at_slow_hot(where)
    assert float(values["period_margin_ns"]) < 0, values
    assert re.search(r"(?m)^row clock_period, missed", out), out[-2000:]
    clean = copy_project(str(tmp_path / "clean"))
    out, values = clkgen_at_slow_hot(clean)
    assert re.search(r"(?m)^row clock_period, met", out), out[-2000:]
    assert re.search(r"(?m)^row clock_d2, met", out), out[-2000:]
    assert int(values["wrong_decisions"]) == 0 and float(values["period_margin_ns"]) > 0, values
