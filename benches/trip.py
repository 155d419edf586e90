#!/usr/bin/env python3
"""trip bench: the 31 static trip points of fosca_core, input pins to latch outputs, at one corner and seed.

A command bench (signoff runs it once per corner and sample, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
and SIGNOFF_VDD set). One sample is one netlist expansion and one ngspice session (architecture, section
"Benches"; design review C7): ngspice reads the deck once, in pipe mode, and runs one transient that stops
T_STEP after every clk rise; there the bench reads what the chain did and sets the input's level for the next
sample (`alter` of a DC source, then `resume`). The level of sample n + 1 is chosen knowing every latch's
input differential in sample n (taken as lclk rises through half of vdd, before the stop) and every
latch's decision in sample n - 1 (taken T_READ after its clk rise, once the SR latch holds it).

  start     a supply ramp with the clock held low (the T/H tracks and the bias settles), then the clock.
  warm-up   vid = 0 until latch 16's input differential (at its crossing there) moves less than SETTLED from one
            sample to the next, twice running: the settling after clock start is measured where it matters, at a
            trip point, not assumed (WARMUP_MIN .. WARMUP_MAX samples). Its last sample is the draw fingerprint.
  staircase one level a trip point, in rising order, each at latch k's predicted trip point: its held crossing
            (the straight line through its two differentials nearest zero so far, or one of them over the gain
            measured on the latches of its parity) plus the decided-minus-held difference of the latches found
            nearest it (a straight line in the latch index; before any is found, the common shift that the
            staircase's decisions contradict least). Its reading is latch k's first.
  search    interleaved with the staircase: after each staircase level, one level for the latch already read
            whose next level lies nearest (the staircase waits while more than two latches near it are open; a
            latch far behind waits for its end): a step of STEP from the reading nearest the trip point toward the
            side the readings point to (STEP, STEP, 2 STEP, 4 STEP ...), the middle once two readings of opposite
            sides lie within twice the step; found when they lie within TARGET. A latch whose last decision is not
            known yet is not chosen (alone, it gets a repeated level).
  Every reading of every latch bounds its trip point (a 1 above it, a 0 below), whoever's level it is; a level
  more than BIG_STEP from the one before gets one unread period first, so no reading is taken right after a large
  step. Transients: step bound one clock period, device bypass, reltol 5e-4 (see common).

Rules that make a missed trip point fail rather than pass (design review R6):
  - a reading more than 10 % of vdd off a rail is undecided: at the latch's own level its trip point is nan; at
    another level more than 10 mV outside what its readings bound, it is inconsistent (nan);
  - a latch that reads 1 more than 1 mV below a level where it read 0 (or the reverse) is inconsistent: nan;
  - a trip point not bracketed to TARGET by two readings of opposite sides within READS_MAX readings, or before
    PERIODS_MAX periods, is unbracketed: nan;
  - a latch whose differential does not rise with the input from the sample before its staircase reading to that
    reading has no crossing (a shorted or stuck input): nan.
A nan trip point is a missing code and makes dnl_lsb and inl_lsb nan.
Final trip point: the middle of the last interval, at most TARGET wide (+-1.25 mV, 0.05 LSB).

Prints (name = number): t1_mv .. t31_mv, dnl_lsb, inl_lsb, missing_codes, lsb_mv, unbracketed, undecided,
inconsistent, no_crossing, fp1_mv .. fp31_mv, warmup_periods, warmup_settled, periods (clocked, warm-up included),
sim_seconds. Writes trips.csv (k, trip point, predicted crossing, fingerprint). Exits non-zero when a
simulation fails.

Settings for design review C7's check only (the sign-off runs the defaults): TRIP_WARMUP_SCALE multiplies the
warm-up, TRIP_PERIODS_PER_LEVEL the periods a level (the last one read), TRIP_ORDER=descending runs the staircase
downward (and the search's choice of the latch nearest goes with it).
"""
import math
import os
import re
import statistics
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import adc_metrics  # noqa: E402

