"""The Makefile refuses a wrong corner, a non-number or out-of-range VIN, TEMP or SEEDS with one line of
error and a non-zero exit, before any simulation (nothing under build/signoff is touched); a corner means the same
conditions in every command."""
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
    (["model", "TEMP=hot"], "TEMP"),
    (["mc", "TEMP=-41"], "TEMP"),
    (["scan", "VIN=0.1", "TEMP=86"], "TEMP"),
    (["sim", "TEMP="], "TEMP"),
])
def test_bad_arguments_are_refused(args, word):
    done = subprocess.run(["make", "-s", *args, "SIGNOFF_SIM=/nonexistent"], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode != 0
    errors = [line for line in done.stderr.splitlines() if line.startswith("error:")]
    assert len(errors) == 1 and word in errors[0] and "allowed" in errors[0], done.stderr
    assert "signoff sim" not in done.stdout


# ------------------------------------------------------------------------------------------------------------
# A corner means the same conditions in every command (issue 12): with no TEMP, sim, mc, scan and model run at the
# corner's own temperature (signoff's corner, no --at temp); a TEMP given on make's command line reaches every one of
# them as --at temp=X; the commands that simulate nothing at a temperature of their own refuse it. `make -n` prints
# the commands without running them.
SIMULATING = {"sim": [], "mc": [], "scan": ["VIN=0.1"], "model": []}
BENCH = {"sim": "sim", "mc": "trip", "scan": "scan", "model": "model"}


def limits_corners():
    import tomllib
    with open(os.path.join(ROOT, "signoff", "fosca_flash.limits.toml"), "rb") as f:
        return {c["name"]: c["temp"] for c in tomllib.load(f)["corner"]}


def signoff_line(args, env=None):
    done = subprocess.run(["make", "-n", *args], cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env=env)
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if "scripts/follow.py" in line]
    assert len(lines) == 1, done.stdout
    return lines[0].split(" -- ", 1)[1].split(";")[0].rstrip(" \\")


@pytest.mark.parametrize("target", SIMULATING)
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_no_temp_runs_at_the_corners_own_temperature(target, corner):
    line = signoff_line([target, f"CORNER={corner}", *SIMULATING[target]])
    assert line.startswith(f"signoff sim signoff/fosca_flash.toml {BENCH[target]} --corner {corner}")
    assert "temp" not in line
    # the conditions the command states before it runs are the locked limits' corner
    said = subprocess.run(["python3", "scripts/check_args.py", "conditions", f"corner={corner}"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert said.returncode == 0 and f" {limits_corners()[corner]} C" in said.stdout, said.stdout


def test_the_corners_temperatures_are_the_specifications():
    assert limits_corners() == {"tt": 27, "ss": -40, "ff": 85}


@pytest.mark.parametrize("target", SIMULATING)
def test_given_temp_reaches_every_simulating_command(target):
    line = signoff_line([target, "CORNER=ss", "TEMP=85", *SIMULATING[target]])
    assert line.startswith(f"signoff sim signoff/fosca_flash.toml {BENCH[target]} --corner ss")
    assert line.endswith(" --at temp=85"), line


def test_temp_in_the_environment_is_not_read():
    """TEMP in the environment is many tools' temporary folder: it is not taken as a temperature, and a note says so."""
    env = dict(os.environ, TEMP="/tmp")
    assert "temp" not in signoff_line(["sim", "CORNER=ss"], env=env)
    done = subprocess.run(["make", "-n", "sim"], cwd=ROOT, capture_output=True, text=True, timeout=120, env=env)
    assert "TEMP in the environment" in done.stdout + done.stderr


@pytest.mark.parametrize("target", ["flow", "test", "signoff", "lvs", "layout", "pytest", "encoder-tb"])
def test_temp_is_refused_where_it_is_not_taken(target):
    done = subprocess.run(["make", "-s", target, "TEMP=27"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    errors = [line for line in done.stderr.splitlines() if line.startswith("error:")]
    assert len(errors) == 1 and "TEMP" in errors[0] and f"make {target}" in errors[0] and "allowed" in errors[0], \
        done.stderr
    assert done.stdout == ""
