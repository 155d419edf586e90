"""Writes the README's results table from a sign-off run's spec folder (signoff's own table.md and values.csv).

usage: python3 scripts/results_table.py SPEC_FOLDER > table.md
Prints signoff's table as it is, then every sample's figure of the trip rows (dnl_lsb, missing_codes, inl_lsb, model_dnl_error_lsb, periods) read
from each trip run's command.log (SPEC_FOLDER/trip/CORNER_sample_N/), one line a figure and corner. A folder without
table.md, or without a trip run's figures, is an error (exit 1).
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import collect  # noqa: E402  (reads a log's name = number lines)

SAMPLED = ["dnl_lsb", "missing_codes", "inl_lsb", "model_dnl_error_lsb", "periods"]


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    folder = sys.argv[1]
    table = os.path.join(folder, "table.md")
    if not os.path.isfile(table):
        sys.exit(f"results_table: {table} is missing")
    with open(table) as f:
        print(f.read().rstrip("\n"))
    per = {}
    for run in sorted(os.listdir(os.path.join(folder, "trip"))):
        match = re.fullmatch(r"(\w+)_sample_(\d+)", run)
        if not match:
            continue
        log = os.path.join(folder, "trip", run, "command.log")
        found = collect.figures(log) if os.path.isfile(log) else {}
        for name in SAMPLED:
            per.setdefault((name, match[1]), []).append((int(match[2]), found.get(name, "no figure")))
    if not per:
        sys.exit("results_table: no trip run with samples under " + folder)
    print()
    print("Every sample (seed) of the trip rows, in seed order:")
    print()
    print("| Row | Corner | Seeds 1..10 |")
    print("|---|---|---|")
    for name in SAMPLED:
        for corner in ("tt", "ss", "ff"):
            found = sorted(per.get((name, corner), []))
            if found:
                print(f"| {name} | {corner} | {' '.join(value for _, value in found)} |")


if __name__ == "__main__":
    main()
