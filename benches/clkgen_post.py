#!/usr/bin/env python3
"""clkgen bench, post: the clock schedule of fosca_clkgen read in every clock period.

Reads clkgen_d0.5.txt, clkgen_d0.4.txt and clkgen_d0.6.txt that benches/clkgen.sp wrote in its run folder
($SIGNOFF_DIR, or the folder given as the first argument): time and clk, phs, phsb, lclk, eqb, l1 (chain A's
output, which starts lclk, inside fosca_clkgen), q2 (l1 and q, where lclk and chain B start), rr (chain B's delayed
q2) and q (the 33rd latch's output). Every edge is the crossing of vdd/2, interpolated between the simulator's points.

Periods: the clk rises from the (SKIP+1)-th on, each with the next one after it (the first SKIP periods are the
start-up). In period n (clk rise c_n, next c_(n+1)):
  phs_fall   first fall of phs after c_n                    sampling instant; phs_fall_ps = phs_fall - c_n
  lclk_rise  first rise of lclk after c_n                    D1 = lclk_rise - c_n
  phs_rise   first rise of phs after phs_fall                D2 = phs_rise - lclk_rise (negative: track started
                                                             before the latches decided)
  lclk_fall  first fall of lclk after lclk_rise              lclk_high = lclk_fall - lclk_rise
  l1_next    first rise of l1 after c_(n+1)                  lclk_to_l1 = l1_next - lclk_fall (lclk has fallen
                                                             before the next period starts it)
  rr_to_l1   l1_next - the first fall of rr after lclk_rise (chain B reset before the next l1; printed)
  lclk_before_sample  the next period's phs_fall - lclk_fall (the latches' reset kick has this long to leave the
             T/H and the array before the next sampling instant; printed)
  decision   the latch's q crossing after lclk_rise, before the next lclk rise (q toggles every period)
  d2_margin  D2 - (decision + 0.1 ns): the interface's D2 minimum, the latch's decision time at this corner,
             supply and temperature plus 0.1 ns, read against the same period's decision
  period_margin  4 ns - (D1 + D2 + acquisition 0.7 ns + guard 0.2 ns)
  hold = phs_rise - phs_fall; track = c_(n+1) + the next phs fall's delay - phs_rise (the next period's
  phs_fall - phs_rise)
  skews: phsb's rise against phs's fall, phsb's fall against phs's rise (first phsb edges after them, within 0.3 ns)
  eqb: its first rise after phs_fall, its first fall after phs_rise
A period in which an edge is not found gives nan for the figures that need it: the figure then prints nan (a check
that cannot be read fails). Each figure is the worst period of the three duties (min or max, as named);
wrong_decisions counts the periods whose q did not toggle. Prints name = number lines; exits non-zero only when a
file is missing or does not parse.
"""
import math
import os
import sys

import numpy as np

DUTIES = ("0.5", "0.4", "0.6")
PER = 4e-9
SKIP = 2                 # start-up periods not read
ACQ, GUARD = 0.7e-9, 0.2e-9
D2_GUARD = 0.1e-9        # the interface: D2 >= the latch's decision time + 0.1 ns
COLUMNS = ("clk", "phs", "phsb", "lclk", "eqb", "l1", "q2", "rr", "q")


class PostError(Exception):
    """A file that cannot give figures: the bench fails."""


def crossings(t, v, level, rising):
    """Times at which v crosses level upward (rising) or downward, interpolated linearly."""
    above = v > level
    idx = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, stop=math.inf):
    """The first time in times that lies in (start, stop); nan when there is none or start is nan."""
    if not math.isfinite(start):
        return math.nan
    found = times[(times > start) & (times < stop)]
    return float(found[0]) if found.size else math.nan


def read(path):
    """One duty's waveforms: dict name -> array, 'time' included."""
    if not os.path.isfile(path):
        raise PostError(f"no {path}: the deck wrote no waveforms")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as err:
        raise PostError(f"{path} does not parse: {err}") from err
    if data.ndim != 2 or data.shape[1] != 1 + len(COLUMNS) or data.shape[0] < 100:
        raise PostError(f"{path} holds {data.shape} values, not time and {len(COLUMNS)} waveforms")
    wave = {"time": data[:, 0]}
    for i, name in enumerate(COLUMNS):
        wave[name] = data[:, 1 + i]
    return wave


