#!/usr/bin/env python3
"""fosca_core in one ngspice session, and the model's block runs on it (architecture, section "Benches": trip and
model; design review R7).

CoreSession runs fosca_core in one ngspice session a sample (`ngspice -p`, one transient that stops after every
clk rise; between stops a bench sets the input's level and the latches' series sources vos1..vos31 by `alter`).
Runner keeps the record of a session's samples. core_blocks() is the model's block runs on one draw:

  warm-up        vid = 0 until latch 16's input differential (at its crossing there) moves less than SETTLED from one
                 sample to the next, twice running (WARMUP_MIN .. WARMUP_MAX samples); its last sample is the draw's
                 fingerprint.
  staircase      17 levels two LSB apart, from -0.3875 V up (each 0.5 LSB below threshold 2j + 1 and above threshold
                 2j, nominally), one unread period before the first. At each level the two latches whose thresholds lie
                 0.5 LSB away are bisected in parallel on their series sources: each sample sets vos_k so that latch
                 k's input differential lies where its decisions so far leave its offset (the middle of its bracket;
                 with one bound, a step of OFFSET_STEP beyond it, doubled while it stays one-sided; with none, the
                 median offset found so far), and reads that decision at a late stop in the same sample (T_LATE).
                 Latch k's offset is the input differential at which it turns (1 above it), found to OFFSET_WIDTH in
                 BISECT_MIN .. BISECT_MAX samples. Each latch is bisected near its own threshold, where its input
                 differential is small (about 50 mV): a parallel bisection of all 31 at vid = 0 had to cancel up to
                 0.86 V at the far latches, which moved their inputs' common mode by up to 0.43 V, and their inputs
                 then wandered by 10-50 mV from sample to sample (docs/failures.md). The level's last sample, its
                 series sources taken out, is the array's reading there: latch k's crossing and gain are the straight
                 line through its two readings on either side of zero.

A reading more than 10 % of vdd off a rail is undecided and bounds nothing. The differentials are read as lclk rises
through LCLK_READ of vdd, when the latch starts; they are v(li_k) - v(lin_k), the latch's own input, so the series
sources are inside them.
"""
import math
import os
import statistics
import re
import subprocess
import sys
import time

N = 31
PERIOD = 4e-9          # 250 MS/s
T_CLOCK0 = 400e-9      # clock starts once the supply ramp (5 ns) and the bias have settled (bias bench: 281 ns to 1 % at ss)
T_STEP = 2.3e-9        # the session stops, and the level changes, 2.3 ns after a clk rise: the T/H tracks again by then
                       # (phs rises ~2.0 ns), and lclk has passed half of vdd (it reached 90 % 1.6 ns after clk at tt,
                       # 2.0 ns at ss, in the pass-based bench's runs)
T_READ = 3.8e-9        # a decision is read 3.8 ns after its clk rise (lclk rises ~1.4-2.0 ns; the SR latch holds it)
T_LATE = 3.5e-9        # the latch-offset bisection stops here and reads the same sample's decision 20 ps before: vid does
                       # not move, only the series sources, which step the latches' inputs while they hold their decision
LCLK_READ = 0.5        # the latch inputs are read as lclk rises through this fraction of vdd, as the latch starts:
                       # there the held differential is linear in the input over +-3 LSB (about 105 mV an LSB at tt),
                       # and its crossings follow the decided trip points within 1.0 mV rms of a straight line (tt, no
                       # mismatch; 100 ps after lclk reached 90 %, as the second cut read them, 4.4 mV rms: docs/failures.md)
LSB_NOMINAL = 0.025    # 0.8 V / 32
SETTLED = 0.5e-3       # warm-up: a differential at the latch input that moves less than this (0.12 mV input-referred)
WARMUP_MIN = 2
WARMUP_MAX = 12
MID = (15,)            # latch 16, at its crossing at vid = 0. Latches 15 and 17, one LSB off theirs (+-125 mV at the
                       # latch), jitter by +-3 mV from sample to sample at ss at this tolerance and never met SETTLED
                       # in 12 samples (ss, no mismatch, work tree), while latch 16 held within 0.1 mV
