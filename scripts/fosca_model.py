"""The real-number model of fosca-flash (model/fosca_adc.sv) from Python: parameters in, thresholds and SNDR out.

    thresholds(params, workdir) -> the model's 31 thresholds in volts, read from the code transitions of its
        output on a DC ramp over +-0.45 V in steps of RAMP_STEP_V (0.02 mV), noise off: its transfer, not its
        parameters.
    sndr(params, workdir, fin_hz, samples=1024, amplitude_v=..., phase=0) -> (SNDR in dB, codes): a coherent sine
        at 250 MS/s (fin_hz must put an odd whole number of cycles in the record), SNDR by adc_metrics.
    coherent(f_hz, samples) -> the coherent frequency nearest f_hz (odd cycles, below Nyquist).

params: a dict with crossing_v (31, input volts), gain (31, V/V), latch_offset_v (31, volts at the latch input),
and the T/H and chain keys th_tau_s, th_d1_s, th_d2_s2, th_track_s, settle_frac, noise_v, noise_seed (fosca_adc.sv
says what each is). Missing T/H keys mean an ideal T/H; missing chain keys, no settling error and no noise.
"""
import math
import os
import subprocess

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
import sys  # noqa: E402
sys.path.insert(0, HERE)
import adc_metrics  # noqa: E402

N = 31
FS_HZ = 250e6
FULL_SCALE_V = 0.4
AMPLITUDE_DEFAULT_V = FULL_SCALE_V * 10 ** (-0.5 / 20)   # -0.5 dBFS of the 0.8 V p-p range: 0.3776 V
RAMP_SPAN_V = 0.45
RAMP_STEP_V = 20e-6
SOURCES = [os.path.join(ROOT, "model", "fosca_adc.sv"), os.path.join(ROOT, "model", "fosca_adc_tb.sv")]
VECTOR_KEYS = ("crossing_v", "gain", "latch_offset_v")
SCALAR_KEYS = ("th_tau_s", "th_d1_s", "th_d2_s2", "th_track_s", "settle_frac", "noise_v", "noise_seed")


class ModelError(RuntimeError):
    pass


