"""The encoder's own checks: the Icarus self-check of rtl/fosca_encoder.sv (tests/encoder_tb.sv: every
thermometer code, bubbles, the scan order) and the ngspice cosimulation smoke deck (benches/cosim_smoke.sp:
code and scan_out read back through the bridges, as the scan and sim benches use them).
These are the project's own tests; the specification's encoder bench (RTL and hardened netlist) is not
built yet and stands in signoff/pending."""
import os
import re
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def test_encoder_self_check():
    done = subprocess.run(["make", "-s", "encoder-tb"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-3000:]
    found = re.search(r"encoder_tb failures = (\d+)", text)
    assert found, "the self-check printed no failure count:\n" + text[-3000:]
    assert int(found[1]) == 0, text[-3000:]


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
