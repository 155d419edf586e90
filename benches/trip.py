#!/usr/bin/env python3
"""trip bench: the 31 static trip points of fosca_core, input pins to latch outputs, at one corner and seed.

A command bench (signoff runs it once per corner and sample, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set). Method (architecture, section "Benches"; design review R5 and R6):

  pass 0  a slow transient ramp of the differential input over +-0.45 V, up and down, with the clock held
          low (the T/H tracks, the latches sit in reset), in place of the architecture's .dc (which fails
          gmin stepping at every point on this core and takes 12 s a point): the zero crossing c_k of each
          latch's input differential, averaged over the two directions, moved by the held-mode shift
          that the same run measures at five clocked levels (see ramp_pass), brackets its trip point
          in [c_k - W, c_k + W];
  pass 1-3 clocked transients, each a PWL staircase with one level per threshold, in rising order, one
          clock period a level (levels about an LSB apart; the array starts each hold from balance); the
          last decision of each level is read with `meas ... find v(tk) at=`
          (cannot fail inside the run) 1.8 ns after the decision's lclk rise would have been settled, i.e.
          3.8 ns after that sample's clk rise. Each pass halves every bracket (parallel bisection).
  Each transient starts with a supply ramp while the clock is held low, so the T/H tracks and the bias
  settles before the first sample; two warm-up samples are never read.

A trip point whose bracket has narrowed against an end that no reading confirmed is first read at that end (a
probe, in the next pass); only if the probe reads the near side as well is the bracket extended beyond that side (to
the nearest level, of another threshold, at which its latch read the other side, or else by 2W), and further passes
for it alone (at most EXTRA_PASSES more, a few levels each, two periods a level). The transients' step bound is 1 ns:
with the clock running the truncation error sets the steps (0.2 ns and 1 ns gave the same time in the first cut),
and the idle start and the unclocked ramp no longer take 0.2 ns steps.

Rules that make a missed trip point fail rather than pass (R6):
  - a reading more than 10 % of vdd off a rail is undecided: that latch's trip point is nan;
  - every reading of every latch bounds its trip point (a 1 below the level, a 0 above), so the levels of
    the other thresholds help; a latch that reads 1 more than 1 mV below a level where it read 0 (or the
    reverse), or cannot decide far from its bracket, is inconsistent: nan;
  - a trip point not bracketed to the final width after all passes (every reading on one side) is
    unbracketed: nan;
  - no dc crossing: nan. A nan trip point is a missing code and makes dnl_lsb and inl_lsb nan.
Final trip point: the middle of the last interval, 2W/8 wide (W = 6 mV: +-0.75 mV, 0.03 LSB).

Prints (name = number): t1_mv .. t31_mv, dnl_lsb, inl_lsb, missing_codes, lsb_mv, unbracketed,
undecided, inconsistent, fp1_mv .. fp31_mv (the draw fingerprint: latch-input differentials at vid = 0
from the ramp pass), periods, sim_seconds. Exits non-zero when a simulation fails.
"""
import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import adc_metrics  # noqa: E402

N = 31
PERIOD = 4e-9          # 250 MS/s
T_CLOCK0 = 400e-9      # clock starts once the supply ramp (5 ns) and the bias have settled (bias bench: 281 ns to 1 % at ss)
T_STEP = 2.3e-9        # a level changes 2.3 ns after a clk rise: the T/H tracks again by then (phs rises ~2.0 ns)
T_READ = 3.8e-9        # read a decision 3.8 ns after its clk rise (lclk rises ~1.4 ns; the SR latch holds)
WARMUP = 2             # samples before the first level's first sample (x TRIP_WARMUP_SCALE)
PPL = 1                # periods a level in the bisection passes (x TRIP_PERIODS_PER_LEVEL): the equalisers (design
                       # review C2) start each hold from balance, and a level is about one LSB from the one before