def write_params(params, path):
    """One "name value" line a value: vectors as name_1 .. name_31."""
    lines = []
    for key in VECTOR_KEYS:
        if key in params:
            values = list(params[key])
            if len(values) != N:
                raise ValueError(f"{key} has {len(values)} values, not {N}")
            if not all(math.isfinite(float(v)) for v in values):
                raise ValueError(f"{key} holds a value that is not a finite number: the model takes no such parameter")
            lines += [f"{key}_{k + 1} {float(v):.12e}" for k, v in enumerate(values)]
    for key in SCALAR_KEYS:
        if key in params and params[key] is not None:
            if not math.isfinite(float(params[key])):
                raise ValueError(f"{key} is not a finite number: the model takes no such parameter")
            lines.append(f"{key} {float(params[key]):.12e}")
    unknown = set(params) - set(VECTOR_KEYS) - set(SCALAR_KEYS)
    if unknown:
        raise ValueError(f"unknown model parameters: {sorted(unknown)}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def _compile(workdir):
    """iverilog -g2012 once a work folder (rebuilt when a source is newer)."""
    vvp = os.path.join(workdir, "fosca_adc.vvp")
    if os.path.exists(vvp) and all(os.path.getmtime(vvp) > os.path.getmtime(s) for s in SOURCES):
        return vvp
    done = subprocess.run(["iverilog", "-g2012", "-o", vvp] + SOURCES, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stderr.strip()[:500]}")
    return vvp


def run(params, workdir, stimulus, name):
    """Runs the model on one stimulus (a dict of the testbench's names); returns (codes, held, at_latch)."""
    os.makedirs(workdir, exist_ok=True)
    vvp = _compile(workdir)
    pfile = os.path.join(workdir, f"{name}_params.txt")
    sfile = os.path.join(workdir, f"{name}_stim.txt")
    ofile = os.path.join(workdir, f"{name}_out.txt")
    write_params(params, pfile)
    with open(sfile, "w") as f:
        f.write("".join(f"{k} {v!r}\n" for k, v in stimulus.items()))
    if os.path.exists(ofile):
        os.remove(ofile)
    # TEMP and TMPDIR are Icarus's folders for temporary files: a make variable TEMP=-40 must not reach it.
    environ = {k: v for k, v in os.environ.items() if k not in ("TEMP", "TMP")}
    done = subprocess.run(["vvp", "-n", vvp, f"+params={pfile}", f"+stim={sfile}", f"+out={ofile}"],
                          capture_output=True, text=True, cwd=workdir, env=environ)
    text = done.stdout + done.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as f:
        f.write(text)
    if done.returncode != 0 or "ERROR" in text or not os.path.exists(ofile):
        raise ModelError(f"the model's run {name} failed (exit {done.returncode}): {text.strip()[-400:]}")
    data = np.loadtxt(ofile, ndmin=2)
    if data.shape[0] != int(stimulus["samples"]):
        raise ModelError(f"the model's run {name} wrote {data.shape[0]} samples, not {stimulus['samples']}")
    return data[:, 0].astype(int), data[:, 1], data[:, 2]


def thresholds(params, workdir):
    """The model's 31 thresholds in volts: for each k the middle between the last ramp level whose code is below
    k and the next one (a code that jumps over k, or never reaches it, gives nan)."""
    quiet = dict(params)
    quiet["noise_v"] = 0.0            # static thresholds: no noise (the trip bench's are DC too)
    count = int(round(2 * RAMP_SPAN_V / RAMP_STEP_V)) + 1
    levels = -RAMP_SPAN_V + RAMP_STEP_V * np.arange(count)
    codes, _, _ = run(quiet, workdir, {"kind": 0, "samples": count, "settle": 2, "ramp_start_v": -RAMP_SPAN_V,
                                       "ramp_step_v": RAMP_STEP_V}, "ramp")
    trips = []
    for k in range(1, N + 1):
        above = np.nonzero(codes >= k)[0]
        if above.size == 0 or above[0] == 0:
            trips.append(math.nan)
            continue
        i = above[0]
        # a clean transfer: below k before i, at or above k from i on
        if np.any(codes[i:] < k):
            trips.append(math.nan)
            continue
        trips.append(0.5 * (levels[i - 1] + levels[i]))
    return trips


def coherent(f_hz, samples):
    """The coherent frequency nearest f_hz for a record of samples at 250 MS/s: an odd number of cycles (coprime
    with a power-of-two record, or any record with gcd 1), below Nyquist."""
    best = None
    for cycles in range(1, samples // 2):
        if math.gcd(cycles, samples) != 1:
            continue
        f = cycles * FS_HZ / samples
        if best is None or abs(f - f_hz) < abs(best[1] - f_hz):
            best = (cycles, f)
    return best[1]


def sndr(params, workdir, fin_hz, samples=1024, amplitude_v=AMPLITUDE_DEFAULT_V, phase=0.0, settle=16, name=None):
    """SNDR (dB) of the model's codes on a coherent sine, and the codes. phase (radians) is the sine's phase at
    the first recorded sampling instant."""
    cycles = fin_hz * samples / FS_HZ
    if abs(cycles - round(cycles)) > 1e-6 or math.gcd(int(round(cycles)), samples) != 1:
        raise ValueError(f"{fin_hz} Hz is not coherent in {samples} samples at 250 MS/s (cycles {cycles})")
    codes, _, _ = run(params, workdir, {"kind": 1, "samples": samples, "settle": settle, "amplitude_v": amplitude_v,
                                        "freq_hz": fin_hz, "phase_rad": phase, "offset_v": 0.0},
                      name or f"sine_{fin_hz / 1e6:.4f}mhz_{samples}")
    figures = adc_metrics.spectrum_figures(codes.astype(float), int(round(cycles)))
    return figures["sndr_db"], codes
