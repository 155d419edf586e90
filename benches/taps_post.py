"""Post-processing of the taps bench (benches/taps.sp; design review D1, the taps' memory).

Reads taps_clocked.txt and taps_idle.txt that the deck wrote in its run folder ($SIGNOFF_DIR): time, lclk, vid,
vbn, vbp, r0 .. r17. The taps are read as lclk rises through half of vdd (linear interpolation between time points);
vid read at the same instant names the level that sample converts (the level changes 2.3 ns after a clk rise, after
that period's lclk). Consecutive samples at the same vid are one level; every level after the first follows a change.

For change j and tap i (r1 .. r16), with x_n the tap at lclk in the level's n-th period (n = 1 .. H) and x_H its last:
memory = max over n = 1 .. H - 1 of |x_n - x_H|, in LSB (25 mV): a tap's error in volts is input-referred, since
the taps are the preamps' references. Prints mem_lsb (max over taps and changes), mem_r<i>_lsb, mem_c<j>_lsb,
mem_n1_lsb and mem_n2_lsb (first and second period alone), first/second-period figures of r1, r8, r16 per change,
mem_pair_lsb (the same on r_i - r_(17-i), preamp i's threshold, i = 0 .. 8: the row tap_memory's figure), vbn and vbp's memory in mV (the bias, which the
review saw move), tail_lsb (the steady state's evidence: max over levels and taps of |x_H - x_(H-1)| and
|x_H - x_(H-2)|), clockstart_lsb (the first level's memory after the clock starts), kick_dc_mv (clocked
steady state at vid = 0 minus the idle final, largest tap: the kicks' mean shift), startup_lsb (idle taps at the
clock's start, 400 ns, against the idle final at 1200 ns), startup_drift_lsb (1000 ns against 1200 ns) and periods.
Exits non-zero when a file or a reading is missing.
"""
import os
import sys

import numpy as np

LSB = 0.025
T0 = 400e-9
PER = 4e-9
TAPS = range(1, 17)          # the decoupled taps, r1 .. r16
WATCH = (1, 8, 16)           # the review's taps: per-change first and second periods printed
COLS = ["time", "lclk", "vid", "vbn", "vbp"] + [f"r{i}" for i in range(18)]


