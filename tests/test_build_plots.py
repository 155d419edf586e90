"""The plots that `make sim` and `make model` write into build/ (scripts/build_plots.py), on small fixture data made
here (no simulation): a sim run's codes.csv and figures.txt as scripts/collect.py leaves them (an ideal quantizer with
a small offset on the sim bench's ramp halves and sine), and a model run's sndr.csv and figures.txt. The PNGs must be
written; a folder with no run, a run without its codes.csv or sndr.csv, a figures.txt without its SNDR, or a
figures.txt whose SNDR is not the one of the codes beside it must fail and write no PNG."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import adc_metrics  # noqa: E402
import sim_post as post  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "build_plots.py")
PHI = 0.175e-9          # the sampling instants: phs falls this long after each clk rise
OFFSET = 0.004          # volts of input offset of the fixture's quantizer: codes that are not all ideal


def fixture_rows():
    """(run, instant, vid, code, ideal code, window) of the three runs, as sim_post writes codes.csv."""
    rows = []
    for run, periods in (("ramp_lo", 4 + post.NHALF + 8), ("ramp_hi", 4 + post.NHALF + 8),
                         ("sine", 4 + post.NSETTLE + post.NSINE + 8)):
        instants = post.T0 + np.arange(periods) * post.PER + PHI
        x = 0.84 * (instants - post.TR0) / (post.NRAMP * post.PER)
        if run == "ramp_lo":
            vid = np.minimum(0.0, np.maximum(-0.42, -0.42 + x))
        elif run == "ramp_hi":
            vid = np.minimum(0.42, np.maximum(0.0, x))
        else:
            vid = np.where(instants < post.TR0, 0.0, 0.3776 * np.sin(2 * np.pi * post.FIN * (instants - post.TR0)))
        ideal = adc_metrics.quantize(vid, adc_metrics.ideal_trips())
        code = adc_metrics.quantize(vid + OFFSET, adc_metrics.ideal_trips())
        window = np.full(periods, "", dtype=object)
        if run == "sine":
            window[np.nonzero(instants >= post.TS0 - 0.5 * post.PER)[0][:post.NSINE]] = "sine"
        else:
            window[(instants >= post.TR0) & (instants <= post.TR0 + post.NHALF * post.PER)] = "ramp"
        rows += [(run, instants[i] * 1e9, vid[i], int(code[i]), int(ideal[i]), window[i]) for i in range(periods)]
    return rows


def fixture_sndr():
    sine = [row[3] for row in fixture_rows() if row[5] == "sine"]
    return adc_metrics.spectrum_figures(np.array(sine, dtype=float), post.CYCLES)["sndr_db"]


def write_codes(folder, sndr=None):
    """A sim run's folder as collect.py leaves it: codes.csv and figures.txt."""
    os.makedirs(folder, exist_ok=True)
    rows = fixture_rows()
    with open(os.path.join(folder, "codes.csv"), "w") as f:
        f.write("run,instant_ns,vid_v,code,ideal_code,window\n")
        for run, instant, vid, code, ideal, window in rows:
            f.write(f"{run},{instant:.4f},{vid:.6f},{code},{ideal},{window}\n")
    ramp = [row[3] for row in rows if row[5] == "ramp"]
    hist = adc_metrics.histogram_figures(ramp)
    with open(os.path.join(folder, "figures.txt"), "w") as f:
        f.write(f"power_mw = 17.4\nmissing_codes = {hist['missing_codes']}\ndnl_lsb = {hist['dnl_lsb']:.4f}\n"
                f"inl_lsb = {hist['inl_lsb']:.4f}\nsndr_db = {fixture_sndr() if sndr is None else sndr:.4f}\n"
                f"code_errors = 0\nlatency_cycles = 4\n")


def write_model(folder):
    """A model run's folder as collect.py leaves it: sndr.csv and figures.txt."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "sndr.csv"), "w") as f:
        f.write("fin_mhz,sndr_db\n")
        for fin, sndr in ((10.009766, 31.2), (30.029297, 31.0), (60.302734, 30.6), (90.087891, 30.1),
                          (121.337891, 29.6)):
            f.write(f"{fin:.6f},{sndr:.4f}\n")
    with open(os.path.join(folder, "figures.txt"), "w") as f:
        f.write("sndr_120mhz_db = 29.6000\nsndr_sim_stimulus_db = 28.9000\nsndr_sim_stimulus_ideal_db = 29.4000\n"
                "core_blocks_standin = 0\n")


def run_plots(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True, timeout=120)


def is_png(path):
    with open(path, "rb") as f:
        return f.read(8) == b"\x89PNG\r\n\x1a\n" and os.path.getsize(path) > 1000


def test_sim_writes_ramp_and_spectrum(tmp_path):
    write_codes(tmp_path / "tt_a")
    result = run_plots("sim", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in ("ramp_codes.png", "sine_spectrum.png"):
        assert is_png(tmp_path / "tt_a" / name)
    assert f"SNDR {fixture_sndr():.2f} dB" in result.stdout
    assert math.isfinite(fixture_sndr()) and fixture_sndr() > 25      # the fixture's sine is a converter's


def test_model_writes_sndr_against_frequency(tmp_path):
    write_model(tmp_path / "tt_a")
    result = run_plots("model", tmp_path)
    assert result.returncode == 0, result.stderr
    assert is_png(tmp_path / "tt_a" / "sndr_frequency.png")


@pytest.mark.parametrize("kind", ["sim", "model"])
def test_a_folder_without_runs_fails(tmp_path, kind):
    result = run_plots(kind, tmp_path)
    assert result.returncode != 0
    assert "no run" in result.stderr
    missing = run_plots(kind, tmp_path / "absent")
    assert missing.returncode != 0


@pytest.mark.parametrize("kind, name", [("sim", "codes.csv"), ("sim", "figures.txt"), ("model", "sndr.csv"),
                                        ("model", "figures.txt")])
def test_a_missing_input_fails_and_writes_nothing(tmp_path, kind, name):
    (write_codes if kind == "sim" else write_model)(tmp_path / "tt_a")
    os.remove(tmp_path / "tt_a" / name)
    result = run_plots(kind, tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert not [f for f in os.listdir(tmp_path / "tt_a") if f.endswith(".png")]


def test_a_figures_sndr_unlike_the_codes_fails(tmp_path):
    write_codes(tmp_path / "tt_a", sndr=fixture_sndr() + 1.0)
    result = run_plots("sim", tmp_path)
    assert result.returncode != 0
    assert "sndr_db" in result.stderr


def test_an_empty_sndr_table_fails(tmp_path):
    write_model(tmp_path / "tt_a")
    (tmp_path / "tt_a" / "sndr.csv").write_text("fin_mhz,sndr_db\n")
    result = run_plots("model", tmp_path)
    assert result.returncode != 0
    assert not os.path.exists(tmp_path / "tt_a" / "sndr_frequency.png")
