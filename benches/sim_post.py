#!/usr/bin/env python3
"""sim bench, post: codes, DNL, INL and missing codes from the two ramp halves; SNDR and code errors on the sine.

Reads the three runs of benches/sim.py from the bench's folder ($SIGNOFF_DIR, or the folder given as the first
argument): RUN/sim.txt for RUN in ramp_lo, ramp_hi, sine, each in columns of (time, value) pairs for clk, phs, vid,
c0..c4 as the template of benches/sim.py writes them, and sine/run.log for the sine run's power_mw.
  - sampling instants: each fall of phs (the T/H's hold starts) after the clock starts;
  - codes: the five code bits read 2 ns after each clk rise (the encoder registers on clk rise);
  - latency: the shift (0..6 clock periods) between a sample and its code that best matches the ideal
    quantization (mean |code error|) of the three runs' windows together; every run's own best shift is printed
    too. The sine's must be the same; each ramp half's may differ from it by one period and no more (else exit 1):
    a half of 0.25 LSB a sample cannot tell one period of latency from a quarter LSB of offset, and the converter's
    gain error moves the two halves' best shifts opposite ways (3 and 5 about the sine's 4 at ss -40 C, `make sim
    CORNER=ss TEMP=-40`) (find_latency). All three runs' codes are aligned by the common shift;
  - ramp: the samples of each half whose instants lie inside its ramp window (E4 to E4 + 68 periods; 68 a half),
    both halves together: DNL and INL from the code histogram (end codes 0 and 31 dropped), missing codes = codes
    that never occur (ends included), the mean code error against the ideal quantization;
  - sine: the 64 samples of the coherent window (31 cycles); SNDR, ENOB and HD3 of the codes;
  - aperture delay: the converter's own sampling instant against phs's fall. A sine of the known frequency is
    fitted to the sine's codes (each code at the middle of its interval; least squares, with offset); its phase
    against the input's gives the delay (the held value is the input that long after phs falls: negative when the
    T/H's bandwidth makes it lag). Code errors = samples whose code differs by more than one code from the ideal
    quantization of vid at phs's fall plus that delay (code_errors); the same count at phs's fall alone is printed
    too (code_errors_at_phs).
With the sine run alone (benches/sim.py's mode sine) the latency is the sine's own best shift, and only the sine's
figures are printed.
Writes codes.csv (run, instant, vid, code, ideal code, window) in the folder. Prints name = number lines. A missing
file, an unparsed value, latencies that disagree (above) or a window short of its samples exit non-zero.
"""
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import adc_metrics  # noqa: E402

T0, PER = 400e-9, 4e-9
NRAMP, NSETTLE, NSINE, CYCLES = 136, 8, 64, 31
NHALF = NRAMP // 2          # periods (and samples) of each ramp half
TR0 = T0 + 4 * PER          # E4: each ramp half and the sine start here, in their own runs
TS0 = TR0 + NSETTLE * PER   # the sine run's first sample of the coherent window
FIN = 121.09375e6           # the sine run: vid = AMP sin(2 pi FIN (t - TR0))
LSB = 0.025
LAGS = range(0, 7)
RUNS = ("ramp_lo", "ramp_hi", "sine")


class PostError(Exception):
    """A run whose data cannot give its figures: the bench fails."""


def aperture_delay(instants, codes, t_start=TR0):
    """The delay from the sampling instants (phs's falls) at which the input matches the codes best: a sine of
    frequency FIN, starting at t_start, fitted to the codes (code c stands for the middle of its interval,
    (c - 15.5) LSB), its phase against the input's. Wrapped into +-half the input's period."""
    w = 2 * math.pi * FIN
    x = (np.asarray(codes, dtype=float) - 15.5) * LSB
    basis = np.column_stack([np.sin(w * instants), np.cos(w * instants), np.ones(len(instants))])
    (a, b, _), *_ = np.linalg.lstsq(basis, x, rcond=None)
    phase = math.atan2(b, a)                   # codes ~ R sin(w t + phase); input at t + tau: sin(w (t + tau - t_start))
    tau = phase / w + t_start
    half = 0.5 / FIN
    return (tau + half) % (2 * half) - half