OFFSET_STEP = 8e-3     # the bisection's step beyond a one-sided bound at the latch input, doubled each time it stays
                       # one-sided: about the offsets' spread about the last two found on the same side (tt, work tree)
OFFSET_WIDTH = 8e-3    # an offset is found when its bracket is this narrow at the latch input: +-4 mV there, +-1.05 mV
                       # (0.04 LSB) at the converter's input through the array's gain of about 3.8, within the trip
                       # search's own +-1.25 mV
BISECT_MIN = 2         # samples a staircase level at least (its reading is the last, a whole track after the step)
BISECT_MAX = 2         # and at most (CI's time: docs/cost.md), or up to BISECT_LAST while a latch is not bracketed
BISECT_LAST = 4
CAL_AFTER = (4, 8, 12) # main levels followed by a calibration level (latches 9, 10; 17, 18; 25, 26 from both sides)
D_GUESS = 0.35         # a reading larger than this (volts at the latch) is past the array's linear range: not used to guess
PRE_LEAD = 150e-12     # the bisection's samples read the array 150 ps before the latch starts and set the series
                       # sources there, so that a latch's first sample of a level lies where its search wants it
GAIN_FIRST = 3.7       # latch-input differential per volt of input before the run has measured one (3.6-4.0 at tt,
                       # on the staircase's two-LSB steps)
ARRAY_LEVELS = [-0.3875 + 0.05 * j for j in range(17)]   # 0.5 LSB off the nominal thresholds, two LSB apart
# Numerics for design review D6's comparison only (the sign-off runs the defaults): FOSCA_RELTOL and FOSCA_BYPASS=0.
RELTOL = float(os.environ.get("FOSCA_RELTOL", "5e-4"))
BYPASS = int(os.environ.get("FOSCA_BYPASS", "1"))
BIG_STEP = 0.0625      # a level more than 2.5 LSB from the one before gets one unread period first (trip bench)
# What voids a run in an ngspice log: BATCH_FAILURE for a batch deck (the settle bench's, through run()); the session
# adds a failed measure, since its readings are all measures.
BATCH_FAILURE = (r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector|"
                 r"Unable to open|is not a valid|Too (few|many) parameters")
FAILURE = re.compile(BATCH_FAILURE + r"|measure .* failed|meas.*: no such|out of interval")


