"""The specification's commands, typed on a clean clone as a new user would (design review C6), each run up to its
first simulation or drawing step: there a stand-in for signoff (or Magic) records its arguments and stops the run.
Everything before that step is real (the encoder's Icarus build among it), so a command that breaks before it
simulates fails here; every command that simulates the converter draws the array first (Magic's stand-in). The
stand-ins do not judge the design; the real runs are CI's sign-off run."""
import os
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
# signoff's stand-in stops the run at the first simulation; Magic's records its call and leaves a placeholder GDS
# (not a layout) so that make goes on to the simulation that uses it.
STUB = {"signoff": """#!/bin/sh
echo "signoff $*" >> "{log}"
echo "stand-in: signoff reached" >&2
exit 97
""", "magic": """#!/bin/sh
echo "magic $*" >> "{log}"
mkdir -p build/layout && echo "placeholder written by the test's stand-in for Magic" > build/layout/fosca_array.gds
"""}


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    base = tmp_path_factory.mktemp("clone")
    work = base / "fosca-flash"
    subprocess.run(["git", "clone", "-q", ROOT, str(work)], check=True)
    stubs = base / "stubs"
    stubs.mkdir()
    log = base / "reached.log"
    for tool, text in STUB.items():
        path = stubs / tool
        path.write_text(text.replace("{log}", str(log)))
        path.chmod(0o755)
    return work, stubs, log


MAGIC = "magic -dnull -noconsole -rcfile"


@pytest.mark.parametrize("args, steps", [
    (["sim", "CORNER=ss"], [MAGIC, "signoff sim signoff/fosca_flash.toml sim --corner ss"]),
    (["sim", "CORNER=ss", "TEMP=-40"], [MAGIC, "signoff sim signoff/fosca_flash.toml sim --corner ss --at temp=-40"]),
    (["mc", "SEEDS=10"], [MAGIC, "signoff sim signoff/fosca_flash.toml trip --corner tt --samples 10"]),
    (["mc", "SEEDS=10", "CORNER=ff", "TEMP=27"],
     [MAGIC, "signoff sim signoff/fosca_flash.toml trip --corner ff --samples 10 --at temp=27"]),
    (["scan", "VIN=0.12"], [MAGIC, "signoff sim signoff/fosca_flash.toml scan --corner tt --at vid=0.12"]),
    (["model"], [MAGIC, "signoff sim signoff/fosca_flash.toml model --corner tt --samples 0"]),
    (["model", "CORNER=ss"], [MAGIC, "signoff sim signoff/fosca_flash.toml model --corner ss --samples 0"]),
    (["model", "CORNER=ss", "TEMP=85"],
     [MAGIC, "signoff sim signoff/fosca_flash.toml model --corner ss --samples 0 --at temp=85"]),
    (["layout"], [MAGIC]),
    (["lvs"], [MAGIC, "signoff run signoff/fosca_array.toml --only drc,lvs,pex"]),
])
def test_command_reaches_its_first_step(clone, args, steps):
    work, stubs, log = clone
    shutil.rmtree(work / "build", ignore_errors=True)
    if log.exists():
        log.unlink()
    env = dict(os.environ, PATH=f"{stubs}:{os.environ['PATH']}")
    done = subprocess.run(["make", *args], cwd=work, env=env, capture_output=True, text=True, timeout=600)
    reached = log.read_text().splitlines() if log.exists() else []
    assert reached, f"make {' '.join(args)} stopped before its first step:\n{done.stdout}\n{done.stderr}"
    assert len(reached) == len(steps), reached
    for line, step in zip(reached, steps):
        # signoff's arguments whole (a corner with no TEMP has no --at temp); Magic's up to its script
        assert line == step if step.startswith("signoff") else line.startswith(step), (line, step)
    if steps[-1].startswith("signoff"):
        assert "stand-in: signoff reached" in done.stderr and done.returncode != 0
    else:
        assert done.returncode == 0, done.stderr
