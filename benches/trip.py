#!/usr/bin/env python3
"""trip bench: the 31 static trip points of fosca_core, input pins to latch outputs, at one corner and seed.

A command bench (signoff runs it once per corner and sample, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set). Method (architecture, section "Benches"; design review R5 and R6):

  pass 0  a clocked staircase of 33 levels one nominal LSB apart over -0.4 .. +0.4 V (level k on threshold k's
          nominal value), in place of the architecture's .dc (which fails gmin stepping at every point on this core
          and takes 12 s a point): at each level every latch's decision and every latch's input differential
          T_ANALOG after lclk reaches 90 % of vdd; latch k's held crossing c_k, from its differential at level k and
          the held gain one level either side, is where each latch's search starts (see coarse_pass). Its
          decisions bound the trip points like any other reading.
  pass 1-7 clocked transients, each a PWL staircase with one level per trip point still open, in rising order, one
          clock period a level (two after a step of more than 2 LSB); the last decision of each level is read with
          `meas ... find v(tk) at=` (cannot fail inside the run) 1.8 ns after the decision's lclk rise would have
          been settled, i.e. 3.8 ns after that sample's clk rise. Every reading bounds its latch's trip point (a 1
          above it, a 0 below); each latch's levels: its held crossing c_k first, then steps of STEP, STEP, 2 STEP,
          4 STEP ... from the reading nearest it toward the side its readings point to, then the middle once two
          readings of opposite sides lie within twice the step (see next_level). Done when they lie within TARGET.
  Each transient starts with a supply ramp while the clock is held low, so the T/H tracks and the bias
  settles before the first sample; two warm-up samples are never read. The transients' step bound is one clock
  period (the clock's edges bound the steps while it runs), devices are bypassed while their terminal voltages stay
  within the tolerances, and reltol is 5e-4 (see common).

Rules that make a missed trip point fail rather than pass (R6):
  - a reading more than 10 % of vdd off a rail is undecided: that latch's trip point is nan;
  - every reading of every latch bounds its trip point (a 1 below the level, a 0 above), so the levels of
    the other thresholds and of pass 0 help; a latch that reads 1 more than 1 mV below a level where it read 0 (or the
    reverse), or cannot decide more than 10 mV outside what its readings bound, is inconsistent: nan;
  - a trip point not bracketed to TARGET by two readings of opposite sides after all passes is unbracketed: nan;
  - no held crossing in pass 0 (a latch input differential that does not rise through its levels): nan.
A nan trip point is a missing code and makes dnl_lsb and inl_lsb nan.
Final trip point: the middle of the last interval, at most TARGET wide (+-1.25 mV, 0.05 LSB).

Prints (name = number): t1_mv .. t31_mv, dnl_lsb, inl_lsb, missing_codes, lsb_mv, unbracketed,
undecided, inconsistent, fp1_mv .. fp31_mv (the draw fingerprint: latch-input differentials at vid = 0
as the latch takes them, from pass 0), passes, periods (clocked), sim_seconds. Exits non-zero when a simulation fails.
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
PPL = 1                # periods a level (x TRIP_PERIODS_PER_LEVEL): the equalisers (design review C2) start each hold
                       # from balance, and a pass's levels rise about an LSB at a time
BIG_STEP = 0.05        # a level more than 2 LSB from the one before it gets one more period first: no reading is taken
                       # right after a large step (the settle bench's error after a full-scale step is over 0.1 LSB)
# Settings for design review C7's check only (the sign-off runs the defaults): the warm-up and the periods a level
# multiplied, and the levels taken in descending order.
WARMUP = WARMUP * int(os.environ.get("TRIP_WARMUP_SCALE", "1"))
PPL_SCALE = int(os.environ.get("TRIP_PERIODS_PER_LEVEL", "1"))
DESCENDING = os.environ.get("TRIP_ORDER", "ascending") == "descending"
STEP = 2.5e-3          # the first step from the held crossing c_k; doubled while the readings stay on one side: at tt
                       # with no mismatch the crossing missed the decided trip points by -2.5 to +4.2 mV (docs/failures.md)
TARGET = 2.5e-3        # a trip point is found when two readings of opposite sides lie at most this far apart: its
                       # middle is within +-1.25 mV (0.05 LSB), the size of the error that reltol 5e-4 leaves
PASSES = 7             # clocked passes after pass 0 at most; a trip point not found by then is unbracketed (nan)
T_ANALOG = 100e-12     # pass 0 reads the latch inputs 100 ps after lclk reaches 90 % of vdd, inside the latch's integration
LSB_NOMINAL = 0.025    # the pass-0 levels' spacing: 0.8 V / 32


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
            # reltol 5e-4: at the default 1e-3 a latch 0.5 mV (input) above its threshold decided 1 in only 19-20 of
            # 28 periods at a fixed input, and saturated latch inputs jumped by up to 60 mV from period to period:
            # the time step's error (reltol x trtol), not the circuit, set the decision. At 5e-4 this search's trip
            # points still lie up to 3.07 mV from those at 1e-4 (tt, no mismatch), which costs about 1.9 x and the
            # sign-off's time cannot pay for: an error of the bench (signoff/pending: trip.tolerance).
            ".option klu reltol=5e-4"]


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


def coarse_pass(vdd):
    """Pass 0: the search's starting points. A clocked staircase of 33 levels one nominal LSB apart, -0.4 V to +0.4 V (level j at
    (j - 16) x 25 mV, so level k lies on threshold k's nominal value), one period a level in rising order, as the
    search's passes run. At each level the same run reads every latch's decision (as a bisection pass does: every
    reading bounds its trip point) and every latch's input differential d_k T_ANALOG after lclk reaches 90 % of vdd,
    while the latch integrates it. Latch k's held crossing is then c_k = L_k - d_k(L_k) / A_k, with A_k the held
    gain from its readings one level either side (central difference). The decision is not a snapshot: the array's
    outputs still move while the latch integrates, and the latch has its own offset (about 0.7 mV sigma
    input-referred, latch bench), so c_k is only where the stepping search starts. A latch whose d_k does
    not rise through its levels (A_k not positive) has no crossing: nan.
    Returns (centres, fingerprint, readings, levels, seconds): the fingerprint is d_k at vid = 0 (level 16)."""
    levels = [(j - 16) * LSB_NOMINAL for j in range(N + 2)]
    order = list(range(N + 2))[::-1] if DESCENDING else list(range(N + 2))
    ppl = PPL * PPL_SCALE
    rises = [WARMUP + ppl * n + ppl for n in range(len(order))]   # lclk rises once a period from the clock's start
    found, taken, seconds = clocked_pass(vdd, [levels[j] for j in order], 0, [ppl] * len(order), analog_rises=rises)
    analog, readings = [None] * len(levels), [None] * len(levels)
    for n, j in enumerate(order):
        analog[j] = [found[f"a{k}_{n}"] for k in range(1, N + 1)]
        readings[j] = taken[n]
    centres = []
    for k in range(1, N + 1):
        d0, dm, dp = analog[k][k - 1], analog[k - 1][k - 1], analog[k + 1][k - 1]
        gain = (dp - dm) / (2 * LSB_NOMINAL)
        centres.append(levels[k] - d0 / gain if gain > 0 else math.nan)
    fingerprint = [analog[16][k] for k in range(N)]
    return centres, fingerprint, readings, levels, seconds


def periods_of(levels):
    """Periods a level: PPL, and one more for a level more than BIG_STEP from the one before it (x PPL_SCALE)."""
    return [(PPL + (j > 0 and abs(levels[j] - levels[j - 1]) > BIG_STEP)) * PPL_SCALE for j in range(len(levels))]


def clocked_pass(vdd, levels, number, periods, analog_rises=()):
    """levels: list of (vid) in the pass's order; periods[j] periods at level j, the last one read. Returns (found,
    readings, seconds): readings[j][k - 1] is latch k's output (volts) at level j; with analog_rises (one lclk rise
    count a level, counted from the clock's start), found also holds a{k}_{j}, latch k's input differential
    T_ANALOG after that lclk rise crosses 90 % of vdd."""
    first = [WARMUP + sum(periods[:j]) for j in range(len(levels))]     # each level's first sample
    pwl = [(0.0, levels[0])]
    for j in range(1, len(levels)):
        t_change = T_CLOCK0 + (first[j] - 1) * PERIOD + T_STEP
        pwl += [(t_change, levels[j - 1]), (t_change + 50e-12, levels[j])]
    read_times = [T_CLOCK0 + (first[j] + periods[j] - 1) * PERIOD + T_READ for j in range(len(levels))]
    t_stop = read_times[-1] + 0.2e-9
    pwl_text = " ".join(f"{t:.6e} {v:.7f}" for t, v in pwl)
    meas = [f"meas tran r{k}_{j} find v(t{k}) at={t:.6e}" for j, t in enumerate(read_times) for k in range(1, N + 1)]
    saves = [f"v(t{k})" for k in range(1, N + 1)]
    if analog_rises:
        saves += ["v(xcore.lclk)"] + [f"v(xcore.li{k}) v(xcore.on{k})" for k in range(1, N + 1)]
        meas += [f"let d{k} = v(xcore.li{k}) - v(xcore.on{k})" for k in range(1, N + 1)]
        for j, rise in enumerate(analog_rises):
            meas.append(f"meas tran tl{j} when v(xcore.lclk)={0.9 * vdd:.4f} rise={rise} td={T_CLOCK0 - 1e-9:.6e}")
            meas.append(f"let tr{j} = tl{j} + {T_ANALOG:.3e}")
            meas += [f"meas tran a{k}_{j} find d{k} at=$&tr{j}" for k in range(1, N + 1)]
    lines = common(f"trip bench, pass {number}: clocked staircase") + [
        f"vdd vdd 0 pwl(0 0 5n {vdd})",
        f"vclk clk 0 pulse(0 {vdd} {T_CLOCK0:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
        f"vid vidn 0 pwl({pwl_text})",
        ".save " + " ".join(saves),
        # Device bypass (a device whose terminal voltages moved less than the tolerances keeps its last
        # evaluation): a quarter off a clocked period of the core (docs/cost.md). The step bound is the clock
        # period: the clock's edges bound the steps while it runs, so it only lengthens the steps of the idle
        # start. Compared only at reltol 1e-3 on a fixed-input deck (docs/failures.md: noisy alike, 20 and 19
        # of 28); a trip run without them at 5e-4 was not made.
        ".option bypass=1",
        ".control",
        f"tran 20p {t_stop:.6e} 0 {PERIOD:.4e}",
        *meas,
        ".endc", ".end"]
    name = f"pass{number}_tran"
    text, seconds = run("\n".join(lines) + "\n", name)
    found = values(text)
    readings = []
    for j in range(len(levels)):
        row = []
        for k in range(1, N + 1):
            key = f"r{k}_{j}"
            if key not in found:
                sys.exit(f"trip: pass {number} printed no {key}; see {name}.log")
            row.append(found[key])
        readings.append(row)
    for j in range(len(analog_rises)):
        for k in range(1, N + 1):
            if f"a{k}_{j}" not in found:
                sys.exit(f"trip: pass {number} printed no a{k}_{j}; see {name}.log")
    return found, readings, seconds


def main():
    vdd = float(env("SIGNOFF_VDD"))
    centres, fingerprint, coarse_readings, coarse_levels, seconds = coarse_pass(vdd)
    total_seconds, periods, passes_run = seconds, WARMUP + PPL * PPL_SCALE * len(coarse_levels), 0
    # Every reading bounds its latch's trip point: lo[k] is the highest level at which latch k read 0, hi[k] the
    # lowest at which it read 1. A trip point is found when hi - lo <= TARGET; both ends are then readings.
    lo, hi = [-math.inf] * N, [math.inf] * N
    gallops = [0] * N
    bad = {"undecided": [False] * N, "inconsistent": [False] * N}
    last = [None] * N

    def absorb(levels, readings, own):
        """Every decision of a pass bounds its latch's trip point. own[j] is the latch whose level j is (None in
        pass 0). A latch that reads 1 more than 1 mV below a level where it read 0 (or the reverse) is
        inconsistent; one that cannot decide at its own level is undecided, and at another level only if that
        level lies far (over 10 mV) outside what its readings bound."""
        for j, level in enumerate(levels):
            for i in range(N):
                if math.isnan(centres[i]) or bad["inconsistent"][i]:
                    continue
                v = readings[j][i]
                if not (v > 0.9 * vdd or v < 0.1 * vdd):
                    if i == own[j]:
                        bad["undecided"][i] = True
                    elif level < min(lo[i], centres[i]) - 0.01 or level > max(hi[i], centres[i]) + 0.01:
                        bad["inconsistent"][i] = True
                    continue
                if v > 0.9 * vdd:
                    hi[i] = min(hi[i], level)
                else:
                    lo[i] = max(lo[i], level)
                if lo[i] > hi[i] + 1e-3:
                    bad["inconsistent"][i] = True

    def found(k):
        return hi[k] - lo[k] <= TARGET * 1.001

    def next_level(k):
        """The held crossing first. Then a step from the reading nearest it toward the side the readings point to
        (STEP, STEP, 2 STEP, 4 STEP ...: a trip point within STEP of the crossing takes two passes, a few mV
        further three), and the middle once two readings lie within twice the step."""
        if last[k] is None and lo[k] < centres[k] < hi[k]:
            return centres[k]
        size = STEP * 2 ** max(0, gallops[k] - 1)
        if math.isfinite(lo[k]) and math.isfinite(hi[k]) and hi[k] - lo[k] <= 2 * size:
            return (lo[k] + hi[k]) / 2
        gallops[k] += 1
        if last[k] is None:
            up = centres[k] <= lo[k]
        else:
            up = last[k] <= lo[k]
        if up:
            return (lo[k] if math.isfinite(lo[k]) else centres[k]) + size
        return (hi[k] if math.isfinite(hi[k]) else centres[k]) - size

    absorb(coarse_levels, coarse_readings, [None] * len(coarse_levels))
    for number in range(1, PASSES + 1):
        active = [k for k in range(N) if not math.isnan(centres[k]) and not any(flag[k] for flag in bad.values())
                  and not found(k)]
        if not active:
            break
        level_of = {k: next_level(k) for k in active}
        order = sorted(active, key=lambda k: level_of[k], reverse=DESCENDING)
        levels = [level_of[k] for k in order]
        periods_each = periods_of(levels)
        _, readings, seconds = clocked_pass(vdd, levels, number, periods_each)
        total_seconds += seconds
        periods += WARMUP + sum(periods_each)
        passes_run = number
        for k in order:
            last[k] = level_of[k]
        absorb(levels, readings, order)
    trips, unbracketed = [], 0
    for k in range(N):
        if math.isnan(centres[k]) or bad["undecided"][k] or bad["inconsistent"][k]:
            trips.append(math.nan)
        elif not found(k):
            trips.append(math.nan)
            unbracketed += 1
        else:
            trips.append((lo[k] + hi[k]) / 2)
    unbracketed += sum(math.isnan(c) for c in centres)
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
        f.write("k,trip_mv,bracket_centre_mv,fingerprint_mv\n")
        for k in range(N):
            f.write(f"{k + 1},{trips[k] * 1e3:.4f},{centres[k] * 1e3:.4f},{fingerprint[k] * 1e3:.4f}\n")


if __name__ == "__main__":
    main()