def edges(t, v, level, rising):
    above = v > level
    idx = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    # linear interpolation of each crossing
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_run(path):
    """One run's sim.txt: the waveforms, the sampling instants, vid at them, the codes read after each clk rise and
    their ideal quantization."""
    if not os.path.isfile(path):
        raise PostError(f"no {path}: the run wrote no waveforms")
    try:
        data = np.loadtxt(path)
    except ValueError as err:
        raise PostError(f"{path} does not parse: {err}") from err
    if data.ndim != 2 or data.shape[1] < 16 or data.shape[0] < 100:
        raise PostError(f"{path} holds {data.shape} values, not the 16 columns of a run")
    t = data[:, 0]
    clk, phs, vid = data[:, 1], data[:, 3], data[:, 5]
    bits = [data[:, 7 + 2 * b] for b in range(5)]
    vdd = clk.max()
    rises = edges(t, clk, vdd / 2, True)
    rises = rises[rises > T0 - 1e-9]
    falls = edges(t, phs, vdd / 2, False)
    falls = falls[falls > T0 - 1e-9]
    n = min(len(rises), len(falls))
    instants = falls[:n]
    vid_at = np.interp(instants, t, vid)
    read_at = rises + 2e-9
    read_at = read_at[read_at < t[-1]]
    codes = np.zeros(len(read_at), dtype=int)
    for b in range(5):
        codes += (np.interp(read_at, t, bits[b]) > vdd / 2).astype(int) << b
    ideal = adc_metrics.quantize(vid_at, adc_metrics.ideal_trips())
    return {"t": t, "vid": vid, "instants": instants, "vid_at": vid_at, "codes": codes, "ideal": ideal}


def ramp_window(run):
    """Indices of a half's samples inside its ramp window: E4 to E4 + NHALF periods."""
    s = run["instants"]
    return np.nonzero((s >= TR0) & (s <= TR0 + NHALF * PER))[0]


def sine_window(run):
    return np.nonzero(run["instants"] >= TS0 - 0.5 * PER)[0][:NSINE]


def lag_errors(run, window):
    """Mean |code - ideal code| over a window for each shift (clock periods) between a sample and its code; a shift
    whose codes the run ended before is left out."""
    codes, ideal = run["codes"], run["ideal"]
    return {lag: float(np.mean(np.abs(codes[window + lag] - ideal[window])))
            for lag in LAGS if window.size and window[-1] + lag < len(codes)}


def find_latency(errors):
    """The encoder's latency from the windows' lag errors (dict RUN -> lag_errors): each run's own best shift, and the
    shift that is best for the three runs together. A ramp of 0.25 LSB a sample tells one period of latency from
    0.25 LSB of offset only on average over its span: a half alone finds its best shift one period off wherever the
    converter's codes sit a quarter of an LSB off on its half (a gain error does that to both halves, in opposite
    directions). The sine, whose samples lie up to half the range apart, tells every shift from the next. Returns
    (latency, {RUN: its own best shift})."""
    own = {}
    for name, table in errors.items():
        if not table:
            raise PostError(f"{name}: no code of its window was read: no latency")
        own[name] = min(table, key=lambda lag: (table[lag], lag))
    common = [lag for lag in LAGS if all(lag in table for table in errors.values())]
    if not common:
        raise PostError("no shift has the codes of every run's window")
    latency = min(common, key=lambda lag: (sum(table[lag] for table in errors.values()), lag))
    return latency, own


def align(run, latency):
    """Each sample's code, latency periods later (-1 where the run ended before it)."""
    n = len(run["instants"])
    aligned = np.full(n, -1)
    ok = np.arange(n) + latency < len(run["codes"])
    aligned[ok] = run["codes"][np.arange(n)[ok] + latency]
    return aligned


def sine_figures(sine_run, aligned):
    """The sine's figures from its run and its codes aligned by the latency: SNDR, ENOB, HD3, aperture delay and the
    code errors at it and at phs's fall."""
    sine = sine_window(sine_run)
    if len(sine) != NSINE or np.any(aligned[sine] < 0):
        raise PostError(f"the sine window holds {np.count_nonzero(aligned[sine] >= 0)} aligned samples, "
                        f"not {NSINE}")
    codes = aligned[sine]
    spec = adc_metrics.spectrum_figures(codes.astype(float), CYCLES)
    at_phs = np.abs(codes - sine_run["ideal"][sine])
    tau = aperture_delay(sine_run["instants"][sine], codes)
    ideal_tau = adc_metrics.quantize(np.interp(sine_run["instants"][sine] + tau, sine_run["t"], sine_run["vid"]),
                                     adc_metrics.ideal_trips())
    errors = np.abs(codes - ideal_tau)
    return {"sndr_db": spec["sndr_db"], "enob": spec["enob"], "hd3_dbc": spec["hd3_dbc"],
            "aperture_delay_ps": tau * 1e12,
            "code_errors": int(np.count_nonzero(errors > 1)), "max_code_error": int(errors.max()),
            "code_errors_at_phs": int(np.count_nonzero(at_phs > 1)), "max_code_error_at_phs": int(at_phs.max())}


def check_finite(figures):
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise PostError(f"{name} is {value}")


