"""The specification's commands, typed on a clean clone as a new user would (design review C6), each run up to its
first simulation or drawing step: there a stand-in for signoff (or Magic) records its arguments and stops the run.
Everything before that step is real (the encoder's Icarus build among it), so a command that breaks before it
simulates fails here. The stand-ins do not judge the design; the real runs are CI's sign-off run."""
import os
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
STUB = """#!/bin/sh
echo "$(basename "$0") $*" >> "{log}"
echo "stand-in: $(basename "$0") reached" >&2
exit 97
"""


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    base = tmp_path_factory.mktemp("clone")
    work = base / "fosca-flash"
    subprocess.run(["git", "clone", "-q", ROOT, str(work)], check=True)
    stubs = base / "stubs"
    stubs.mkdir()
    log = base / "reached.log"
    for tool in ("signoff", "magic"):
        path = stubs / tool
        path.write_text(STUB.format(log=log))
        path.chmod(0o755)
    return work, stubs, log


@pytest.mark.parametrize("args, first", [
    (["sim", "CORNER=ss", "TEMP=-40"], "signoff sim signoff/fosca_flash.toml sim --corner ss --at temp=-40"),
    (["mc", "SEEDS=10"], "signoff sim signoff/fosca_flash.toml trip --corner tt --samples 10"),
    (["scan", "VIN=0.12"], "signoff sim signoff/fosca_flash.toml scan --corner tt --at vid=0.12"),
    (["layout"], "magic"),
    (["lvs"], "magic"),
])
def test_command_reaches_its_first_step(clone, args, first):
    work, stubs, log = clone
    shutil.rmtree(work / "build", ignore_errors=True)
    if log.exists():
        log.unlink()
    env = dict(os.environ, PATH=f"{stubs}:{os.environ['PATH']}")
    done = subprocess.run(["make", *args], cwd=work, env=env, capture_output=True, text=True, timeout=600)
    reached = log.read_text().splitlines() if log.exists() else []
    assert reached, f"make {' '.join(args)} stopped before its first step:\n{done.stdout}\n{done.stderr}"
    assert reached[0].startswith(first), reached[0]
    assert "stand-in" in done.stderr and done.returncode != 0