N = 31
PERIOD = 4e-9          # 250 MS/s
T_CLOCK0 = 400e-9      # clock starts once the supply ramp (5 ns) and the bias have settled (bias bench: 281 ns to 1 % at ss)
T_STEP = 2.3e-9        # the session stops, and the level changes, 2.3 ns after a clk rise: the T/H tracks again by then
                       # (phs rises ~2.0 ns), and lclk has passed half of vdd (it reached 90 % 1.6 ns after clk at tt,
                       # 2.0 ns at ss, in the pass-based bench's runs)
T_READ = 3.8e-9        # a decision is read 3.8 ns after its clk rise (lclk rises ~1.4-2.0 ns; the SR latch holds it)
LCLK_READ = 0.5        # the latch inputs are read as lclk rises through this fraction of vdd, as the latch starts:
                       # there the held differential is linear in the input over +-3 LSB (about 105 mV an LSB at tt),
                       # and its crossings follow the decided trip points within 1.0 mV rms of a straight line (tt, no
                       # mismatch; 100 ps after lclk reached 90 %, as the second cut read them, 4.4 mV rms: docs/failures.md)
LSB_NOMINAL = 0.025    # 0.8 V / 32
STEP = 2.5e-3          # the first step of the search from the staircase's reading
TARGET = 2.5e-3        # found when two readings of opposite sides lie at most this far apart: the middle is within
                       # +-1.25 mV (0.05 LSB), the size of the error that reltol 5e-4 leaves (docs/failures.md)
BIG_STEP = 0.0625      # a level more than 2.5 LSB from the one before gets one unread period first: the settle bench's
                       # error right after a full-scale step (0.14 LSB at tt), scaled to 2.5 LSB, is under 0.02 LSB, and
                       # the interleaved levels (two LSB back up after a search level) then need no unread period
GAIN0 = 4.2            # latch-input differential per volt of input, before the run has measured one (tt, above)
D_LINEAR = 0.35        # a differential larger than this (volts at the latch) is not used to predict a crossing
SETTLED = 0.5e-3       # warm-up: a differential at the latch input that moves less than this (0.12 mV input-referred)
WARMUP_MIN = 2
WARMUP_MAX = 12
READS_MAX = 8          # readings of one latch after its staircase reading
PERIODS_MAX = 250      # a sample's clocked periods at most; the session's transient is this long
MID = (15,)            # latch 16, at its crossing at vid = 0. Latches 15 and 17, one LSB off theirs (+-125 mV at the
                       # latch), jitter by +-3 mV from sample to sample at ss at this tolerance and never met SETTLED
                       # in 12 samples (ss, no mismatch, work tree), while latch 16 held within 0.1 mV
WARMUP_SCALE = int(os.environ.get("TRIP_WARMUP_SCALE", "1"))
PPL = int(os.environ.get("TRIP_PERIODS_PER_LEVEL", "1"))
DESCENDING = os.environ.get("TRIP_ORDER", "ascending") == "descending"
# What voids a run in an ngspice log: BATCH_FAILURE for a batch deck (the settle bench's, through run()); the session
# adds a failed measure, since its readings are all measures.
BATCH_FAILURE = (r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector|"
                 r"Unable to open|is not a valid|Too (few|many) parameters")
FAILURE = re.compile(BATCH_FAILURE + r"|measure .* failed|meas.*: no such|out of interval")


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
            # the time step's error (reltol x trtol), not the circuit, set the decision. At 5e-4 the second cut's
            # pass-based search gave trip points up to 3.07 mV from those at 1e-4 (tt, no mismatch), which costs
            # about 1.9 x and the sign-off's time cannot pay for: an error of the bench (signoff/pending: trip.tolerance).
            ".option klu reltol=5e-4"]


def run(deck_text, name):
    """One batch ngspice run of a deck (the settle bench's)."""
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
    bad = [line for line in text.split("\n") if re.search(BATCH_FAILURE, line)]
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


