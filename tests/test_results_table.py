"""scripts/results_table.py on a made-up spec folder (no simulation): the specification's rows (the locked limits')
go to specification.md, the project's own rows to project.md; a row whose bench held the drawn array's extraction
reads "on the extracted array", a row whose bench did not keeps "on the schematic"."""
import os
import subprocess
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def spec_rows(name):
    with open(os.path.join(ROOT, "signoff", name), "rb") as f:
        return {row["name"]: row for row in tomllib.load(f).get("spec", [])}


def made_up_run(folder):
    limits, own = spec_rows("fosca_flash.limits.toml"), spec_rows("fosca_flash.toml")
    folder.mkdir(parents=True)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in list(limits.values()) + list(own.values()):
        lines.append(f"| {row['about']} | at most 1 | 0.5 | u | tt | 0.4 | 0.5 | met on the schematic |")
    (folder / "table.md").write_text("\n".join(lines) + "\n")
    # the noise bench held the extraction; the latch bench holds no array
    for bench, text in (("noise", "* The cells of bench noise\n* fosca_array, extracted by Magic\n"),
                        ("latch", "* The cells of bench latch\n* fosca_latch\n")):
        (folder / bench / "tt").mkdir(parents=True)
        (folder / bench / "tt" / "cells.spice").write_text(text)
    for corner in ("tt", "ss", "ff"):
        for seed in range(1, 11):
            run = folder / "trip" / f"{corner}_sample_{seed}"
            run.mkdir(parents=True)
            (run / "command.log").write_text(f"dnl_lsb = 0.{seed:02d}\nmissing_codes = 0\ninl_lsb = 0.2\n"
                                             f"model_dnl_error_lsb = 0.1\nperiods = {140 + seed}\n"
                                             f"end_room_mv = {20 + seed}.5000\n")
    return limits, own


def test_two_tables_with_their_status_words(tmp_path):
    spec = tmp_path / "spec"
    limits, own = made_up_run(spec)
    done = subprocess.run([sys.executable, "scripts/results_table.py", str(spec), str(tmp_path / "out")], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    readme = (tmp_path / "out" / "specification.md").read_text()
    datasheet = (tmp_path / "out" / "project.md").read_text()
    for row in limits.values():
        assert f"| {row['about']} |" in readme and f"| {row['about']} |" not in datasheet
    for name, row in own.items():
        if name not in limits:
            assert f"| {row['about']} |" in datasheet and f"| {row['about']} |" not in readme
    noise = next(line for line in readme.splitlines() if line.startswith(f"| {limits['noise']['about']} |"))
    assert noise.endswith("| met on the extracted array |")
    latch = next(line for line in datasheet.splitlines() if line.startswith(f"| {own['latch_offset']['about']} |"))
    assert latch.endswith("| met on the schematic |")
    assert "| dnl_lsb | ss | 0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09 0.10 |" in readme
    assert "| periods | tt | 141 142 143 144 145 146 147 148 149 150 |" in datasheet
    assert "| periods |" not in readme
    assert "| end_room_mv | ff | 21.5000 22.5000 23.5000 24.5000 25.5000 26.5000 27.5000 28.5000 29.5000 30.5000 |" in datasheet


def test_a_row_missing_from_the_run_is_an_error(tmp_path):
    spec = tmp_path / "spec"
    made_up_run(spec)
    text = (spec / "table.md").read_text().splitlines()
    (spec / "table.md").write_text("\n".join(line for line in text if "input-referred noise" not in line) + "\n")
    done = subprocess.run([sys.executable, "scripts/results_table.py", str(spec), str(tmp_path / "out")], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "row noise" in done.stderr
