"""The small plots of `make sim` and `make model`, written beside each run's data in build/ (never into docs/plots,
whose datasheet plots scripts/plots.py draws from a sign-off run).

usage: python3 scripts/build_plots.py sim|model FOLDER
  sim FOLDER (build/sim): for each run point POINT under FOLDER, from POINT/codes.csv and POINT/figures.txt (what
      scripts/collect.py copies there from the sim bench's run):
        POINT/ramp_codes.png     the two ramp halves' codes (latency aligned) against the differential input, with
                                 the ideal 5-bit quantizer's, and against the sample; the bench's DNL, INL and
                                 missing codes in the title
        POINT/sine_spectrum.png  the spectrum of the sine's 64 codes (31 cycles of 121.09 MHz at 250 MS/s, no
                                 window) in dBFS, its harmonics 2..5 marked, its SNDR in the title. The SNDR is
                                 computed from the codes plotted and must equal the bench's sndr_db (figures.txt)
                                 within 0.01 dB
  model FOLDER (build/model): for each run point POINT under FOLDER, from POINT/sndr.csv and POINT/figures.txt:
        POINT/sndr_frequency.png the model's SNDR against input frequency (-0.5 dBFS, 1024 samples), with its SNDR
                                 on the sim bench's stimulus (64 samples) and an ideal quantizer's on that record
A folder with no run point, a point without its inputs, an input without its figures or rows: an error (exit 1),
and no PNG of that point is written.
"""
import csv
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import adc_metrics  # noqa: E402
import collect  # noqa: E402
import plots  # noqa: E402  (sets matplotlib's Agg back end)
import sim_post  # noqa: E402

import numpy as np  # noqa: E402

plt = plots.plt
FS_MHZ = 1e-6 / sim_post.PER          # 250 MS/s
FULL_SCALE_CODES = adc_metrics.FULL_SCALE_V / sim_post.LSB     # a full-scale sine's amplitude in codes (16)
FLOOR_DBFS = -100.0     # the spectrum's axis: a 64-sample record of 5-bit codes puts its bins near -45 dBFS


def fail(message):
    sys.exit(f"build_plots: {message}")


def points(folder):
    """The run points (sub-folders) under folder, sorted; none is an error."""
    if not os.path.isdir(folder):
        fail(f"no folder {folder}: no run to plot")
    found = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    if not found:
        fail(f"no run under {folder}: nothing to plot")
    return found


def needed(folder, *names):
    for name in names:
        if not os.path.isfile(os.path.join(folder, name)):
            fail(f"no {name} in {folder}: the run's data are missing")


def figures(folder, *names):
    """{name: number} of the run's figures.txt (name = value lines); each of names must be there and parse."""
    path = os.path.join(folder, "figures.txt")
    found = collect.figures(path)        # the make targets' own reader of name = value lines
    values = {}
    for name, text in found.items():
        try:
            values[name] = float(text)
        except ValueError:
            pass
    lacking = [name for name in names if name not in values]
    if lacking:
        fail(f"{path} holds no number for {', '.join(lacking)}")
    return values


def ramp_plot(folder, point, values, target):
    rows = plots.read_codes(os.path.join(folder, "codes.csv"), runs=("ramp_lo", "ramp_hi"))
    vid = np.array([float(r["vid_v"]) for r in rows]) * 1e3
    code = np.array([int(r["code"]) for r in rows])
    ideal = np.array([int(r["ideal_code"]) for r in rows])
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 5.8))
    a.step(vid, ideal, where="post", color="grey", lw=0.8, label="ideal 5-bit quantizer (25 mV LSB)")
    a.plot(vid, code, ".", ms=3, label="code (latency aligned)")
    a.set_xlabel("differential input at the sampling instant (mV)")
    a.set_ylabel("code")
    a.grid(alpha=0.3)
    a.legend(fontsize=8, loc="lower right")
    a.set_title(f"make sim, {point}: the ramp halves as transistors ({len(rows)} samples)\nDNL "
                f"{values['dnl_lsb']:.3f} LSB, INL {values['inl_lsb']:.3f} LSB, missing codes "
                f"{int(values['missing_codes'])} (the bench's, from the histogram)", fontsize=9)
    plots.draw_codes(b, rows)
    b.set_xlabel("sample (ramp low half, then ramp high half: two runs)")
    b.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(target, dpi=90)
    plt.close(fig)