def csv_rows(runs, aligned, windows):
    """Rows of codes.csv: (run, instant in ns, vid, aligned code, ideal code, the window a sample is counted in)."""
    rows = []
    for name, run in runs.items():
        marks = np.full(len(run["instants"]), "", dtype=object)
        marks[windows[name]] = "sine" if name == "sine" else "ramp"
        for i in range(len(run["instants"])):
            rows.append((name, run["instants"][i] * 1e9, run["vid_at"][i], int(aligned[name][i]), int(run["ideal"][i]),
                         marks[i]))
    return rows


def figures_of(runs):
    """Figures of the three runs (dict RUN -> read_run's dict). Returns (figures, rows of codes.csv, histogram)."""
    windows = {name: ramp_window(runs[name]) for name in ("ramp_lo", "ramp_hi")}
    sine_run = runs["sine"]
    windows["sine"] = sine_window(sine_run)
    errors = {name: lag_errors(runs[name], window) for name, window in windows.items()}
    latency, own = find_latency(errors)
    if own["sine"] != latency or max(abs(own[name] - latency) for name in ("ramp_lo", "ramp_hi")) > 1:
        raise PostError(f"the runs disagree on the encoder's latency: best shifts {own} (periods), {latency} for the "
                        f"three together; the sine's must be it, and a ramp half may lie one period off it (an offset "
                        f"of 0.25 LSB), no more")
    aligned = {name: align(run, latency) for name, run in runs.items()}
    ramp_codes, ramp_ideal = [], []
    for name in ("ramp_lo", "ramp_hi"):
        window = windows[name]
        codes = aligned[name][window]
        if window.size != NHALF or np.any(codes < 0):
            raise PostError(f"{name}: the ramp window holds {np.count_nonzero(codes >= 0)} coded samples, not {NHALF}")
        ramp_codes.append(codes)
        ramp_ideal.append(runs[name]["ideal"][window])
    ramp_codes, ramp_ideal = np.concatenate(ramp_codes), np.concatenate(ramp_ideal)
    hist = adc_metrics.histogram_figures(ramp_codes)
    figures = {"latency_cycles": latency, "latency_lo_cycles": own["ramp_lo"], "latency_hi_cycles": own["ramp_hi"],
               "latency_sine_cycles": own["sine"], "ramp_samples": len(ramp_codes), "missing_codes": hist["missing_codes"],
               "dnl_lsb": hist["dnl_lsb"], "inl_lsb": hist["inl_lsb"],
               "ramp_mean_code_error": float(np.mean(np.abs(ramp_codes - ramp_ideal)))}
    figures.update(sine_figures(sine_run, aligned["sine"]))
    check_finite(figures)
    return figures, csv_rows(runs, aligned, windows), np.bincount(ramp_codes, minlength=32)


def figures_of_sine(sine_run):
    """Figures of the sine run alone (mode sine of benches/sim.py): its own best shift is the latency. Returns
    (figures, rows of codes.csv)."""
    window = sine_window(sine_run)
    latency, _ = find_latency({"sine": lag_errors(sine_run, window)})
    aligned = align(sine_run, latency)
    figures = {"latency_cycles": latency}
    figures.update(sine_figures(sine_run, aligned))
    check_finite(figures)
    return figures, csv_rows({"sine": sine_run}, {"sine": aligned}, {"sine": window})


def power_from_log(path):
    """power_mw as the sine run's ngspice printed it."""
    if not os.path.isfile(path):
        raise PostError(f"no {path}: the sine run left no log")
    with open(path) as f:
        found = re.findall(r"(?m)^\s*power_mw\s*=\s*(\S+)\s*$", f.read())
    try:
        value = float(found[-1])
    except (IndexError, ValueError) as err:
        raise PostError(f"{path} holds no power_mw = number") from err
    if not math.isfinite(value):
        raise PostError(f"power_mw is {value} in {path}")
    return value


def report(folder, names=RUNS):
    """Reads the runs in folder (the three, or the sine alone), writes codes.csv, prints the figures. Raises
    PostError."""
    runs = {name: read_run(os.path.join(folder, name, "sim.txt")) for name in names}
    if tuple(names) == ("sine",):
        figures, rows = figures_of_sine(runs["sine"])
        counts = None
    elif tuple(names) == RUNS:
        figures, rows, counts = figures_of(runs)
    else:
        raise PostError(f"runs {names}: the post reads the three runs or the sine alone")
    figures["power_mw"] = power_from_log(os.path.join(folder, "sine", "run.log"))
    with open(os.path.join(folder, "codes.csv"), "w") as f:
        f.write("run,instant_ns,vid_v,code,ideal_code,window\n")
        for name, instant, vid, code, ideal, window in rows:
            f.write(f"{name},{instant:.4f},{vid:.6f},{code},{ideal},{window}\n")
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.4f}")
    if counts is not None:
        print("note: ramp histogram (both halves), codes 0..31: " + " ".join(str(c) for c in counts))
    return figures


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        report(folder)
    except PostError as err:
        sys.exit(f"sim post: {err}")


if __name__ == "__main__":
    main()