PPL_EXTENSION = 2      # periods a level in extension passes, whose levels may lie far apart (x TRIP_PERIODS_PER_LEVEL)
# Settings for design review C7's check only (the sign-off runs the defaults): the warm-up and the periods a level
# multiplied, and the levels taken in descending order.
WARMUP = WARMUP * int(os.environ.get("TRIP_WARMUP_SCALE", "1"))
PPL_SCALE = int(os.environ.get("TRIP_PERIODS_PER_LEVEL", "1"))
DESCENDING = os.environ.get("TRIP_ORDER", "ascending") == "descending"
BRACKET = 6e-3         # W: half-width of the bracket around its centre, volts of differential input
PASSES = 3             # 4 would give +-0.015 LSB; 3 keep the sign-off run within CI's hour (docs/cost.md)
EXTRA_PASSES = 4       # only for the trip points that left their bracket: an extension takes 3 or 4
RAMP_START = 400e-9    # the supply ramp (5 ns) and the bias settle first, as for the clocked passes
RAMP_TIME = 200e-9     # 0.9 V in 200 ns each way


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"trip: {name} is not set; run this bench through signoff")
    return value


def common(title):
    root = os.getcwd()
    return [f"* {title}",
            f'.include "{env("SIGNOFF_HEADER")}"',
            f'.include "{env("SIGNOFF_NETLIST")}"',
            f'.include "{root}/cells/fosca_core.spice"',
            "vrefp vrefp 0 dc 0.7125",
            "vrefn vrefn 0 dc 0.2875",
            # The differential input from two 50 ohm sources around 0.5 V; vidn carries vid in volts.
            "bip vps 0 v = 0.5 + v(vidn)/2",
            "bin vns 0 v = 0.5 - v(vidn)/2",
            "rsp vps vip 50",
            "rsn vns vin 50",
            "xcore vip vin vrefp vrefn clk " + " ".join(f"t{k}" for k in range(1, N + 1)) + " vdd 0 fosca_core",
            # KLU: three times faster than Sparse 1.3 on this core (measured); not used in the noise bench.
            ".option klu"]


def run(deck_text, name):
    folder = env("SIGNOFF_DIR")
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as f:
        f.write(deck_text)
    start = time.time()
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    bad = [line for line in text.split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                        r"no such vector|Unable to open|is not a valid|Too (few|many) parameters", line)]
    if done.returncode != 0 or bad:
        sys.exit(f"trip: ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    if "Transient op finished" in text:
        print(f"note: {name}: the operating point converged only by the transient fallback")
    return text, time.time() - start


def values(text):
    found = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)", text):
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            pass
    return found


def neighbour(k):
    """The latch whose threshold lies one LSB from k's, inside the range."""
    return k + 1 if k < N else k - 1


