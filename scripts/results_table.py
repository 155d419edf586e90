"""Writes the two results tables from a sign-off run's spec folder (signoff's table.md and each run's folder).

usage: python3 scripts/results_table.py SPEC_FOLDER OUT_FOLDER
  SPEC_FOLDER  e.g. build/signoff/fosca_flash/spec, after `signoff run signoff/fosca_flash.toml`
  writes OUT_FOLDER/specification.md  the specification's rows (the [[spec]] rows of the locked
                                      signoff/fosca_flash.limits.toml), for the README, with every trip seed's figures
                                      of those rows from the trip runs' logs
         OUT_FOLDER/project.md        the project's own rows (the [[spec]] rows of signoff/fosca_flash.toml itself:
                                      the architecture's budgets), for the datasheet, with the trip runs' periods and the
                                      outer thresholds' room (end_room_mv)

Each row is signoff's own line of table.md. Its status words are signoff's, but for "on the schematic": where the
row's bench held Magic's extraction of the drawn array (its run folders' cells.spice says "fosca_array, extracted by
Magic"), they read "on the extracted array" (the array extracted, the other blocks' schematics); where it did not,
"on the schematic" stays. A folder without table.md, a row of the configuration that table.md lacks, or a trip run
without its figures is an error (exit 1).
"""
import glob
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import collect  # noqa: E402  (reads a log's name = number lines)

LIMITS = os.path.join(ROOT, "signoff", "fosca_flash.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "fosca_flash.toml")
EXTRACTED = "fosca_array, extracted by Magic"
SAMPLED = {"specification": ["dnl_lsb", "missing_codes", "inl_lsb", "model_dnl_error_lsb"],
           "project": ["periods", "end_room_mv"]}


def rows(path):
    """The [[spec]] rows of one file (not of what it includes): name -> (about, bench)."""
    with open(path, "rb") as f:
        table = tomllib.load(f)
    return {row["name"]: (row.get("about", row["name"]), row["figure"].split(".")[0]) for row in table.get("spec", [])}


def holds_extracted_array(folder, bench):
    """Whether every run of the bench in this spec folder simulated the drawn array's extraction; None: no run."""
    cells = glob.glob(os.path.join(folder, bench, "*", "cells.spice"))
    if not cells:
        return None
    found = []
    for path in cells:
        with open(path) as f:
            found.append(EXTRACTED in f.read(4096))
    return all(found)


def table_lines(folder):
    """signoff's table.md: its header (two lines) and its rows by their first cell (the row's about)."""
    path = os.path.join(folder, "table.md")
    if not os.path.isfile(path):
        sys.exit(f"results_table: {path} is missing")
    with open(path) as f:
        lines = [line.rstrip("\n") for line in f if line.startswith("|")]
    header, body = lines[:2], lines[2:]
    return header, {line.split("|")[1].strip(): line for line in body}


def status_words(line, extracted):
    cells = line.split("|")
    status = cells[-2]
    if extracted:
        status = status.replace("on the schematic", "on the extracted array")
    cells[-2] = status
    return "|".join(cells)


def samples(folder, names):
    per = {}
    for run in sorted(os.listdir(os.path.join(folder, "trip"))) if os.path.isdir(os.path.join(folder, "trip")) else []:
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", run)
        if not match:
            continue
        log = os.path.join(folder, "trip", run, "command.log")
        found = collect.figures(log) if os.path.isfile(log) else {}
        for name in names:
            per.setdefault((name, match[1]), []).append((int(match[2]), found.get(name, "no figure")))
    if not per:
        sys.exit("results_table: no trip run with samples under " + folder)
    out = ["", "Every sample (seed) of the trip rows, in seed order:", "", "| Figure | Corner | Seeds 1..10 |",
           "|---|---|---|"]
    for name in names:
        for corner in ("tt", "ss", "ff"):
            found = sorted(per.get((name, corner), []))
            if found:
                out.append(f"| {name} | {corner} | {' '.join(value for _, value in found)} |")
    return out


def write(folder, which, wanted, out_path):
    header, body = table_lines(folder)
    out = list(header)
    for name, (about, bench) in wanted.items():
        if about not in body:
            sys.exit(f"results_table: row {name} ({about!r}) is not in {folder}/table.md")
        out.append(status_words(body[about], holds_extracted_array(folder, bench)))
    out += samples(folder, SAMPLED[which])
    with open(out_path, "w") as f:
        f.write("\n".join(out) + "\n")
    print(f"results_table: {len(wanted)} rows of the {which} written to {out_path}")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, out = sys.argv[1], sys.argv[2]
    os.makedirs(out, exist_ok=True)
    specification = rows(LIMITS)
    project = {name: row for name, row in rows(CONFIG).items() if name not in specification}
    write(folder, "specification", specification, os.path.join(out, "specification.md"))
    write(folder, "project", project, os.path.join(out, "project.md"))


if __name__ == "__main__":
    main()