BENCH = os.path.basename(sys.argv[0]).replace('.py', '') or 'blocks'


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{BENCH}: {name} is not set; run this bench through signoff")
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
            f".option klu reltol={RELTOL}"]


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
        sys.exit(f"{BENCH}: ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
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
    """fosca_core in one ngspice session (ngspice -p, driven line by line). Stop n lies T_STEP after clk rise n (T_LATE
    when asked); start() runs to stop 0, advance(level) sets the level (and the series sources) of the next sample and
    runs to its stop. The transient is long enough for periods_max clocked samples."""
    MARK = "@@fosca-session-mark@@"

    def __init__(self, vdd, periods_max=300):
        self.vdd = vdd
        self.periods_max = periods_max
        self.folder = env("SIGNOFF_DIR")
        self.n = None
        self.lclk_delay = None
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
            sys.exit(f"{BENCH}: ngspice ended (exit {self.proc.wait()}) during '{lines[0][:60]}'; see session.log")
        text = "".join(out)
        self.log.write(text)
        bad = [line for line in text.split("\n") if FAILURE.search(line)]
        if bad:
            self.log.close()
            sys.exit(f"{BENCH}: ngspice failed during '{lines[0][:60]}': {bad[:2]}; see session.log")
        return text

    def _stop_time(self, n, late=False):
        return T_CLOCK0 + n * PERIOD + (T_LATE if late else T_STEP)

    def _read(self, analog, late=False):
        """Decisions of sample n - 1 (none at stop 0), or of sample n itself at a late stop, and, if asked, the
        differentials of sample n. Returns (differentials, decisions, the sample the decisions belong to)."""
        n, lines = self.n, []
        decided = n if late else n - 1
        if decided >= 0:
            t = T_CLOCK0 + decided * PERIOD + (T_LATE - 20e-12 if late else T_READ)
            lines += [f"meas tran r{k} find v(t{k}) at={t:.6e}" for k in range(1, N + 1)]
        if analog:
            lines += [f"meas tran ta when v(xcore.lclk)={LCLK_READ * self.vdd:.4f} rise=1 td={T_CLOCK0 + n * PERIOD:.6e}"]
            for k in range(1, N + 1):
                lines += [f"meas tran p{k} find v(xcore.li{k}) at=$&ta", f"meas tran m{k} find v(xcore.lin{k}) at=$&ta"]
        found = values(self._cmd(lines)) if lines else {}

        def take(key):
            if key not in found:
                sys.exit(f"{BENCH}: stop {n} printed no {key}; see session.log")
            return found[key]
        decisions = [take(f"r{k}") for k in range(1, N + 1)] if decided >= 0 else None
        diff = [take(f"p{k}") - take(f"m{k}") for k in range(1, N + 1)] if analog else None
        if analog:
            self.lclk_delay = take("ta") - (T_CLOCK0 + n * PERIOD)
        return diff, decisions, decided

    def start(self, level):
        lines = common(f"{BENCH} bench: fosca_core in one session, levels and series sources set by alter at every stop") + [
            f"vdd vdd 0 pwl(0 0 5n {self.vdd})",
            f"vclk clk 0 pulse(0 {self.vdd} {T_CLOCK0:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
            f"vid vidn 0 dc {level:.7f}",
            ".save " + " ".join(f"v(t{k})" for k in range(1, N + 1)) + " v(xcore.lclk) "
            + " ".join(f"v(xcore.li{k}) v(xcore.lin{k})" for k in range(1, N + 1)),
            # Device bypass (a device whose terminal voltages moved less than the tolerances keeps its last
            # evaluation): a quarter off a clocked period of the core (docs/cost.md). The step bound is the clock
            # period: the clock's edges bound the steps while it runs, so it only lengthens the idle start's steps.
            f".option bypass={BYPASS}",
            ".end"]
        deck = os.path.join(self.folder, "session.sp")
        with open(deck, "w") as f:
            f.write("\n".join(lines) + "\n")
        self.log = open(os.path.join(self.folder, "session.log"), "w")
        # An interactive session appends every command to $HOME/.ngspice_history: its HOME is the run folder, so
        # no run writes outside the clone.
        self.proc = subprocess.Popen(["ngspice", "-p", deck], cwd=self.folder, stdin=subprocess.PIPE,
                                     env=dict(os.environ, HOME=self.folder),
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        t_end = T_CLOCK0 + (self.periods_max + 4) * PERIOD
        text = self._cmd(["set num_threads=1", f"stop when time > {self._stop_time(0):.6e}",
                          f"tran 20p {t_end:.6e} 0 {PERIOD:.4e}"])
        if "Transient op finished" in text:
            print("note: the operating point converged only by the transient fallback")
        self.n = 0
        return self._read(True)[0]

    @staticmethod
    def _sources(vos):
        """alter lines for {k: volts added to latch k's input differential}: half on each leg (design review D5), so
        v(li_k) - v(lin_k) moves by the whole and the latch's input common mode does not move. vos_k runs from op_k (+)
        to li_k (-) and vosn_k from on_k (+) to lin_k (-): li_k = op_k + v/2 takes vos_k = -v/2, lin_k = on_k - v/2
        takes vosn_k = +v/2."""
        lines = []
        for k, v in sorted(vos.items()):
            lines += [f"alter v.xcore.vos{k} dc = {-v / 2:.7f}", f"alter v.xcore.vosn{k} dc = {v / 2:.7f}"]
        return lines

    def advance(self, level, analog=True, vos=None, late=False, pre=None):
        """vos: {k: volts} for the series sources that change (k = 1..31), as volts added to latch k's input
        differential, half on each leg (_sources). pre: (latches, callback): the run first stops PRE_LEAD before lclk's half-way rise (as the last
        analog reading found it), reads those latches' input differentials there, and sets the series sources that
        callback(differentials as {k: volts}) returns before the latch starts. Returns _read's triple."""
        if self.n + 1 > self.periods_max:
            sys.exit(f"{BENCH}: more than {self.periods_max} clocked samples asked of one session")
        lines = [f"alter vid dc = {level:.7f}"] + self._sources(vos or {})
        if pre is not None and self.lclk_delay is not None:
            latches, callback = pre
            t_pre = T_CLOCK0 + (self.n + 1) * PERIOD + self.lclk_delay - PRE_LEAD
            self._cmd(lines + ["delete all", f"stop when time > {t_pre:.6e}", "resume"])
            found = values(self._cmd([f"meas tran q{k} find v(xcore.li{k}) at={t_pre:.6e}\n"
                                      f"meas tran w{k} find v(xcore.lin{k}) at={t_pre:.6e}" for k in latches]))
            try:
                early = {k: found[f"q{k}"] - found[f"w{k}"] for k in latches}
            except KeyError:
                sys.exit(f"{BENCH}: stop before lclk {self.n + 1} printed no latch input; see session.log")
            lines = self._sources(callback(early))
        self._cmd(lines + ["delete all", f"stop when time > {self._stop_time(self.n + 1, late):.6e}", "resume"])
        self.n += 1
        return self._read(analog, late)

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



class Runner:
    """The record of one session's clocked samples: level, series sources, whether the sample is read and for which
    latch, differentials and decisions. sample() runs one; listener(m, decisions) hears each sample's decisions as
    they come (one stop later, or at the same stop when late). A read sample has every series source at zero."""

    def __init__(self, chain, listener=None):
        self.chain, self.listener = chain, listener
        self.levels, self.vos, self.read, self.owner, self.diffs, self.decisions = [], [], [], [], [], []
        self.vos_now = [0.0] * N

    def sample(self, level, vos=None, late=False, analog=True, read=False, owner=None, pre=None):
        """pre: (latch indices, callback(early differentials by index) -> their series sources), as the session's
        advance; the sample's record holds the sources in place when the latch started."""
        vos = list(vos) if vos is not None else list(self.vos_now)
        if read and any(vos):
            raise ValueError("a read sample has its series sources at zero")
        changed = {k + 1: v for k, v in enumerate(vos) if v != self.vos_now[k]}
        if not self.levels:
            if changed or late:
                raise ValueError("the first sample starts at zero series sources and stops early")
            diff, decisions, m = self.chain.start(level), None, -1
        else:
            chain_pre = None
            if pre is not None:
                indices, callback = pre
                final = list(vos)

                def chained(early):
                    moved = callback({k - 1: v for k, v in early.items()})
                    for i, v in moved.items():
                        final[i] = v
                    return {i + 1: v for i, v in moved.items()}
                chain_pre = ([i + 1 for i in indices], chained)
            diff, decisions, m = self.chain.advance(level, analog, changed or None, late, pre=chain_pre)
            if pre is not None:
                vos = final
        self.vos_now = vos
        self.levels.append(level)
        self.vos.append(vos)
        self.read.append(read)
        self.owner.append(owner)
        self.diffs.append(diff)
        self.decisions.append(None)
        if decisions is not None and m >= 0 and self.decisions[m] is None:
            self.decisions[m] = decisions
            if self.listener:
                self.listener(m, decisions)
        return diff


def warm_up(runner, scale=1):
    """vid = 0 until latch 16's differential settles (see the module); then (scale - 1) x as many samples more.
    Returns (fingerprint: the last sample's differentials, samples, settled)."""
    diff = runner.sample(0.0, vos=[0.0] * N)
    count, stable, settled = 1, 0, False
    while count < WARMUP_MAX:
        previous = diff
        diff = runner.sample(0.0)
        count += 1
        stable = stable + 1 if max(abs(diff[i] - previous[i]) for i in MID) < SETTLED else 0
        if count >= WARMUP_MIN and stable >= 2:
            settled = True
            break
    for _ in range((scale - 1) * count):
        diff = runner.sample(0.0)
    return list(diff), count, settled


def plan():
    """The staircase's levels in order: (level, the latches it bisects as (index, side)). Main level j bisects latch
    2j + 1 from below (side 0: its array differential about -50 mV, the series source about +50 mV) and latch 2j from
    above (side 1); after main levels CAL_AFTER a calibration level one LSB up bisects latch 2j + 1 from above and
    latch 2j + 2 from below, so that six latches are bisected from both sides."""
    levels = []
    for j, level in enumerate(ARRAY_LEVELS):
        levels.append((level, [(i, side) for i, side in ((2 * j, 0), (2 * j - 1, 1)) if 0 <= i < N]))
        if j in CAL_AFTER:
            levels.append((level + LSB_NOMINAL, [(2 * j, 1), (2 * j + 1, 0)]))
    return levels


def staircase(runner, vdd):
    """The array's staircase and the latches' offsets in one pass (see the module). Returns a dict: crossing_v,
    gain (V/V), latch_offset_v (at the latch input, at zero series source; nan when not bracketed), offset_width_v
    (the final bracket's width), offset_raw_v and offset_vos_v (the offset as bisected and the series source it
    was bisected at), source_slope (the offset's change per volt of series source, from the calibration latches),
    readings ({sample index: array differentials})."""
    lo, hi, gallop, at_vos = {}, {}, {}, {}
    found = {0: [], 1: []}                  # offsets found so far, by side: the last two of a side centre the next
                                            # search on it (the offset as bisected moves with the series source,
                                            # whose sign the side sets, and drifts along the array: docs/failures.md)

    def centre(side):
        own = found[side]
        return statistics.mean(own[-2:]) if own else 0.0

    def target(key):
        c, l, h = centre(key[1]), lo[key], hi[key]
        if math.isfinite(l) and math.isfinite(h):
            return (l + h) / 2
        if math.isfinite(h):
            return min(c, h - OFFSET_STEP * 2 ** gallop[key])
        if math.isfinite(l):
            return max(c, l + OFFSET_STEP * 2 ** gallop[key])
        return c

    def bracketed(key):
        return math.isfinite(lo[key]) and math.isfinite(hi[key])

    def done(key):
        return bracketed(key) and hi[key] - lo[key] <= OFFSET_WIDTH * (1 + 1e-9)

    # One unread period at the first level: the step from vid = 0 is large.
    runner.sample(ARRAY_LEVELS[0], vos=[0.0] * N, analog=False)
    readings, gain_seen = [], {0: [], 1: []}   # gains measured so far, by parity (a preamp's output, an interpolated one)
    for level, serve in plan():
        for key in serve:
            lo[key], hi[key], gallop[key] = -math.inf, math.inf, 0
        array_out, motion = {}, {}
        for count in range(1, BISECT_LAST + 1):
            vos = [0.0] * N
            for key in serve:
                i = key[0]
                g = statistics.median(gain_seen[i % 2]) if gain_seen[i % 2] else GAIN_FIRST
                if i in array_out:
                    guess = array_out[i]
                elif readings and abs(readings[-1][2][i]) < D_GUESS:   # the last level's reading, one step on
                    guess = readings[-1][2][i] + g * (level - readings[-1][1])
                else:                       # the gain times the distance to the nominal threshold
                    guess = g * (level - (i + 1 - 16) * LSB_NOMINAL)
                vos[i] = target(key) - guess
            first = list(vos)
            early_out = {}

            def place(early, first=first, early_out=early_out):
                """Before the latch starts: the array's differential now, plus its motion until lclk as the last
                sample at this level showed it, sets each source where its latch's search wants the input."""
                moved = {}
                for key in serve:
                    i = key[0]
                    early_out[i] = early[i] - first[i]
                    moved[i] = target(key) - early_out[i] - motion.get(i, 0.0)
                return moved
            diff = runner.sample(level, vos=vos, late=True, pre=([key[0] for key in serve], place))
            vos = runner.vos[-1]
            for i in early_out:
                motion[i] = (diff[i] - vos[i]) - early_out[i]
            decisions = runner.decisions[-1]
            for key in serve:
                i = key[0]
                x = diff[i]                 # latch i's own input differential in this sample
                array_out[i] = x - vos[i]
                v = decisions[i]
                if v > 0.9 * vdd:
                    if not math.isfinite(lo[key]) and math.isfinite(hi[key]):
                        gallop[key] += 1
                    hi[key] = min(hi[key], x)
                elif v < 0.1 * vdd:
                    if not math.isfinite(hi[key]) and math.isfinite(lo[key]):
                        gallop[key] += 1
                    lo[key] = max(lo[key], x)
            if count >= BISECT_MIN and all(done(key) or (bracketed(key) and lo[key] > hi[key]) for key in serve):
                break
            if count >= BISECT_MAX and all(bracketed(key) for key in serve):
                break
        # The level's reading: its last sample (a whole track after the level changed), the series sources taken out.
        reading = [diff[i] - vos[i] for i in range(N)]
        readings.append((len(runner.levels) - 1, level, reading))
        for key in serve:
            if bracketed(key):
                mid = (lo[key] + hi[key]) / 2
                found[key[1]].append(mid)
                at_vos[key] = mid - reading[key[0]]
        if len(readings) >= 2:
            (_, l1, d1), (_, l2, d2) = sorted(readings[-2:], key=lambda r: r[1])
            for i in range(N):
                if d1[i] <= 0 < d2[i]:
                    gain_seen[i % 2].append((d2[i] - d1[i]) / (l2 - l1))

    # The offset as bisected moves with the series source it was bisected at (about 0.2 of it at tt: the latch
    # input's common mode moves by half the source, and the array's output is still moving at the reading): the
    # calibration latches, bisected from both sides, give the slope, and each offset is taken back to zero source.
    def raw(key):
        return (lo[key] + hi[key]) / 2 if bracketed(key) else math.nan
    slopes = []
    for level, serve in plan():
        for key in serve:
            other = (key[0], 1 - key[1])
            if key[1] == 0 and other in lo and bracketed(key) and bracketed(other):
                dv = at_vos[other] - at_vos[key]
                if abs(dv) > 0.02:
                    slopes.append((raw(other) - raw(key)) / dv)
    slope = statistics.mean(slopes) if slopes else math.nan
    offsets, widths, raws, sources = [math.nan] * N, [math.nan] * N, [math.nan] * N, [math.nan] * N
    for i in range(N):
        keys = [key for key in ((i, 0), (i, 1)) if key in lo and bracketed(key)]
        if not keys or math.isnan(slope):
            continue
        zero = [raw(key) - slope * at_vos[key] for key in keys]
        offsets[i] = statistics.mean(zero)
        main = (i, 0) if i % 2 == 0 else (i, 1)          # the main level's bisection (index i even: latch k odd)
        main = main if main in keys else keys[0]
        widths[i], raws[i], sources[i] = hi[main] - lo[main], raw(main), at_vos[main]
    readings.sort(key=lambda r: r[1])
    crossings, gains = [math.nan] * N, [math.nan] * N
    for i in range(N):
        pairs = [(a, b) for a, b in zip(readings, readings[1:]) if a[2][i] <= 0 < b[2][i]]
        if not pairs:
            # An end latch whose crossing lies beyond the staircase's end level (latch 1 at ff, no mismatch: its
            # reading at -0.3875 V already positive): the line through its two readings nearest zero, both inside
            # the array's linear range, extended by less than an LSB.
            near = sorted((r for r in readings if abs(r[2][i]) < D_GUESS), key=lambda r: abs(r[2][i]))[:2]
            if len(near) == 2 and near[0][1] != near[1][1] and (near[0][2][i] > 0) == (near[1][2][i] > 0):
                pairs = [tuple(sorted(near, key=lambda r: r[1]))]
        if pairs:
            (_, l1, d1), (_, l2, d2) = pairs[0]
            gains[i] = (d2[i] - d1[i]) / (l2 - l1)
            crossings[i] = l1 - d1[i] / gains[i] if gains[i] > 0 else math.nan
    return {"crossing_v": crossings, "gain": gains, "latch_offset_v": offsets, "offset_width_v": widths,
            "offset_raw_v": raws, "offset_vos_v": sources, "source_slope": slope, "source_slopes": slopes,
            "readings": {m: d for m, _, d in readings}}


def core_blocks(chain, vdd):
    """The model's block runs on one draw (a CoreSession or a stand-in): warm-up, latch offsets, array crossings and
    gains. Returns a dict (volts; gains in V/V)."""
    runner = Runner(chain)
    fingerprint, warmup, settled = warm_up(runner)
    found = staircase(runner, vdd)
    found.pop("readings")
    return dict(found, fingerprint_v=fingerprint, warmup_periods=warmup, warmup_settled=settled,
                block_periods=len(runner.levels) - warmup, periods=len(runner.levels))
