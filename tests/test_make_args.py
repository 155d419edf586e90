"""The Makefile refuses a wrong corner, a non-number or out-of-range VIN, TEMP or SEEDS with one line of
error and a non-zero exit, before any simulation (nothing under build/signoff is touched)."""
import os
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


@pytest.mark.parametrize("args, word", [
    (["sim", "CORNER=nokit"], "CORNER"),
    (["sim", "TEMP=hot"], "TEMP"),
    (["sim", "TEMP=150"], "TEMP"),
    (["scan", "VIN=abc"], "VIN"),
    (["scan", "VIN=0.7"], "VIN"),
    (["scan", "VIN=-0.51"], "VIN"),
    (["scan"], "VIN"),
    (["mc", "SEEDS=x"], "SEEDS"),
    (["mc", "SEEDS=1"], "SEEDS"),
    (["mc", "CORNER=TT"], "CORNER"),
    (["model", "CORNER=nokit"], "CORNER"),
    (["model", "CORNER="], "CORNER"),
])
def test_bad_arguments_are_refused(args, word):
    done = subprocess.run(["make", "-s", *args, "SIGNOFF_SIM=/nonexistent"], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode != 0
    errors = [line for line in done.stderr.splitlines() if line.startswith("error:")]
    assert len(errors) == 1 and word in errors[0] and "allowed" in errors[0], done.stderr
    assert "signoff sim" not in done.stdout
