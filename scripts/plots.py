"""Writes the datasheet's plots (docs/plots/*.png) from a sign-off run's folders.

run: python3 scripts/plots.py [OUT [SIM_OUT]]
OUT is the sign-off run's folder (default build/signoff/fosca_flash), or a `signoff sim` run's folder of the
trip bench; SIM_OUT (default OUT) the folder holding the sim bench's runs. It reads
  spec/trip/*/trips.csv   the trip points of every corner and seed        -> docs/plots/trip_dnl_inl.png
  spec/sim/*/codes.csv    the whole converter's ramp halves and sine at tt -> docs/plots/sim_codes.png
A missing input is an error, never an empty plot. The PNGs are generated files: rerun this after a sign-off run.
"""
import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adc_metrics  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def trip_plot(out, target):
    files = sorted(glob.glob(os.path.join(out, "spec", "trip", "*", "trips.csv")))
    if not files:
        sys.exit(f"plots: no trips.csv under {out}/spec/trip")
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    drawn = 0
    for path in files:
        point = os.path.basename(os.path.dirname(path))
        with open(path) as f:
            trips = [float(row["trip_mv"]) / 1e3 for row in csv.DictReader(f)]
        fig_values = adc_metrics.static_figures(trips)
        colour = colours.get(point[:2], "grey")
        if not np.isnan(fig_values["dnl_lsb"]):
            a.plot(range(1, 31), fig_values["dnl"], color=colour, alpha=0.5, lw=0.8)
            b.plot(range(1, 32), fig_values["inl"], color=colour, alpha=0.5, lw=0.8)
            drawn += 1
    for axis, limit, name in ((a, 0.5, "DNL (LSB)"), (b, 0.75, "INL (LSB)")):
        axis.axhline(limit, color="k", ls="--", lw=0.8)
        axis.axhline(-limit, color="k", ls="--", lw=0.8)
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    for corner, colour in colours.items():
        a.plot([], [], color=colour, label=corner)
    a.legend(loc="upper right", ncol=3, fontsize=8)
    a.set_title(f"Static trip points: {drawn} of {len(files)} runs (a run with a trip point not found is not drawn);"
                f" dashed: limits", fontsize=9)
    b.set_xlabel("code / threshold k")
    fig.tight_layout()
    fig.savefig(target, dpi=90)


def sim_plot(out, target):
    files = sorted(glob.glob(os.path.join(out, "spec", "sim", "*", "codes.csv")))
    if not files:
        sys.exit(f"plots: no codes.csv under {out}/spec/sim")
    with open(files[0]) as f:
        rows = [row for row in csv.DictReader(f) if row["window"]]
    # the three runs' windows one after the other: ramp low half, ramp high half, sine
    order = ["ramp_lo", "ramp_hi", "sine"]
    rows.sort(key=lambda r: (order.index(r["run"]), float(r["instant_ns"])))
    if [r for r in order if not any(row["run"] == r for row in rows)]:
        sys.exit(f"plots: {files[0]} lacks a run's window")
    vid = np.array([float(r["vid_v"]) for r in rows])
    code = np.array([int(r["code"]) for r in rows])
    n = np.arange(len(rows))
    fig, a = plt.subplots(figsize=(7, 3.2))
    a.plot(n, code, ".", ms=2.5, label="code (latency aligned)")
    a.plot(n, vid / 0.025 + 15.5, lw=0.8, label="input / LSB + 15.5")
    for j in range(1, len(rows)):
        if rows[j]["run"] != rows[j - 1]["run"]:
            a.axvline(j - 0.5, color="k", lw=0.6, ls=":")
    a.set_xlabel("sample (ramp low half, ramp high half, sine: three runs)")
    a.set_ylabel("code")
    a.set_title(f"Whole converter as transistors, ramp and 121 MHz sine ({os.path.basename(os.path.dirname(files[0]))})",
                fontsize=10)
    a.legend(fontsize=8, loc="lower right")
    a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(target, dpi=90)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "fosca_flash")
    sim_out = sys.argv[2] if len(sys.argv) > 2 else out
    folder = os.path.join(ROOT, "docs", "plots")
    os.makedirs(folder, exist_ok=True)
    trip_plot(out, os.path.join(folder, "trip_dnl_inl.png"))
    sim_plot(sim_out, os.path.join(folder, "sim_codes.png"))
    print(f"wrote {folder}/trip_dnl_inl.png from {out} and sim_codes.png from {sim_out}")


if __name__ == "__main__":
    main()