def ramp_pass(vdd):
    """Pass 0: the bracket. A .dc of the whole core fails dynamic gmin stepping at every point (the latches and
    the clock generator's one-shots are bistable) and takes about 12 s a point, so the sweep is a slow
    transient instead: clock held low (the T/H tracks, the latches sit in reset), vid ramped from -0.45 V to
    +0.45 V in 200 ns and back. Each latch input differential's zero crossing on the way up and on the way down
    are averaged, which cancels the array's lag behind the ramp (4.5 mV/ns x its delay).
    The held signal is not the tracked one: the switch's charge injection depends on the input, so the held
    gain is a few per cent off the tracked gain and the clocked thresholds move by up to about 10 mV at the ends
    (seen: tt, the first trip runs). So the same run then clocks the converter at five held levels, -0.375,
    -0.175, 0, +0.175 and +0.375 V, three periods each, and reads latches 1, 9, 16, 23 and 31's input
    differentials, and those of their neighbours one LSB away, as lclk starts to rise (10 % of vdd) on the third
    period: each gives that latch's held-mode crossing, level - d / A, with A the held gain from the two latches'
    readings (the ramp's slope is not the held gain: in track the array's equalisers are on); their differences
    from the tracked crossings, interpolated over the range, move every bracket's centre."""
    diffs = " ".join(f"v(xcore.li{k},xcore.on{k})" for k in range(1, N + 1))
    t_a, t_b, t_c = RAMP_START, RAMP_START + RAMP_TIME, RAMP_START + 2 * RAMP_TIME
    t_hc = t_c + 8e-9
    held = [(-0.375, 1), (-0.175, 9), (0.0, 16), (0.175, 23), (0.375, 31)]
    pwl = [(0, -0.45), (t_a, -0.45), (t_b, 0.45), (t_c, -0.45), (t_c + 1e-9, held[0][0])]
    for j in range(1, len(held)):
        t_change = t_hc + (3 * j - 1) * PERIOD + T_STEP
        pwl += [(t_change, held[j - 1][0]), (t_change + 50e-12, held[j][0])]
    t_stop = t_hc + 3 * len(held) * PERIOD
    meas = []
    for j, (level, k) in enumerate(held):
        for m in (k, neighbour(k)):
            meas += [f"let d{m} = v(xcore.li{m}) - v(xcore.on{m})",
                     f"meas tran h{m} find d{m} when v(xcore.lclk)={0.1 * vdd:.4f} rise={3 * j + 3} td={t_hc - 1e-9:.6e}"]
    lines = common("trip bench, pass 0: slow ramp bracket with the clock held low, then three held levels") + [
        f"vdd vdd 0 pwl(0 0 5n {vdd})",
        f"vclk clk 0 pulse(0 {vdd} {t_hc:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
        "vid vidn 0 pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in pwl) + ")",
        ".save v(vidn) v(xcore.lclk) " + " ".join(f"v(xcore.li{k}) v(xcore.on{k})" for k in range(1, N + 1)),
        ".control",
        f"tran 0.1n {t_stop:.6e} 0 1n",
        *meas,
        f"wrdata ramp.txt v(vidn) {diffs}",
        ".endc", ".end"]
    text, seconds = run("\n".join(lines) + "\n", "pass0_ramp")
    found = values(text)
    rows = []
    with open(os.path.join(env("SIGNOFF_DIR"), "ramp.txt")) as f:
        for line in f:
            words = line.split()
            if words:
                rows.append([float(w) for w in words])
    t = [row[0] for row in rows]
    vid = [row[1] for row in rows]
    cols = [[row[2 * k + 3] for row in rows] for k in range(N)]
    up = [i for i in range(len(t) - 1) if t_a <= t[i] and t[i + 1] <= t_b]
    down = [i for i in range(len(t) - 1) if t_b <= t[i] and t[i + 1] <= t_c]

    def crossing(d, span, rising, ideal):
        """(crossing, slope) of the zero crossing nearest the ideal threshold; (nan, nan) if none."""
        best, slope = math.nan, math.nan
        for i in span:
            if ((d[i] < 0 <= d[i + 1]) if rising else (d[i] >= 0 > d[i + 1])) and vid[i + 1] != vid[i]:
                x = vid[i] + (vid[i + 1] - vid[i]) * (-d[i]) / (d[i + 1] - d[i])
                if math.isnan(best) or abs(x - ideal) < abs(best - ideal):
                    best, slope = x, (d[i + 1] - d[i]) / (vid[i + 1] - vid[i])
        return best, slope

    def at_zero(d, span):
        for i in span:
            if vid[i] * vid[i + 1] <= 0 and vid[i + 1] != vid[i]:
                return d[i] + (d[i + 1] - d[i]) * (0 - vid[i]) / (vid[i + 1] - vid[i])
        return math.nan

    crossings, slopes, fingerprint = [], [], []
    for k in range(N):
        ideal = (k + 1 - 16) * 0.025
        c_up, a_up = crossing(cols[k], up, True, ideal)
        c_down, a_down = crossing(cols[k], down, False, ideal)
        crossings.append((c_up + c_down) / 2)
        slopes.append((a_up + a_down) / 2)
        fingerprint.append((at_zero(cols[k], up) + at_zero(cols[k], down)) / 2)
    # Held-mode correction of the bracket centres.
    points = []
    for level, k in held:
        m = neighbour(k)
        for key in (f"h{k}", f"h{m}"):
            if key not in found:
                sys.exit(f"trip: the held-level reading {key} is missing; see pass0_ramp.log")
        # Held gain from the two latches about the level, whose thresholds lie one LSB apart: d_j = A (level - T_j).
        # Not the ramp's slope: with the clock held low the array's output equalisers are on (track), which
        # shrinks the tracked differentials about tenfold but leaves their zero crossings.
        c = crossings[k - 1]
        a = (found[f"h{k}"] - found[f"h{m}"]) / ((m - k) * 0.025)
        if math.isnan(c) or not a > 0:
            continue
        points.append((c, level - found[f"h{k}"] / a - c))
    centres = []
    for k in range(N):
        c = crossings[k]
        if math.isnan(c) or not points:
            centres.append(c)
            continue
        xs = [p[0] for p in points]
        ys = [p[1] for p in points]
        if c <= xs[0]:
            corr = ys[0]
        elif c >= xs[-1]:
            corr = ys[-1]
        else:
            i = max(i for i in range(len(xs) - 1) if xs[i] <= c)
            corr = ys[i] + (ys[i + 1] - ys[i]) * (c - xs[i]) / (xs[i + 1] - xs[i])
        centres.append(c + corr)
    for c, corr in points:
        print(f"note: held-mode shift at {c * 1e3:.1f} mV: {corr * 1e3:+.2f} mV")
    return crossings, centres, fingerprint, seconds