def periods(wave):
    """Every read period's quantities (seconds; decision nan where q did not toggle), as a list of dicts."""
    t = wave["time"]
    vdd = float(np.max(wave["clk"]))
    half = vdd / 2
    up = {name: crossings(t, wave[name], half, True) for name in COLUMNS}
    down = {name: crossings(t, wave[name], half, False) for name in COLUMNS}
    clk = up["clk"]
    q_edges = np.sort(np.concatenate([up["q"], down["q"]]))
    rows = []
    for n in range(SKIP, len(clk) - 1):
        c, c_next = clk[n], clk[n + 1]
        phs_fall = first_after(down["phs"], c, c_next)
        lclk_rise = first_after(up["lclk"], c, c_next)
        phs_rise = first_after(up["phs"], phs_fall)
        next_phs_fall = first_after(down["phs"], c_next, clk[n + 2] if n + 2 < len(clk) else math.inf)
        lclk_fall = first_after(down["lclk"], lclk_rise)
        next_lclk_rise = first_after(up["lclk"], lclk_rise)
        l1_next = first_after(up["l1"], c_next)
        rr_fall = first_after(down["rr"], lclk_rise)
        decided = first_after(q_edges, lclk_rise, next_lclk_rise if math.isfinite(next_lclk_rise) else math.inf)
        phsb_rise = first_after(up["phsb"], phs_fall - 0.3e-9, phs_fall + 0.3e-9)
        phsb_fall = first_after(down["phsb"], phs_rise - 0.3e-9, phs_rise + 0.3e-9)
        eqb_rise = first_after(up["eqb"], phs_fall)
        eqb_fall = first_after(down["eqb"], phs_rise)
        d1 = lclk_rise - c
        d2 = phs_rise - lclk_rise
        decision = decided - lclk_rise
        rows.append({
            "d1": d1, "d2": d2, "decision": decision,
            "d2_margin": d2 - (decision + D2_GUARD),
            "period_margin": PER - (d1 + d2 + ACQ + GUARD),
            "phs_fall": phs_fall - c, "hold": phs_rise - phs_fall, "track": next_phs_fall - phs_rise,
            "lclk_high": lclk_fall - lclk_rise, "lclk_to_l1": l1_next - lclk_fall, "rr_to_l1": l1_next - rr_fall,
            "lclk_before_sample": next_phs_fall - lclk_fall,
            "skew_fall": phsb_rise - phs_fall, "skew_rise": phsb_fall - phs_rise,
            "eqb_release": eqb_rise - phs_fall, "eqb_on": eqb_fall - phs_rise,
            "wrong": 0 if math.isfinite(decided) else 1})
    return rows


def worst(values, how):
    """min or max over periods; nan if any period's value is nan (an edge not found)."""
    arr = np.asarray(values, dtype=float)
    if arr.size == 0 or np.any(~np.isfinite(arr)):
        return math.nan
    return float(arr.min() if how == "min" else arr.max())


def figures(rows):
    """The bench's figures from every period of every duty (dict name -> value; ns, ps as named)."""
    col = {key: [r[key] for r in rows] for key in rows[0]} if rows else {}
    if not rows:
        raise PostError("no period was read")
    skew = [(abs(f) + abs(r) + abs(abs(f) - abs(r))) / 2 for f, r in zip(col["skew_fall"], col["skew_rise"])]
    ns, ps = 1e9, 1e12
    return {
        "periods_read": len(rows),
        "d1_ns": worst(col["d1"], "max") * ns, "d1_min_ns": worst(col["d1"], "min") * ns,
        "d2_ns": worst(col["d2"], "min") * ns, "d2_max_ns": worst(col["d2"], "max") * ns,
        "decision_ns": worst(col["decision"], "max") * ns,
        "d2_margin_ns": worst(col["d2_margin"], "min") * ns,
        "period_margin_ns": worst(col["period_margin"], "min") * ns,
        "phs_fall_ps": worst(col["phs_fall"], "max") * ps,
        "hold_ns": worst(col["hold"], "min") * ns, "track_ns": worst(col["track"], "min") * ns,
        "lclk_high_ns": worst(col["lclk_high"], "max") * ns, "lclk_high_min_ns": worst(col["lclk_high"], "min") * ns,
        "lclk_to_l1_ns": worst(col["lclk_to_l1"], "min") * ns, "rr_to_l1_ns": worst(col["rr_to_l1"], "min") * ns,
        "lclk_before_sample_ns": worst(col["lclk_before_sample"], "min") * ns,
        "phs_phsb_skew_ps": worst(skew, "max") * ps,
        "eqb_release_ps": worst(col["eqb_release"], "max") * ps, "eqb_on_after_phs_ps": worst(col["eqb_on"], "max") * ps,
        "wrong_decisions": int(sum(col["wrong"])),
    }


def report(folder):
    rows = []
    for duty in DUTIES:
        rows += periods(read(os.path.join(folder, f"clkgen_d{duty}.txt")))
    found = figures(rows)
    for name, value in found.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return found


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        report(folder)
    except PostError as err:
        sys.exit(f"clkgen post: {err}")


if __name__ == "__main__":
    main()
