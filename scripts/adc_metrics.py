"""Static and dynamic figures of fosca-flash, as the specification defines them.

Static (trip bench): 31 trip points T1..T31 in volts of differential input.
    LSB    = (T31 - T1) / 30
    DNL_k  = (T(k+1) - T(k)) / LSB - 1,                 k = 1..30
    INL_k  = (T(k) - (T1 + (k - 1) LSB)) / LSB,          k = 1..31  (end-point line)
    code k (1..30) is missing when its width T(k+1) - T(k) <= 0;
    code 0 is missing when T1 < -0.4 V, code 31 when T31 > +0.4 V (outside the input range);
    a trip point not found (nan) is a missing code and makes DNL and INL nan.
    end room = min(T1 + 0.4 V, 0.4 V - T31): how far the outer thresholds lie inside the input range (negative
    when one lies outside, a missing code); nan when T1 or T31 is not found.

Histogram (sim bench): codes of a ramp that spans the range, end codes dropped.
    DNL_c = h(c) / mean(h(1..30)) - 1,  INL_c = cumulative sum of DNL (end-point adjusted)

Dynamic (sim bench): coherent sine, SNDR = 10 log10(P_fund / (P_total - P_dc - P_fund)).
"""
import math

import numpy as np

FULL_SCALE_V = 0.4      # half the 0.8 V p-p differential input range
N_THRESHOLDS = 31


def static_figures(trips):
    """dict of dnl_lsb, inl_lsb (worst magnitudes, nan if any trip point is missing), missing_codes,
    lsb_mv, end_room_mv and the per-code lists, from 31 trip points in volts (nan for one not found)."""
    t = np.asarray(trips, dtype=float)
    if t.shape != (N_THRESHOLDS,):
        raise ValueError(f"expected {N_THRESHOLDS} trip points, got {t.shape}")
    found = np.isfinite(t)
    missing = 0
    # A trip point not found is a missing code: count the code above it (or below, for T31).
    missing += int(np.count_nonzero(~found))
    widths = np.diff(t)
    both = found[:-1] & found[1:]
    missing += int(np.count_nonzero(both & (widths <= 0)))
    if found[0] and t[0] < -FULL_SCALE_V:
        missing += 1
    if found[-1] and t[-1] > FULL_SCALE_V:
        missing += 1
    room = (min(t[0] + FULL_SCALE_V, FULL_SCALE_V - t[-1]) * 1e3 if found[0] and found[-1] else math.nan)
    if not found.all():
        return {"dnl_lsb": math.nan, "inl_lsb": math.nan, "missing_codes": missing, "lsb_mv": math.nan,
                "end_room_mv": room, "dnl": [math.nan] * 30, "inl": [math.nan] * 31}
    lsb = (t[-1] - t[0]) / 30.0
    if lsb <= 0:
        return {"dnl_lsb": math.nan, "inl_lsb": math.nan, "missing_codes": max(missing, 1), "lsb_mv": lsb * 1e3,
                "end_room_mv": room, "dnl": [math.nan] * 30, "inl": [math.nan] * 31}
    dnl = widths / lsb - 1.0
    inl = (t - (t[0] + np.arange(N_THRESHOLDS) * lsb)) / lsb
    return {"dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl))), "missing_codes": missing,
            "lsb_mv": lsb * 1e3, "end_room_mv": room, "dnl": dnl.tolist(), "inl": inl.tolist()}


def histogram_figures(codes, n_codes=32):
    """DNL and INL from a ramp's code histogram (end codes 0 and n-1 are over-range and dropped).
    Returns dnl_lsb, inl_lsb (worst magnitudes), missing_codes (codes that never occur, ends included),
    and the per-code lists for codes 1..n-2."""
    c = np.asarray(codes, dtype=int)
    if c.size == 0 or c.min() < 0 or c.max() >= n_codes:
        raise ValueError("codes outside 0..%d" % (n_codes - 1))
    h = np.bincount(c, minlength=n_codes).astype(float)
    missing = int(np.count_nonzero(h == 0))
    inner = h[1:-1]
    mean = inner.mean()
    if mean <= 0:
        return {"dnl_lsb": math.nan, "inl_lsb": math.nan, "missing_codes": missing, "dnl": [], "inl": []}
    dnl = inner / mean - 1.0
    inl = np.cumsum(dnl) - dnl / 2.0          # mid-code INL of each inner code
    inl = inl - np.linspace(inl[0], inl[-1], inl.size)
    return {"dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl))), "missing_codes": missing,
            "dnl": dnl.tolist(), "inl": inl.tolist()}


def coherent_bins(n_samples, cycles):
    """The fundamental's bin and the aliased harmonic bins 2..5 of a coherent record."""
    def alias(b):
        b %= n_samples
        return min(b, n_samples - b)
    return cycles, {h: alias(h * cycles) for h in range(2, 6)}


def power_spectrum(samples):
    """The one-sided power of a record in each bin 0..n/2 (no window, the mean removed): |rfft|^2, doubled above
    DC. A sine of amplitude A on a bin gives A^2 n^2 / 2 there."""
    x = np.asarray(samples, dtype=float)
    spec = np.abs(np.fft.rfft(x - x.mean())) ** 2
    spec[1:] *= 2.0
    return spec


def spectrum_figures(samples, cycles):
    """SNDR, SFDR-free figures and harmonics (dBc) of a coherent record (no window):
    sndr_db, hd2_dbc, hd3_dbc, enob."""
    x = np.asarray(samples, dtype=float)
    n = x.size
    if math.gcd(n, cycles) != 1 or not 0 < cycles < n / 2:
        raise ValueError("a coherent record needs cycles coprime with the record length, below n/2")
    spec = power_spectrum(x)
    fund_bin, harm = coherent_bins(n, cycles)
    p_fund = spec[fund_bin]
    p_rest = spec[1:].sum() - p_fund
    def dbc(b):
        return 10 * math.log10(max(spec[b], 1e-300) / p_fund)
    sndr = 10 * math.log10(p_fund / p_rest) if p_rest > 0 else math.inf
    return {"sndr_db": sndr, "hd2_dbc": dbc(harm[2]), "hd3_dbc": dbc(harm[3]),
            "enob": (sndr - 1.76) / 6.02}


def ideal_trips(lsb=0.025, offset=0.0):
    """The 31 ideal thresholds (k - 16) x LSB, k = 1..31."""
    return [(k - 16) * lsb + offset for k in range(1, N_THRESHOLDS + 1)]


def quantize(v, trips):
    """Code of each input: the number of thresholds below it."""
    t = np.sort(np.asarray(trips, dtype=float))
    return np.searchsorted(t, np.asarray(v, dtype=float), side="right")
