"""scripts/cost_table.py on a small synthetic sign-off folder (no simulation)."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import cost_table  # noqa: E402

CORE_DECK = "* a bench\nxcore vip vin vrefp vrefn clk t1 t2 vdd 0 fosca_core\n.end\n"
OTHER_DECK = "* a bench\nxth vip vin phs phsb vbp hp hn vdd 0 fosca_th\n.end\n"


def point(spec, bench, name, log, text, files=None, times=None):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    (folder / (log + ".cmd")).write_text("cd . && true\n")
    for file, body in (files or {}).items():
        (folder / file).parent.mkdir(parents=True, exist_ok=True)
        (folder / file).write_text(body)
    if times:                                   # {file: mtime}
        for file, when in times.items():
            os.utime(folder / file, (when, when))
    return folder


@pytest.fixture
def run(tmp_path):
    """A sign-off folder: two trip samples, trip_settings (two sessions), scan (a deck, rusage's elapsed time), sim
    (three at once) and th_hd3 (no fosca_core, file times only)."""
    spec = tmp_path / "fosca_flash" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ntrip_periods,tt seed=1,150,periods,layout\n")
    point(spec, "trip", "tt_seed_1", "command.log", "dnl_lsb = 0.1\nperiods = 150\nsim_seconds = 300.0\n",
          {"session.sp": CORE_DECK})
    point(spec, "trip", "tt_seed_2", "command.log", "periods = 90\nsim_seconds = 180.0\n", {"session.sp": CORE_DECK})
    point(spec, "trip_settings", "tt_seed_1", "command.log",
          "default_periods = 150.0000\nchanged_periods = 250.0000\nperiods = 400\nbench_seconds = 600.0\n",
          {"default/session.sp": CORE_DECK, "changed/session.sp": CORE_DECK})
    point(spec, "scan", "tt_vid_0.12", "run.log",
          "bits_differ = 0.000000e+00\nperiods = 4.050000e+01\nTotal elapsed time (seconds) = 240.000 \n",
          {"run.sp": CORE_DECK})
    point(spec, "sim", "tt", "command.log", "periods = 241\nsim_seconds = 270.0\n", {"ramp_lo/run.sp": CORE_DECK})
    t0 = 1.8e9
    point(spec, "th_hd3", "tt", "run.log", "hd3_dbc = -45.0\n", {"run.sp": OTHER_DECK, "post.log": "hd3_dbc = -45\n"},
          times={"run.log.cmd": t0, "run.sp": t0, "run.log": t0 + 120, "post.log": t0 + 126})
    return tmp_path / "fosca_flash"


def test_table_and_totals(run, capsys):
    assert cost_table.main([str(run)]) == 0
    out = capsys.readouterr().out
    benches, totals, faults = cost_table.table(cost_table.runs(str(run))[0])
    assert not faults
    by = {b["bench"]: b for b in benches}
    assert by["trip"]["runs"] == 2 and by["trip"]["periods"] == 240
    assert by["trip"]["core_minutes"] == pytest.approx(8.0)
    assert by["trip_settings"]["core_minutes"] == pytest.approx(20.0)        # two sessions at once
    assert by["sim"]["core_minutes"] == pytest.approx(13.5)                 # three runs at once
    assert by["scan"]["periods"] == pytest.approx(40.5) and by["scan"]["source"] == "rusage"
    assert by["th_hd3"]["source"] == "files" and not by["th_hd3"]["core"]
    assert by["th_hd3"]["core_minutes"] == pytest.approx(2.1)               # .cmd to the post's log
    assert totals["periods"] == pytest.approx(240 + 400 + 40.5 + 241)
    core = 8.0 + 20.0 + 4.0 + 13.5
    assert totals["core_minutes_fosca_core"] == pytest.approx(core)
    assert totals["core_minutes"] == pytest.approx(core + 2.1)
    assert totals["s_period"] == pytest.approx(core * 60 / 921.5)
    assert "periods = 921.5" in out and "| trip | 2 | 240.0 |" in out


def test_core_run_without_periods_fails(run, capsys):
    (run / "spec" / "sim" / "tt" / "command.log").write_text("sim_seconds = 270.0\n")
    assert cost_table.main([str(run)]) == 1
    assert "sim tt: simulates fosca_core and printed no periods" in capsys.readouterr().err


def test_nan_periods_fail(run, capsys):
    (run / "spec" / "trip_settings" / "tt_seed_1" / "command.log").write_text("periods = nan\nbench_seconds = 1\n")
    assert cost_table.main([str(run)]) == 1
    assert "trip_settings tt_seed_1" in capsys.readouterr().err


def test_unlisted_bench_holding_fosca_core_must_print_periods(run, capsys):
    """A bench not in CORE_BENCHES whose deck instantiates fosca_core is counted too, and fails without periods."""
    point(run / "spec", "th_span", "tt", "run.log", "span = 1\nTotal elapsed time (seconds) = 60 \n", {"run.sp": CORE_DECK})
    assert cost_table.main([str(run)]) == 1
    assert "th_span tt: simulates fosca_core" in capsys.readouterr().err


def test_unfinished_or_empty_folder_fails(run, tmp_path, capsys):
    (run / "spec" / "values.csv").unlink()
    assert cost_table.main([str(run)]) == 1
    assert "no values.csv" in capsys.readouterr().err
    assert cost_table.main([str(tmp_path / "nothing")]) == 1


def test_run_without_log_fails(run, capsys):
    (run / "spec" / "noise" / "tt").mkdir(parents=True)
    assert cost_table.main([str(run)]) == 1
    assert "no command.log or run.log" in capsys.readouterr().err


def test_figures_parse():
    found = cost_table.figures("periods = 4.050000e+01\nStack = 0 bytes.\nmove_k = 3\nx = nan\nword = abc\n")
    assert found["periods"] == 40.5 and found["move_k"] == 3 and math.isnan(found["x"]) and "word" not in found