def spectrum_plot(folder, point, values, target):
    rows = plots.read_codes(os.path.join(folder, "codes.csv"), runs=("sine",))
    codes = np.array([int(r["code"]) for r in rows], dtype=float)
    if codes.size != sim_post.NSINE:
        fail(f"{folder}/codes.csv holds {codes.size} samples of the sine's window, not {sim_post.NSINE}")
    spec_figures = adc_metrics.spectrum_figures(codes, sim_post.CYCLES)
    sndr = spec_figures["sndr_db"]
    if not math.isfinite(sndr) or abs(sndr - values["sndr_db"]) > 0.01:
        fail(f"the sine's codes in {folder}/codes.csv give SNDR {sndr:.4f} dB, its figures.txt sndr_db "
             f"{values['sndr_db']:.4f}: not the same run")
    n = codes.size
    spec = adc_metrics.power_spectrum(codes)
    dbfs = 10 * np.log10(np.maximum(spec, 1e-30) / (FULL_SCALE_CODES ** 2 * n ** 2 / 2))
    bins = np.arange(spec.size)
    fund, harmonics = adc_metrics.coherent_bins(n, sim_post.CYCLES)
    fig, a = plt.subplots(figsize=(7, 3.4))
    # a bin of no power at all (a record with a symmetry has them) would stretch the axis to -300 dBFS and below:
    # bins under the floor are drawn at it, and counted in the legend
    floor = FLOOR_DBFS
    shown = np.maximum(dbfs, floor)
    under = int(np.count_nonzero(dbfs[1:] < floor))
    a.vlines(bins[1:] * FS_MHZ / n, floor, shown[1:], color="tab:blue", lw=1.2)
    a.plot(bins[1:] * FS_MHZ / n, shown[1:], ".", color="tab:blue", ms=4,
           label=f"bins ({under} below {floor:.0f} dBFS, drawn at it)" if under else "bins")
    a.plot([fund * FS_MHZ / n], [dbfs[fund]], "o", color="tab:red", ms=5,
           label=f"fundamental, {sim_post.FIN / 1e6:.2f} MHz: {dbfs[fund]:.2f} dBFS")
    for h, k in harmonics.items():
        a.annotate(f"H{h}", (k * FS_MHZ / n, shown[k]), textcoords="offset points", xytext=(0, 4), ha="center",
                   fontsize=7)
    a.set_ylim(floor, 12)
    a.set_xlim(0, FS_MHZ / 2 + 3)
    a.set_xlabel(f"frequency (MHz; {FS_MHZ:.0f} MS/s, {n} samples, bin {FS_MHZ / n:.2f} MHz)")
    a.set_ylabel("dBFS")
    a.grid(alpha=0.3)
    a.legend(fontsize=8, loc="upper left")
    a.set_title(f"make sim, {point}: sine's codes as transistors, SNDR {sndr:.2f} dB (ENOB {spec_figures['enob']:.2f}),"
                f" HD3 {spec_figures['hd3_dbc']:.1f} dBc", fontsize=9)
    fig.tight_layout()
    fig.savefig(target, dpi=90)
    plt.close(fig)
    return sndr


def sim(folder):
    for point in points(folder):
        run = os.path.join(folder, point)
        needed(run, "codes.csv", "figures.txt")
        values = figures(run, "sndr_db", "dnl_lsb", "inl_lsb", "missing_codes")
        # both inputs are read before the first PNG is written: a run that fails leaves none
        plots.read_codes(os.path.join(run, "codes.csv"))
        ramp, spectrum = os.path.join(run, "ramp_codes.png"), os.path.join(run, "sine_spectrum.png")
        sndr = spectrum_plot(run, point, values, spectrum)
        ramp_plot(run, point, values, ramp)
        print(f"plots {point}: {ramp} (DNL {values['dnl_lsb']:.3f} LSB, INL {values['inl_lsb']:.3f} LSB), "
              f"{spectrum} (SNDR {sndr:.2f} dB)")


def model(folder):
    for point in points(folder):
        run = os.path.join(folder, point)
        needed(run, "sndr.csv", "figures.txt")
        values = figures(run, "sndr_sim_stimulus_db")
        fins, sndrs = plots.read_sndr(os.path.join(run, "sndr.csv"))
        target = os.path.join(run, "sndr_frequency.png")
        fig, a = plt.subplots(figsize=(7, 3.4))
        a.plot(fins, sndrs, "o-", color="tab:red", lw=1, ms=4, label="model (1024 samples, -0.5 dBFS)")
        for fin, value in zip(fins, sndrs):
            a.annotate(f"{value:.2f}", (fin, value), textcoords="offset points", xytext=(0, -6), ha="center",
                       va="top", fontsize=7)
        a.plot([sim_post.FIN / 1e6], [values["sndr_sim_stimulus_db"]], "s", color="tab:blue", ms=6,
               label=f"model on the sim bench's stimulus (64 samples): {values['sndr_sim_stimulus_db']:.2f} dB")
        if "sndr_sim_stimulus_ideal_db" in values:
            a.plot([sim_post.FIN / 1e6], [values["sndr_sim_stimulus_ideal_db"]], "s", mfc="none", color="tab:blue",
                   ms=6, label=f"ideal quantizer on that record: {values['sndr_sim_stimulus_ideal_db']:.2f} dB")
        a.axhline(6.02 * 5 + 1.76, color="grey", ls=":", lw=0.8, label="ideal 5 bits, full scale (31.86 dB)")
        a.axhline(28, color="k", ls="--", lw=0.8, label="limit at 120 MHz (ss with mismatch)")
        a.set_xlabel("input frequency (MHz)")
        a.set_ylabel("SNDR (dB)")
        a.grid(alpha=0.3)
        a.legend(fontsize=7, loc="lower left")
        standin = "; core blocks: the nominal stand-in" if values.get("core_blocks_standin") == 1 else ""
        a.set_title(f"make model, {point}: SNDR against input frequency{standin}", fontsize=9)
        fig.tight_layout()
        fig.savefig(target, dpi=90)
        plt.close(fig)
        print(f"plots {point}: {target} (SNDR {sndrs[0]:.2f} dB at {fins[0]:.2f} MHz to {sndrs[-1]:.2f} dB at "
              f"{fins[-1]:.2f} MHz)")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("sim", "model"):
        sys.exit(__doc__)
    {"sim": sim, "model": model}[sys.argv[1]](sys.argv[2])