class CoreSession:
    """fosca_core in one ngspice session (ngspice -p, driven line by line). Stop n lies T_STEP after clk rise n;
    start() runs to stop 0, advance(level) sets the level of the next sample and runs to the next stop."""
    MARK = "@@trip-session-mark@@"

    def __init__(self, vdd):
        self.vdd = vdd
        self.folder = env("SIGNOFF_DIR")
        self.n = None
        self.started = time.time()

    def _cmd(self, lines):
        self.proc.stdin.write("\n".join(lines) + f"\necho {self.MARK}\n")
        self.proc.stdin.flush()
        out = []
        for line in self.proc.stdout:
            if line.strip() == self.MARK:
                break
            out.append(line)
        else:
            self.log.write("".join(out))
            self.log.close()
            sys.exit(f"trip: ngspice ended (exit {self.proc.wait()}) during '{lines[0][:60]}'; see session.log")
        text = "".join(out)
        self.log.write(text)
        bad = [line for line in text.split("\n") if FAILURE.search(line)]
        if bad:
            self.log.close()
            sys.exit(f"trip: ngspice failed during '{lines[0][:60]}': {bad[:2]}; see session.log")
        return text

    def _stop_time(self, n):
        return T_CLOCK0 + n * PERIOD + T_STEP

    def _read(self, analog):
        """Decisions of sample n - 1 (none at stop 0) and, if asked, the differentials of sample n."""
        n, lines = self.n, []
        if n > 0:
            t = T_CLOCK0 + (n - 1) * PERIOD + T_READ
            lines += [f"meas tran r{k} find v(t{k}) at={t:.6e}" for k in range(1, N + 1)]
        if analog:
            lines += [f"meas tran ta when v(xcore.lclk)={LCLK_READ * self.vdd:.4f} rise=1 td={T_CLOCK0 + n * PERIOD:.6e}"]
            for k in range(1, N + 1):
                lines += [f"meas tran p{k} find v(xcore.li{k}) at=$&ta", f"meas tran m{k} find v(xcore.on{k}) at=$&ta"]
        found = values(self._cmd(lines)) if lines else {}

        def take(key):
            if key not in found:
                sys.exit(f"trip: stop {n} printed no {key}; see session.log")
            return found[key]
        decisions = [take(f"r{k}") for k in range(1, N + 1)] if n > 0 else None
        diff = [take(f"p{k}") - take(f"m{k}") for k in range(1, N + 1)] if analog else None
        return diff, decisions

    def start(self, level):
        lines = common("trip bench: one session, levels set by alter at every stop") + [
            f"vdd vdd 0 pwl(0 0 5n {self.vdd})",
            f"vclk clk 0 pulse(0 {self.vdd} {T_CLOCK0:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
            f"vid vidn 0 dc {level:.7f}",
            ".save " + " ".join(f"v(t{k})" for k in range(1, N + 1)) + " v(xcore.lclk) "
            + " ".join(f"v(xcore.li{k}) v(xcore.on{k})" for k in range(1, N + 1)),
            # Device bypass (a device whose terminal voltages moved less than the tolerances keeps its last
            # evaluation): a quarter off a clocked period of the core (docs/cost.md). The step bound is the clock
            # period: the clock's edges bound the steps while it runs, so it only lengthens the idle start's steps.
            ".option bypass=1",
            ".end"]
        deck = os.path.join(self.folder, "session.sp")
        with open(deck, "w") as f:
            f.write("\n".join(lines) + "\n")
        self.log = open(os.path.join(self.folder, "session.log"), "w")
        self.proc = subprocess.Popen(["ngspice", "-p", deck], cwd=self.folder, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        t_end = T_CLOCK0 + (PERIODS_MAX + 4) * PERIOD
        text = self._cmd(["set num_threads=1", f"stop when time > {self._stop_time(0):.6e}",
                          f"tran 20p {t_end:.6e} 0 {PERIOD:.4e}"])
        if "Transient op finished" in text:
            print("note: the operating point converged only by the transient fallback")
        self.n = 0
        return self._read(True)[0]

    def advance(self, level, analog=True):
        self._cmd([f"alter vid dc = {level:.7f}", "delete all",
                   f"stop when time > {self._stop_time(self.n + 1):.6e}", "resume"])
        self.n += 1
        return self._read(analog)

    def close(self):
        text = self._cmd(["rusage all"])
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.proc.kill()
        self.log.close()
        return text, time.time() - self.started


def nominal(k):
    """Threshold k's (0-based) nominal trip point: (k + 1 - 16) LSB."""
    return (k + 1 - 16) * LSB_NOMINAL


def measure(chain, vdd):
    """The warm-up, the staircase and the search on a chain (start / advance, as CoreSession). Returns a dict."""
    levels, readable, owner, decided = [], [], [], []
    lo, hi = [-math.inf] * N, [math.inf] * N
    bad = {"undecided": [False] * N, "inconsistent": [False] * N, "no_crossing": [False] * N}
    centres, last, last_sample, reads, gallops = [math.nan] * N, [None] * N, [None] * N, [0] * N, [0] * N

    def absorb(m, readings):
        """Every decision of a read sample bounds its latch's trip point (see the module's rules)."""
        decided[m] = readings
        if not readable[m]:
            return
        level = levels[m]
        for i in range(N):
            if bad["inconsistent"][i]:
                continue
            v = readings[i]
            if not (v > 0.9 * vdd or v < 0.1 * vdd):
                ref = centres[i] if not math.isnan(centres[i]) else nominal(i)
                if i == owner[m]:
                    bad["undecided"][i] = True
                elif level < min(lo[i], ref) - 0.01 or level > max(hi[i], ref) + 0.01:
                    bad["inconsistent"][i] = True
                continue
            if v > 0.9 * vdd:
                hi[i] = min(hi[i], level)
            else:
                lo[i] = max(lo[i], level)
            if lo[i] > hi[i] + 1e-3:
                bad["inconsistent"][i] = True

    def period(level, read, own, analog=True):
        """Sets the next sample's level and runs it; returns its differentials (None when not asked)."""
        if not levels:
            diff = chain.start(level)
        else:
            diff, readings = chain.advance(level, analog)
            absorb(len(levels) - 1, readings)
        levels.append(level)
        readable.append(read)
        owner.append(own)
        decided.append(None)
        return diff

    def reading(level, own, analog=True):
        """One level, read: an unread period first after a large step, and PPL - 1 more before the read one."""
        extra = (PPL - 1) + int(bool(levels) and abs(level - levels[-1]) > BIG_STEP)
        for _ in range(extra):
            period(level, False, None, analog=False)
        diff = period(level, True, own, analog)
        if own is not None:
            last[own], last_sample[own] = level, len(levels) - 1
            reads[own] += 1
        return diff

    # Warm-up at vid = 0, until latch 16 (at its crossing) settles.
    diff = period(0.0, False, None)
    stable, settled = 0, False
    while len(levels) < WARMUP_MAX:
        previous = diff
        diff = period(0.0, False, None)
        stable = stable + 1 if max(abs(diff[i] - previous[i]) for i in MID) < SETTLED else 0
        if len(levels) >= WARMUP_MIN and stable >= 2:
            settled = True
            break
    warmup = len(levels)
    for _ in range((WARMUP_SCALE - 1) * warmup):
        diff = period(0.0, False, None)
    fingerprint = list(diff)

    # Staircase and search, interleaved: a staircase level (latch k at its predicted trip point), then a search
    # level for the latch already read whose level lies nearest, and so on; once the staircase is done, search
    # levels only. A latch whose last decision is not known yet waits (alone, for a repeated level).
    order = list(range(N))[::-1] if DESCENDING else list(range(N))
    analog = {len(levels) - 1: diff}
    gains, stair = {0: [], 1: []}, {}

    def shift_estimate():
        """The common shift s (decided trip point minus held crossing) that the staircase's decided readings
        contradict least: latch i read at c_i + x_i says s < x_i if it read 1, s > x_i if 0."""
        known = [(levels[m] - centres[i], decided[m][i] > 0.5 * vdd) for i, m in stair.items()
                 if decided[m] is not None and not math.isnan(centres[i])]
        if not known:
            return 0.0
        xs = sorted({x for x, _ in known})
        candidates = [xs[0] - STEP] + [(a + b) / 2 for a, b in zip(xs, xs[1:])] + [xs[-1] + STEP]
        if len(xs) == 1:
            candidates = [xs[0] - STEP, xs[0] + STEP]

        def contradictions(s):
            return sum((one and x <= s) or (not one and x >= s) for x, one in known)
        best = min(contradictions(s) for s in candidates)
        good = [s for s in candidates if contradictions(s) == best]
        return good[len(good) // 2]

    def predict(k):
        """Latch k's held crossing: the straight line through its two differentials nearest zero so far (levels at
        least 5 mV apart), or from the nearest one over the gain measured on the latches of its parity; with no
        usable differential, one nominal LSB on from the latch before it in the staircase. Returns (crossing,
        gain) with gain None when it was not measured on latch k itself."""
        usable = sorted((abs(d[k]), levels[m], d[k]) for m, d in analog.items()
                        if d is not None and abs(d[k]) < D_LINEAR)
        if usable:
            _, l1, d1 = usable[0]
            for _, l2, d2 in usable[1:]:
                if abs(l2 - l1) >= 0.005:
                    gain = (d2 - d1) / (l2 - l1)
                    if gain > 0:
                        return l1 - d1 / gain, gain
                    break
            own = gains[k % 2][-3:]
            return l1 - d1 / (statistics.median(own) if own else GAIN0), None
        done = [i for i in order if i in stair]
        if done and not math.isnan(centres[done[-1]]):
            return centres[done[-1]] + nominal(k) - nominal(done[-1]), None
        return nominal(k), None

    def correction(k):
        """Decided trip point minus held crossing at latch k. It drifts smoothly along the range (about -4 to +5 mV
        at tt, no mismatch), so: a straight line in the latch index through the latches found so far within six of
        latch k, when there are three or more and the nearest lies within three; else the mean of the three
        nearest of them; with none found near, the common shift that the staircase's decisions contradict least."""
        near = sorted((abs(i - k), i, (lo[i] + hi[i]) / 2 - centres[i]) for i in stair
                      if found(i) and not math.isnan(centres[i]) and abs(i - k) <= 6)
        if not near:
            return shift_estimate()
        xs, ys = [i for _, i, _ in near], [y for _, _, y in near]
        if len(near) < 3 or near[0][0] > 3:
            return statistics.mean(ys[:3])
        mx, my = statistics.mean(xs), statistics.mean(ys)
        slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
        return min(max(ys) + STEP, max(min(ys) - STEP, my + slope * (k - mx)))

    def stair_reading(k):
        centre, gain = predict(k)
        level = centre + correction(k)
        if abs(level - levels[-1]) > BIG_STEP:
            # The unread period after a large step (the staircase's first level) has differentials too: they
            # place latch k again before its reading.
            diff = period(level, False, None)
            analog[len(levels) - 1] = diff
            centre, gain = predict(k)
            level = centre + correction(k)
        centres[k] = centre
        if gain is not None:
            gains[k % 2].append(gain)
        previous = len(levels) - 1
        diff = reading(level, k)
        n = len(levels) - 1
        analog[n] = diff
        stair[k] = n
        if analog.get(previous) is not None and abs(level - levels[previous]) > 0.01 and \
                not (diff[k] - analog[previous][k]) * (level - levels[previous]) > 0:
            bad["no_crossing"][k] = True     # the differential does not rise with the input

    def found(k):
        return hi[k] - lo[k] <= TARGET * 1.001

    def active(k):
        return not any(flag[k] for flag in bad.values()) and not found(k) and reads[k] <= READS_MAX

    def next_level_peek(k):
        saved = gallops[k]
        level = next_level(k)
        gallops[k] = saved
        return level

    def next_level(k):
        """A step from the reading nearest the trip point toward the side the readings point to (STEP, STEP,
        2 STEP, 4 STEP ...), and the middle once two readings of opposite sides lie within twice the step."""
        size = STEP * 2 ** max(0, gallops[k] - 1)
        if math.isfinite(lo[k]) and math.isfinite(hi[k]) and hi[k] - lo[k] <= 2 * size:
            return (lo[k] + hi[k]) / 2
        gallops[k] += 1
        if last[k] <= lo[k]:
            return (lo[k] if math.isfinite(lo[k]) else last[k]) + size
        return (hi[k] if math.isfinite(hi[k]) else last[k]) - size

    queue = list(order)
    stair_turn = True
    while len(levels) < PERIODS_MAX:
        ready = [k for k in stair if active(k) and last_sample[k] != len(levels) - 1]
        near = [k for k in ready if abs(next_level_peek(k) - levels[-1]) <= BIG_STEP]
        backlog = sum(active(k) and abs(last[k] - levels[-1]) <= BIG_STEP for k in stair)
        if queue and ((stair_turn and backlog <= 2) or not near):
            stair_reading(queue.pop(0))
            stair_turn = False
        elif near or ready:
            # The latch whose next level lies nearest; one far behind the staircase waits for its end.
            k = min(near or ready, key=lambda i: (abs(next_level_peek(i) - levels[-1]), i))
            diff = reading(next_level(k), k)
            analog[len(levels) - 1] = diff
            stair_turn = True
        elif any(active(k) for k in stair):
            period(levels[-1], True, None, analog=False)     # the one open latch's decision comes next
            analog[len(levels) - 1] = None
        else:
            break
    # The last sample's decisions come with one more period at the same level.
    period(levels[-1], False, None, analog=False)

    trips, unbracketed = [], 0
    for k in range(N):
        if any(flag[k] for flag in bad.values()):
            trips.append(math.nan)
        elif not found(k):
            trips.append(math.nan)
            unbracketed += 1
        else:
            trips.append((lo[k] + hi[k]) / 2)
    return {"trips": trips, "centres": centres, "fingerprint": fingerprint, "unbracketed": unbracketed,
            "undecided": sum(bad["undecided"]), "inconsistent": sum(bad["inconsistent"]),
            "no_crossing": sum(bad["no_crossing"]), "periods": len(levels), "warmup": warmup,
            "settled": settled}


def main():
    vdd = float(env("SIGNOFF_VDD"))
    session = CoreSession(vdd)
    result = measure(session, vdd)
    usage, seconds = session.close()
    trips = result["trips"]
    figures = adc_metrics.static_figures(trips)
    for k in range(N):
        print(f"t{k + 1}_mv = {trips[k] * 1e3:.4f}" if not math.isnan(trips[k]) else f"t{k + 1}_mv = nan")
    for k in range(N):
        print(f"fp{k + 1}_mv = {result['fingerprint'][k] * 1e3:.4f}")
    for key in ("dnl_lsb", "inl_lsb"):
        print(f"{key} = {figures[key]:.4f}" if not math.isnan(figures[key]) else f"{key} = nan")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"lsb_mv = {figures['lsb_mv']:.4f}" if not math.isnan(figures["lsb_mv"]) else "lsb_mv = nan")
    for key in ("unbracketed", "undecided", "inconsistent", "no_crossing"):
        print(f"{key} = {result[key]}")
    print(f"warmup_periods = {result['warmup']}")
    print(f"warmup_settled = {int(result['settled'])}")
    print(f"periods = {result['periods']}")
    print(f"sim_seconds = {seconds:.1f}")
    with open(os.path.join(env("SIGNOFF_DIR"), "trips.csv"), "w") as f:
        f.write("k,trip_mv,crossing_mv,fingerprint_mv\n")
        for k in range(N):
            f.write(f"{k + 1},{trips[k] * 1e3:.4f},{result['centres'][k] * 1e3:.4f},"
                    f"{result['fingerprint'][k] * 1e3:.4f}\n")


if __name__ == "__main__":
    main()
