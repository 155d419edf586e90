"""The sim bench's post on synthetic runs (no simulation): an ideal quantizer, sampled at phs's fall and coded
`latency` clock periods later, written as the three runs of benches/sim.py write their sim.txt. Two ramp halves must
give the histogram of the one 136-period ramp; runs whose latencies disagree (a ramp half's by more than the period it
cannot resolve, or the sine's by any), or a run's missing file, fail."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import adc_metrics  # noqa: E402
import sim  # noqa: E402
import sim_post as post  # noqa: E402

VDD = 1.8
PHI = 0.175e-9          # phs falls this long after each clk rise (a midpoint of the 50 ps grid)
GRID = 50e-12


def vid_of(run, t):
    """vid of each run as the template's B-sources give it."""
    x = 0.84 * (t - post.TR0) / (post.NRAMP * post.PER)
    if run == "ramp_lo":
        return np.minimum(0.0, np.maximum(-0.42, -0.42 + x))
    if run == "ramp_hi":
        return np.minimum(0.42, np.maximum(0.0, x))
    return np.where(t < post.TR0, 0.0, 0.3776 * np.sin(2 * np.pi * post.FIN * (t - post.TR0)))


def write_run(folder, run, latency):
    samples = sim.RUNS[run]["samples"]
    t = np.arange(0, post.TR0 + (samples + sim.NTAIL) * post.PER, GRID)
    phase = np.mod(t - post.T0, post.PER)
    clocked = t >= post.T0
    clk = np.where(clocked & (phase < post.PER / 2), VDD, 0.0)
    phs = np.where(clocked & (phase >= PHI) & (phase < PHI + post.PER / 2), 0.0, VDD)
    n_edges = int((t[-1] - post.T0) / post.PER) + 1
    instants = post.T0 + np.arange(n_edges) * post.PER + PHI
    codes = adc_metrics.quantize(vid_of(run, instants), adc_metrics.ideal_trips())
    # the code of sample n appears 0.5 ns after edge n + latency
    m = np.floor((t - post.T0 - 0.5e-9) / post.PER).astype(int)
    shown = np.where(clocked & (m - latency >= 0), codes[np.clip(m - latency, 0, n_edges - 1)], 0)
    columns = [clk, phs, vid_of(run, t)] + [((shown >> b) & 1) * VDD for b in range(5)]
    data = np.column_stack([c for col in columns for c in (t, col)])
    os.makedirs(folder / run, exist_ok=True)
    np.savetxt(folder / run / "sim.txt", data, fmt="%.9e")


def make_runs(folder, latencies=(4, 4, 4)):
    for run, latency in zip(post.RUNS, latencies):
        write_run(folder, run, latency)
    (folder / "sine" / "run.log").write_text("power_mw = 1.741000e+01\n")


def test_two_halves_give_the_one_ramps_histogram(tmp_path, capsys):
    make_runs(tmp_path)
    figures = post.report(str(tmp_path))
    # the 136-period ramp of the one-deck bench, sampled at phs's fall, through the same ideal quantizer
    instants = post.TR0 + np.arange(post.NRAMP) * post.PER + PHI
    whole = -0.42 + 0.84 * (instants - post.TR0) / (post.NRAMP * post.PER)
    expected = adc_metrics.quantize(whole, adc_metrics.ideal_trips())
    counts = np.bincount(expected, minlength=32)
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("note: ramp histogram")]
    assert printed and printed[0].split(": ")[-1] == " ".join(str(c) for c in counts)
    reference = adc_metrics.histogram_figures(expected)
    assert figures["latency_cycles"] == figures["latency_lo_cycles"] == figures["latency_hi_cycles"] == 4
    assert figures["ramp_samples"] == post.NRAMP
    assert figures["missing_codes"] == reference["missing_codes"] == 0
    assert figures["dnl_lsb"] == pytest.approx(reference["dnl_lsb"])
    assert figures["inl_lsb"] == pytest.approx(reference["inl_lsb"])
    assert figures["ramp_mean_code_error"] == 0
    assert figures["code_errors"] == 0 and figures["code_errors_at_phs"] == 0
    assert abs(figures["aperture_delay_ps"]) < 30          # the quantizer samples at phs's fall itself
    assert 29 < figures["sndr_db"] < 35                     # a 64-sample record of an ideal 5-bit quantizer
    assert figures["power_mw"] == pytest.approx(17.41)
    rows = (tmp_path / "codes.csv").read_text().splitlines()
    assert rows[0] == "run,instant_ns,vid_v,code,ideal_code,window"
    used = [r.split(",") for r in rows[1:] if not r.endswith(",")]
    assert sum(r[0] == "ramp_lo" for r in used) == sum(r[0] == "ramp_hi" for r in used) == post.NHALF
    assert sum(r[0] == "sine" and r[5] == "sine" for r in used) == post.NSINE


@pytest.mark.parametrize("latencies", [(4, 6, 4), (6, 6, 4), (4, 4, 6)])
def test_latencies_that_disagree_fail(tmp_path, latencies):
    # a ramp half two periods off the others, both halves two off the sine, the sine two off both
    make_runs(tmp_path, latencies=latencies)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "sim_post.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "disagree on the encoder's latency" in done.stderr
    assert not (tmp_path / "codes.csv").exists()


def test_a_half_one_period_off_is_an_offset_it_cannot_tell(tmp_path):
    # One period on a half is 0.25 LSB of offset to it (find_latency): its own best shift is printed, the common one
    # aligns it.
    make_runs(tmp_path, latencies=(4, 5, 4))
    figures = post.report(str(tmp_path))
    assert (figures["latency_cycles"], figures["latency_lo_cycles"], figures["latency_hi_cycles"],
            figures["latency_sine_cycles"]) == (4, 4, 5, 4)


def test_halves_one_period_either_side_of_the_sine(tmp_path):
    # The halves two apart, each one period off the sine's: what the converter's gain error gave at ss -40 C (best
    # shifts 3 and 5 about the sine's 4, `make sim CORNER=ss TEMP=-40` on a clean clone of e73d7b1). The bench
    # first refused it (the halves had to agree within a period); each half alone cannot tell a period from a
    # quarter LSB, so the sine's shift aligns all three.
    make_runs(tmp_path, latencies=(3, 5, 4))
    figures = post.report(str(tmp_path))
    assert (figures["latency_cycles"], figures["latency_lo_cycles"], figures["latency_hi_cycles"],
            figures["latency_sine_cycles"]) == (4, 3, 5, 4)


def test_missing_run_or_power_fails(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "sine" / "run.log").write_text("power_mw = nan\n")
    with pytest.raises(post.PostError):
        post.report(str(tmp_path))
    (tmp_path / "ramp_hi" / "sim.txt").unlink()
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "sim_post.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no " in done.stderr


def test_template_decks(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/tmp/cells.spice")
    decks = {run: sim.deck(run, spec) for run, spec in sim.RUNS.items()}
    for run, text in decks.items():
        assert "@" not in text and ".option klu" in text and ".option bypass=1" in text and "tran 20p " in text
    assert "print power_mw" in decks["sine"] and "power_mw" not in decks["ramp_lo"]
