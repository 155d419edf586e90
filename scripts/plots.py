"""Writes the datasheet's plots (docs/plots/*.png) from a sign-off run's folders.

run: python3 scripts/plots.py [OUT [SIM_OUT]]
OUT is the sign-off run's folder (default build/signoff/fosca_flash), or a `signoff sim` run's folder of the
trip bench; SIM_OUT (default OUT) the folder holding the sim bench's runs. It reads
  spec/trip/*/trips.csv   the trip points of every corner and seed        -> docs/plots/trip_dnl_inl.png
  spec/sim/*/codes.csv    the whole converter's ramp halves and sine at tt -> docs/plots/sim_codes.png
  spec/model/*/sndr.csv   the model's SNDR against frequency (ss seeds), with the sim bench's transistor SNDR at
                          121 MHz (tt)                                     -> docs/plots/sndr_frequency.png
  spec/th_hd3*/*/run.log  the T/H's HD3 at 58.6 and 121.1 MHz at each corner, with the model bench's own T/H runs
                          (ss seeds, about 55 and 117 MHz)                 -> docs/plots/th_hd3.png
  spec/th_hd3/tt*, spec/latch/tt*, spec/flow/*: the power by block at tt  -> docs/plots/power_blocks.png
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


def read_codes(path, runs=("ramp_lo", "ramp_hi", "sine")):
    """The counted samples (window not empty) of the sim bench's codes.csv, of the given runs in that order, each in
    time order. A missing file, or a run without its window, is an error."""
    if not os.path.isfile(path):
        sys.exit(f"plots: no {path}")
    with open(path) as f:
        rows = [row for row in csv.DictReader(f) if row["window"] and row["run"] in runs]
    rows.sort(key=lambda r: (runs.index(r["run"]), float(r["instant_ns"])))
    if [r for r in runs if not any(row["run"] == r for row in rows)]:
        sys.exit(f"plots: {path} lacks a run's window")
    return rows


def draw_codes(a, rows):
    """The codes of rows (read_codes) against their sample number, with the input in LSB; a dotted line between runs."""
    vid = np.array([float(r["vid_v"]) for r in rows])
    code = np.array([int(r["code"]) for r in rows])
    n = np.arange(len(rows))
    a.plot(n, code, ".", ms=2.5, label="code (latency aligned)")
    a.plot(n, vid / 0.025 + 15.5, lw=0.8, label="input / LSB + 15.5")
    for j in range(1, len(rows)):
        if rows[j]["run"] != rows[j - 1]["run"]:
            a.axvline(j - 0.5, color="k", lw=0.6, ls=":")
    a.set_ylabel("code")
    a.grid(alpha=0.3)


def sim_plot(out, target):
    files = sorted(glob.glob(os.path.join(out, "spec", "sim", "*", "codes.csv")))
    if not files:
        sys.exit(f"plots: no codes.csv under {out}/spec/sim")
    # the three runs' windows one after the other: ramp low half, ramp high half, sine
    rows = read_codes(files[0])
    fig, a = plt.subplots(figsize=(7, 3.2))
    draw_codes(a, rows)
    a.set_xlabel("sample (ramp low half, ramp high half, sine: three runs)")
    a.set_title(f"Whole converter as transistors, ramp and 121 MHz sine ({os.path.basename(os.path.dirname(files[0]))})",
                fontsize=10)
    a.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(target, dpi=90)


def bench_figures(out, bench):
    """{run point: {name: value}} from each run's logs of one bench (run.log and post.log for a deck, command.log for a command)."""
    found = {}
    for folder in sorted(glob.glob(os.path.join(out, "spec", bench, "*"))):
        if not os.path.isdir(folder):
            continue
        values = {}
        for log in ("run.log", "post.log", "command.log"):
            path = os.path.join(folder, log)
            if os.path.exists(path):
                with open(path) as f:
                    for line in f:
                        parts = line.split("=")
                        if len(parts) == 2 and parts[0].strip().isidentifier():
                            try:
                                values[parts[0].strip()] = float(parts[1].split()[0])
                            except (ValueError, IndexError):
                                pass
        if values:
            found[os.path.basename(folder)] = values
    if not found:
        sys.exit(f"plots: no run of the {bench} bench under {out}/spec/{bench}")
    return found


def read_sndr(path):
    """(input frequencies in MHz, SNDR in dB) of the model bench's sndr.csv; a missing or empty table is an error."""
    if not os.path.isfile(path):
        sys.exit(f"plots: no {path}")
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        sys.exit(f"plots: {path} holds no row")
    return [float(r["fin_mhz"]) for r in rows], [float(r["sndr_db"]) for r in rows]