def load(run, name):
    path = os.path.join(run, name)
    if not os.path.exists(path):
        print(f"taps: {path} is missing")
        print("mem_lsb = nan")
        print("mem_pair_lsb = nan")
        sys.exit(1)
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[1] != len(COLS):
        print(f"taps: {path} has {d.shape} columns, expected {len(COLS)}")
        print("mem_lsb = nan")
        print("mem_pair_lsb = nan")
        sys.exit(1)
    return {c: d[:, k] for k, c in enumerate(COLS)}


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    w = load(run, "taps_clocked.txt")
    idle = load(run, "taps_idle.txt")
    t, lclk = w["time"], w["lclk"]
    vdd = float(os.environ.get("SIGNOFF_VDD", np.max(lclk)))
    thr = 0.5 * vdd
    up = np.where((lclk[:-1] < thr) & (lclk[1:] >= thr) & (t[:-1] > T0 - 1e-9))[0]
    ts = t[up] + (thr - lclk[up]) * (t[up + 1] - t[up]) / (lclk[up + 1] - lclk[up])
    periods = (t[-1] - T0) / PER
    expected = int(round(periods))
    if len(ts) != expected:
        print(f"taps: {len(ts)} lclk rises found in {expected} clocked periods")
        print("mem_lsb = nan")
        print("mem_pair_lsb = nan")
        sys.exit(1)
    at = {c: np.interp(ts, t, w[c]) for c in COLS[2:]}
    vid = np.round(at["vid"], 4)
    # levels: runs of equal vid (start index, end index exclusive)
    edges = [0] + [n for n in range(1, len(vid)) if vid[n] != vid[n - 1]] + [len(vid)]
    levels = [(edges[j], edges[j + 1]) for j in range(len(edges) - 1)]
    if len(levels) < 2 or min(b - a for a, b in levels) < 4:
        print(f"taps: levels found {[(float(vid[a]), b - a) for a, b in levels]}: need two or more of 4 periods or more")
        print("mem_lsb = nan")
        print("mem_pair_lsb = nan")
        sys.exit(1)
    print("taps: levels (vid V, periods): " + ", ".join(f"{vid[a]:+.3f} x {b - a}" for a, b in levels))

    def memory(x, a, b):
        """max |x_n - x_last| over the level's periods before the last, and the deviations themselves"""
        dev = x[a:b] - x[b - 1]
        return float(np.max(np.abs(dev[:-1]))), dev

    mem_tap = {i: 0.0 for i in TAPS}
    mem_change, n1, n2, tail, pair, bias = [], 0.0, 0.0, 0.0, 0.0, {"vbn": 0.0, "vbp": 0.0}
    for j, (a, b) in enumerate(levels):
        for i in TAPS:
            x = at[f"r{i}"]
            tail = max(tail, abs(x[b - 1] - x[b - 2]), abs(x[b - 1] - x[b - 3]))
        if j == 0:
            continue
        worst = 0.0
        for i in TAPS:
            m, dev = memory(at[f"r{i}"], a, b)
            mem_tap[i] = max(mem_tap[i], m)
            worst = max(worst, m)
            n1, n2 = max(n1, abs(dev[0])), max(n2, abs(dev[1]))
            if i in WATCH:
                print(f"r{i}_c{j}_n1_lsb = {dev[0] / LSB:.4f}")
                print(f"r{i}_c{j}_n2_lsb = {dev[1] / LSB:.4f}")
        for i in range(0, 9):      # preamps 0..8 (and 17..9, the same pairs mirrored); 0 is the interface amplifier
            m, _ = memory(at[f"r{i}"] - at[f"r{17 - i}"], a, b)
            pair = max(pair, m)
        for key in bias:
            m, _ = memory(at[key], a, b)
            bias[key] = max(bias[key], m)
        mem_change.append(worst)
        print(f"mem_c{j}_lsb = {worst / LSB:.4f}")
        print(f"taps: change {j}: vid {vid[a - 1]:+.3f} -> {vid[a]:+.3f} V, {b - a} periods")
    for i in TAPS:
        print(f"mem_r{i}_lsb = {mem_tap[i] / LSB:.4f}")
    print(f"mem_n1_lsb = {n1 / LSB:.4f}")
    print(f"mem_n2_lsb = {n2 / LSB:.4f}")
    print(f"mem_pair_lsb = {pair / LSB:.4f}")
    print(f"vbn_mem_mv = {bias['vbn'] * 1e3:.3f}")
    print(f"vbp_mem_mv = {bias['vbp'] * 1e3:.3f}")
    print(f"tail_lsb = {tail / LSB:.4f}")

    # the first level: from the clock's start (idle) to clocked
    a, b = levels[0]
    cs = max(memory(at[f"r{i}"], a, b)[0] for i in TAPS)
    print(f"clockstart_lsb = {cs / LSB:.4f}")

    # the idle start: taps at 400 ns against the idle final (1200 ns)
    ti = idle["time"]
    if ti[-1] < 1199e-9:
        print("taps: the idle transient ended early")
        print("mem_lsb = nan")
        print("mem_pair_lsb = nan")
        sys.exit(1)
    fin = {i: float(np.interp(ti[-1], ti, idle[f"r{i}"])) for i in TAPS}
    startup = max(abs(np.interp(T0, ti, idle[f"r{i}"]) - fin[i]) for i in TAPS)
    drift = max(abs(np.interp(1000e-9, ti, idle[f"r{i}"]) - fin[i]) for i in TAPS)
    kick = max((abs(at[f"r{i}"][b - 1] - fin[i]) for i in TAPS))
    print(f"startup_lsb = {startup / LSB:.4f}")
    print(f"startup_drift_lsb = {drift / LSB:.4f}")
    print(f"kick_dc_mv = {kick * 1e3:.3f}")
    for i in WATCH:
        print(f"r{i}_idle_400ns_v = {np.interp(T0, ti, idle[f'r{i}']):.5f}")
        print(f"r{i}_idle_final_v = {fin[i]:.5f}")
        print(f"r{i}_clocked_first_v = {at[f'r{i}'][b - 1]:.5f}")
    print(f"mem_lsb = {max(mem_change) / LSB:.4f}")
    print(f"periods = {periods:.1f}")


if __name__ == "__main__":
    main()