def clocked_pass(vdd, levels, number, ppl):
    """levels: list of (vid) in the pass's order; ppl periods a level, the last one read. Returns the 31 readings
    (volts) at each level."""
    n_samples = WARMUP + ppl * len(levels)
    pwl = [(0.0, levels[0])]
    for j in range(1, len(levels)):
        t_change = T_CLOCK0 + (WARMUP + ppl * j - 1) * PERIOD + T_STEP
        pwl += [(t_change, levels[j - 1]), (t_change + 50e-12, levels[j])]
    read_times = [T_CLOCK0 + (WARMUP + ppl * j + ppl - 1) * PERIOD + T_READ for j in range(len(levels))]
    t_stop = read_times[-1] + 0.2e-9
    pwl_text = " ".join(f"{t:.6e} {v:.7f}" for t, v in pwl)
    meas = [f"meas tran r{k}_{j} find v(t{k}) at={t:.6e}" for j, t in enumerate(read_times) for k in range(1, N + 1)]
    lines = common(f"trip bench, pass {number}: clocked staircase") + [
        f"vdd vdd 0 pwl(0 0 5n {vdd})",
        f"vclk clk 0 pulse(0 {vdd} {T_CLOCK0:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
        f"vid vidn 0 pwl({pwl_text})",
        ".save " + " ".join(f"v(t{k})" for k in range(1, N + 1)),
        ".control",
        f"tran 20p {t_stop:.6e} 0 1n",
        *meas,
        ".endc", ".end"]
    text, seconds = run("\n".join(lines) + "\n", f"pass{number}_tran")
    found = values(text)
    readings = []
    for j in range(len(levels)):
        row = []
        for k in range(1, N + 1):
            key = f"r{k}_{j}"
            if key not in found:
                sys.exit(f"trip: pass {number} printed no {key}; see pass{number}_tran.log")
            row.append(found[key])
        readings.append(row)
    return readings, n_samples + T_CLOCK0 / PERIOD, seconds


