#!/usr/bin/env python3
"""sim bench, post: codes, DNL, INL and missing codes from the ramp; SNDR and code errors on the sine.

Reads sim.txt from the run folder ($SIGNOFF_DIR, or the folder given as the first argument): columns of
(time, value) pairs for clk, phs, vid, c0..c4 as benches/sim.sp writes them.
  - sampling instants: each fall of phs (the T/H's hold starts) after the clock starts;
  - codes: the five code bits read 2 ns after each clk rise (the encoder registers on clk rise);
  - latency: the shift (0..6 clock periods) between a sample and its code that best matches the ideal
    quantization of the ramp; printed;
  - ramp: samples whose instants lie inside the ramp window; DNL and INL from the code histogram
    (end codes 0 and 31 dropped), missing codes = codes that never occur (ends included);
  - sine: the 64 samples of the coherent window (31 cycles); SNDR of the codes;
  - aperture delay: the converter's own sampling instant against phs's fall. A sine of the known frequency is
    fitted to the sine's codes (each code at the middle of its interval; least squares, with offset); its phase
    against the input's gives the delay (the held value is the input that long after phs falls: negative when the
    T/H's bandwidth makes it lag). Code errors = samples whose code differs by more than one code from the ideal
    quantization of vid at phs's fall plus that delay (code_errors); the same count at phs's fall alone is printed
    too (code_errors_at_phs).
Writes codes.csv (instant, vid, code, ideal code) in the run folder. Prints name = number lines.
"""
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import adc_metrics  # noqa: E402

T0, PER = 400e-9, 4e-9
NRAMP, NSETTLE, NSINE, CYCLES = 136, 8, 64, 31
TR0 = T0 + 4 * PER
TR1 = TR0 + NRAMP * PER
TS0 = TR1 + NSETTLE * PER
FIN = 121.09375e6          # the deck's sine: vid = AMP sin(2 pi FIN (t - TR1))
LSB = 0.025


def aperture_delay(instants, codes):
    """The delay from the sampling instants (phs's falls) at which the input matches the codes best: a sine of
    frequency FIN fitted to the codes (code c stands for the middle of its interval, (c - 15.5) LSB), its phase
    against the input's. Wrapped into +-half the input's period."""
    w = 2 * math.pi * FIN
    x = (np.asarray(codes, dtype=float) - 15.5) * LSB
    basis = np.column_stack([np.sin(w * instants), np.cos(w * instants), np.ones(len(instants))])
    (a, b, _), *_ = np.linalg.lstsq(basis, x, rcond=None)
    phase = math.atan2(b, a)                   # codes ~ R sin(w t + phase); input at t + tau: sin(w (t + tau - TR1))
    tau = phase / w + TR1
    half = 0.5 / FIN
    return (tau + half) % (2 * half) - half


def edges(t, v, level, rising):
    above = v > level
    idx = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    # linear interpolation of each crossing
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    data = np.loadtxt(os.path.join(folder, "sim.txt"))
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
    ramp = np.nonzero((instants >= TR0) & (instants <= TR1))[0]
    best, latency = None, None
    for lag in range(0, 7):
        idx = ramp[ramp + lag < len(codes)]
        err = np.mean(np.abs(codes[idx + lag] - ideal[idx]))
        if best is None or err < best:
            best, latency = err, lag
    aligned = np.full(n, -1)
    ok = np.arange(n) + latency < len(codes)
    aligned[ok] = codes[np.arange(n)[ok] + latency]
    ramp_codes = aligned[ramp]
    ramp_codes = ramp_codes[ramp_codes >= 0]
    hist = adc_metrics.histogram_figures(ramp_codes)
    sine = np.nonzero(instants >= TS0 - 0.5 * PER)[0][:NSINE]
    figures = {"latency_cycles": latency, "ramp_samples": len(ramp_codes), "missing_codes": hist["missing_codes"],
               "dnl_lsb": hist["dnl_lsb"], "inl_lsb": hist["inl_lsb"],
               "ramp_mean_code_error": float(np.mean(np.abs(ramp_codes - ideal[ramp][: len(ramp_codes)])))}
    if len(sine) == NSINE and np.all(aligned[sine] >= 0):
        spec = adc_metrics.spectrum_figures(aligned[sine].astype(float), CYCLES)
        at_phs = np.abs(aligned[sine] - ideal[sine])
        tau = aperture_delay(instants[sine], aligned[sine])
        ideal_tau = adc_metrics.quantize(np.interp(instants[sine] + tau, t, vid), adc_metrics.ideal_trips())
        errors = np.abs(aligned[sine] - ideal_tau)
        figures |= {"sndr_db": spec["sndr_db"], "enob": spec["enob"], "hd3_dbc": spec["hd3_dbc"],
                    "aperture_delay_ps": tau * 1e12,
                    "code_errors": int(np.count_nonzero(errors > 1)), "max_code_error": int(errors.max()),
                    "code_errors_at_phs": int(np.count_nonzero(at_phs > 1)), "max_code_error_at_phs": int(at_phs.max())}
    else:
        figures |= {"sndr_db": math.nan, "code_errors": math.nan}
        print(f"note: the sine window holds {len(sine)} aligned samples, not {NSINE}")
    with open(os.path.join(folder, "codes.csv"), "w") as f:
        f.write("instant_ns,vid_v,code,ideal_code\n")
        for i in range(n):
            f.write(f"{instants[i] * 1e9:.4f},{vid_at[i]:.6f},{aligned[i]},{ideal[i]}\n")
    for name, value in figures.items():
        if isinstance(value, float) and math.isnan(value):
            print(f"{name} = nan")
        elif isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.4f}")
    counts = np.bincount(ramp_codes, minlength=32)
    print("note: ramp histogram, codes 0..31: " + " ".join(str(c) for c in counts))


if __name__ == "__main__":
    main()
