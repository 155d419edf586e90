"""The encoder's own checks: the Icarus self-check of rtl/fosca_encoder.sv (tests/encoder_tb.sv, the testbench
of the encoder bench: every thermometer code, bubbles of one and two bits, the scan contract, reset), the
encoder bench's own failure path (a planted bug in a copy of the RTL must give failures), and the ngspice
cosimulation smoke deck (benches/cosim_smoke.sp: code and scan_out read back through the bridges, as the scan
and sim benches use them)."""
import os
import re
import shutil
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def test_encoder_self_check():
    done = subprocess.run(["make", "-s", "encoder-tb"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-3000:]
    found = re.search(r"encoder_tb failures = (\d+)", text)
    assert found, "the self-check printed no failure count:\n" + text[-3000:]
    assert int(found[1]) == 0, text[-3000:]


def encoder_bench_rtl(tmp_path, patch=None):
    """The encoder bench's RTL part (--rtl-only, no flow) on a copy of the RTL, with `patch` applied to the copy
    when given. Returns the bench's printed figures."""
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "rtl", "fosca_encoder.sv"), copy / "rtl")
    if patch:
        subprocess.run(["patch", "-p1", "-F0", "-i", os.path.join(ROOT, patch)], cwd=copy, check=True,
                       capture_output=True)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run(["python3", "benches/encoder.py", "--rtl-only", str(copy / "rtl" / "fosca_encoder.sv")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {k: int(v) for k, v in re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout)}
    assert "rtl_failures" in values, done.stdout[-2000:]
    assert values.get("cases", 0) > 30000, done.stdout[-2000:]
    return values


def test_encoder_bench_catches_planted_bug(tmp_path):
    """A deliberate bug (tests/faults/encoder_capture_previous_word.patch, applied to a copy of the RTL: the scan
    register captures the word of the edge before) must make the encoder bench's RTL run report failures."""
    values = encoder_bench_rtl(tmp_path, "tests/faults/encoder_capture_previous_word.patch")
    assert values["rtl_failures"] > 0, values


def test_encoder_bench_passes_unpatched_copy(tmp_path):
    """The same run on an unpatched copy of the RTL reports no failure: the planted bug, not the copy, fails."""
    values = encoder_bench_rtl(tmp_path)
    assert values["rtl_failures"] == 0, values


def test_cosimulation_smoke():
    subprocess.run(["make", "-s", "cosim"], cwd=ROOT, check=True, capture_output=True, timeout=600)
    done = subprocess.run(["signoff", "sim", "signoff/fosca_flash.toml", "cosim_smoke", "--corner", "tt"],
                          cwd=ROOT, capture_output=True, text=True, timeout=1200)
    log = os.path.join(ROOT, "build/signoff/fosca_flash.sim.cosim_smoke/spec/cosim_smoke/tt/run.log")
    assert os.path.exists(log), done.stdout[-3000:] + done.stderr[-3000:]
    with open(log) as f:
        values = {k: float(v) for k, v in re.findall(r"(?m)^(\w+) = (\S+)$", f.read())}
    assert values.get("code_a") == 13 and values.get("code_b") == 20 and values.get("code_c") == 11, values
    assert values.get("scan_word") == 17825775 and values.get("scan_bits_differ") == 0, values