def sndr_plot(out, sim_out, target):
    files = sorted(glob.glob(os.path.join(out, "spec", "model", "*", "sndr.csv")))
    if not files:
        sys.exit(f"plots: no sndr.csv under {out}/spec/model")
    sim = bench_figures(sim_out, "sim")
    fig, a = plt.subplots(figsize=(7, 3.4))
    for path in files:
        a.plot(*read_sndr(path), "o-", color="tab:red", alpha=0.4, lw=0.8, ms=3)
    a.plot([], [], "o-", color="tab:red", label=f"model, ss, {len(files)} seeds (1024 samples, -0.5 dBFS)")
    for point, values in sim.items():
        if "sndr_db" in values:
            a.plot([121.09375], [values["sndr_db"]], "ks", ms=6, label=f"transistors, sim bench ({point}, 64 samples)")
    a.axhline(28, color="k", ls="--", lw=0.8, label="limit at 120 MHz (ss with mismatch)")
    a.set_xlabel("input frequency (MHz)")
    a.set_ylabel("SNDR (dB)")
    a.set_ylim(26, 33)
    a.grid(alpha=0.3)
    a.legend(fontsize=7, loc="lower left")
    a.set_title("SNDR against input frequency", fontsize=10)
    fig.tight_layout()
    fig.savefig(target, dpi=90)


def hd3_plot(out, target):
    low, high = bench_figures(out, "th_hd3"), bench_figures(out, "th_hd3_120")
    model = bench_figures(out, "model")
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    fig, a = plt.subplots(figsize=(7, 3.4))
    for point in sorted(set(low) | set(high)):
        xs, ys = [], []
        if "hd3_dbc" in low.get(point, {}):
            xs.append(15 / 64 * 250)
            ys.append(low[point]["hd3_dbc"])
        if "hd3_120_dbc" in high.get(point, {}):
            xs.append(31 / 64 * 250)
            ys.append(high[point]["hd3_120_dbc"])
        a.plot(xs, ys, "o-", color=colours.get(point[:2], "grey"), label=f"T/H benches, {point}")
    for point, values in model.items():
        if "th_hd3_60_dbc" in values and "th_hd3_120_dbc" in values:
            a.plot([7 / 32 * 250, 15 / 32 * 250], [values["th_hd3_60_dbc"], values["th_hd3_120_dbc"]], "x:",
                   color="tab:red", alpha=0.5)
    a.plot([], [], "x:", color="tab:red", label="model bench's T/H runs, ss seeds")
    a.set_xlabel("input frequency (MHz)")
    a.set_ylabel("HD3 of the held samples (dBc)")
    a.grid(alpha=0.3)
    a.legend(fontsize=7)
    a.set_title("T/H third harmonic, full-scale input", fontsize=10)
    fig.tight_layout()
    fig.savefig(target, dpi=90)


def power_plot(out, target):
    th = bench_figures(out, "th_hd3")
    latch = bench_figures(out, "latch")
    flow = bench_figures(out, "flow")
    tt = next((v for k, v in th.items() if k.startswith("tt")), None)
    lt = next((v for k, v in latch.items() if k.startswith("tt")), None)
    fl = next(iter(flow.values()))
    if tt is None or lt is None or "latch_uw" not in lt or "power_mw" not in fl:
        sys.exit("plots: the power by block needs th_hd3 and latch at tt and the flow's power")
    names = ["bias", "T/H", "ladder", "clock gen.", "preamp array", "33 latches", "encoder (flow)"]
    values = [tt["p_bias_mw"], tt["p_th_mw"], tt["p_ladder_mw"], tt["p_clkgen_mw"], tt["p_array_mw"],
              33 * lt["latch_uw"] / 1e3, fl["power_mw"]]
    fig, a = plt.subplots(figsize=(7, 3.2))
    a.barh(names, values, color="tab:blue")
    for y, v in enumerate(values):
        a.text(v, y, f" {v:.2f}", va="center", fontsize=8)
    a.set_xlabel("mW at tt (the encoder: OpenSTA's default activity at the fast corner)")
    a.set_title("Power by block", fontsize=10)
    a.grid(alpha=0.3, axis="x")
    fig.tight_layout()
    fig.savefig(target, dpi=90)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "fosca_flash")
    sim_out = sys.argv[2] if len(sys.argv) > 2 else out
    folder = os.path.join(ROOT, "docs", "plots")
    os.makedirs(folder, exist_ok=True)
    trip_plot(out, os.path.join(folder, "trip_dnl_inl.png"))
    sim_plot(sim_out, os.path.join(folder, "sim_codes.png"))
    sndr_plot(out, sim_out, os.path.join(folder, "sndr_frequency.png"))
    hd3_plot(out, os.path.join(folder, "th_hd3.png"))
    power_plot(out, os.path.join(folder, "power_blocks.png"))
    print(f"wrote {folder}: trip_dnl_inl, sndr_frequency, th_hd3, power_blocks from {out}; sim_codes from {sim_out}")


if __name__ == "__main__":
    main()