def main():
    vdd = float(env("SIGNOFF_VDD"))
    crossings, centres, fingerprint, seconds = ramp_pass(vdd)
    total_seconds, periods, passes_run = seconds, 0.0, 0
    lo = [c - BRACKET for c in centres]
    hi = [c + BRACKET for c in centres]
    moved_lo, moved_hi = [False] * N, [False] * N
    bad = {"undecided": [False] * N, "inconsistent": [False] * N}
    target = 2 * BRACKET / 2 ** PASSES * 1.001
    real_lo, real_hi = [-math.inf] * N, [math.inf] * N   # every level read 0 lies below the trip point, 1 above

    def update(i, level, above):
        """Every reading bounds latch i's trip point, at its own level or at another threshold's: a 1 means the
        trip point lies below the level, a 0 above it. A bound that lies beyond the bracket's tentative end
        moves that end with it (the bracket keeps its width W beyond the new bound); a reading more than 1 mV
        past a bound set by an earlier reading of the other side is inconsistent (nan)."""
        if above:
            real_hi[i] = min(real_hi[i], level)
            if moved_lo[i] and level < lo[i] - 1e-3:
                bad["inconsistent"][i] = True
            elif level <= hi[i] and (not moved_lo[i] or level > lo[i]):
                hi[i], moved_hi[i] = level, True
                if not moved_lo[i] and lo[i] >= level:
                    lo[i] = level - BRACKET
        else:
            real_lo[i] = max(real_lo[i], level)
            if moved_hi[i] and level > hi[i] + 1e-3:
                bad["inconsistent"][i] = True
            elif level >= lo[i] and (not moved_hi[i] or level < hi[i]):
                lo[i], moved_lo[i] = level, True
                if not moved_hi[i] and hi[i] <= level:
                    hi[i] = level + BRACKET

    probed = [False] * N
    for number in range(1, PASSES + EXTRA_PASSES + 1):
        probe = {}
        for k in range(N):
            # A bracket that has narrowed against an end no reading has confirmed is first read at that end (a
            # probe): a reading on the far side closes it. Only if the probe reads the near side too is the
            # bracket extended beyond that side: to the nearest level at which the latch read the other side
            # (another threshold's), or else by 2W.
            if hi[k] - lo[k] <= target and not (moved_lo[k] and moved_hi[k]):
                if not probed[k]:
                    probe[k] = hi[k] if moved_lo[k] else lo[k]
                    probed[k] = True
                    continue
                probed[k] = False
                if moved_lo[k]:
                    hi[k] = real_hi[k] if math.isfinite(real_hi[k]) else hi[k] + 2 * BRACKET
                    moved_hi[k] = math.isfinite(real_hi[k])
                else:
                    lo[k] = real_lo[k] if math.isfinite(real_lo[k]) else lo[k] - 2 * BRACKET
                    moved_lo[k] = math.isfinite(real_lo[k])
        active = [k for k in range(N) if not math.isnan(crossings[k]) and not any(flag[k] for flag in bad.values())
                  and not (moved_lo[k] and moved_hi[k] and hi[k] - lo[k] <= target)]
        if not active:
            break
        level_of = {k: probe.get(k, (lo[k] + hi[k]) / 2) for k in active}
        order = sorted(active, key=lambda k: level_of[k], reverse=DESCENDING)
        levels = [level_of[k] for k in order]
        ppl = (PPL if number <= PASSES else PPL_EXTENSION) * PPL_SCALE
        readings, pass_periods, seconds = clocked_pass(vdd, levels, number, ppl)
        total_seconds += seconds
        periods += pass_periods
        passes_run = number
        for j, k in enumerate(order):
            level = levels[j]
            for i in range(N):
                if math.isnan(centres[i]) or bad["inconsistent"][i]:
                    continue
                v = readings[j][i]
                if not (v > 0.9 * vdd or v < 0.1 * vdd):
                    # Undecided at its own level: nan. At another threshold's level: only if it is far from
                    # its own bracket, where a working latch decides at once.
                    if i == k:
                        bad["undecided"][k] = True
                    elif level < lo[i] - 3 * BRACKET or level > hi[i] + 3 * BRACKET:
                        bad["inconsistent"][i] = True
                    continue
                update(i, level, v > 0.9 * vdd)
    trips, unbracketed = [], 0
    for k in range(N):
        if math.isnan(crossings[k]) or bad["undecided"][k] or bad["inconsistent"][k]:
            trips.append(math.nan)
        elif not (moved_lo[k] and moved_hi[k] and hi[k] - lo[k] <= target):
            trips.append(math.nan)
            unbracketed += 1
        else:
            trips.append((lo[k] + hi[k]) / 2)
    unbracketed += sum(math.isnan(c) for c in crossings)
    figures = adc_metrics.static_figures(trips)
    for k in range(N):
        print(f"t{k + 1}_mv = {trips[k] * 1e3:.4f}" if not math.isnan(trips[k]) else f"t{k + 1}_mv = nan")
    for k in range(N):
        print(f"fp{k + 1}_mv = {fingerprint[k] * 1e3:.4f}")
    for key in ("dnl_lsb", "inl_lsb"):
        print(f"{key} = {figures[key]:.4f}" if not math.isnan(figures[key]) else f"{key} = nan")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"lsb_mv = {figures['lsb_mv']:.4f}" if not math.isnan(figures["lsb_mv"]) else "lsb_mv = nan")
    print(f"unbracketed = {unbracketed}")
    print(f"undecided = {sum(bad['undecided'])}")
    print(f"inconsistent = {sum(bad['inconsistent'])}")
    print(f"passes = {passes_run}")
    print(f"periods = {periods:.0f}")
    print(f"sim_seconds = {total_seconds:.1f}")
    with open(os.path.join(env("SIGNOFF_DIR"), "trips.csv"), "w") as f:
        f.write("k,trip_mv,tracked_crossing_mv,bracket_centre_mv,fingerprint_mv\n")
        for k in range(N):
            f.write(f"{k + 1},{trips[k] * 1e3:.4f},{crossings[k] * 1e3:.4f},{centres[k] * 1e3:.4f},{fingerprint[k] * 1e3:.4f}\n")


if __name__ == "__main__":
    main()
