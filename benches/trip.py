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

Prints (name = number): t1_mv .. t31_mv, dnl_lsb, inl_lsb, missing_codes, lsb_mv, end_room_mv (the nearer of T1 and
T31 to the edge of the +-0.4 V input range, measured inward: scripts/adc_metrics.py), unbracketed, undecided,
inconsistent, no_crossing, fp1_mv .. fp31_mv, warmup_periods, warmup_settled, periods (clocked, warm-up included),
sim_seconds. Writes trips.csv (k, trip point, predicted crossing, fingerprint). Exits non-zero when a
simulation fails.

Settings for design review C7's check only (the sign-off runs the defaults): TRIP_WARMUP_SCALE multiplies the
warm-up, TRIP_PERIODS_PER_LEVEL the periods a level (the last one read), TRIP_ORDER=descending runs the staircase
downward (and the search's choice of the latch nearest goes with it).
"""
import math
import os
import statistics
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import adc_metrics  # noqa: E402

from blocks import (N, PERIOD, T_CLOCK0, T_STEP, LSB_NOMINAL, SETTLED, WARMUP_MIN, WARMUP_MAX, MID,  # noqa: E402,F401
                    BIG_STEP, env, common, run, values, CoreSession, Runner, warm_up, staircase)
import blocks  # noqa: E402

STEP = 2.5e-3          # the first step of the search from the staircase's reading
TARGET = 2.5e-3        # found when two readings of opposite sides lie at most this far apart: the middle is within
                       # +-1.25 mV (0.05 LSB), the size of the error that reltol 5e-4 leaves (docs/failures.md)
GAIN0 = 4.2            # latch-input differential per volt of input, before the run has measured one (tt, above)
D_LINEAR = 0.35        # a differential larger than this (volts at the latch) is not used to predict a crossing
READS_MAX = 8          # readings of one latch after its staircase reading
PERIODS_MAX = 250      # clocked periods of the search at most (after the warm-up and the block runs)
FP_TOL = 1e-3          # the two fingerprints (latch 16 at vid = 0) agree within this at the latch input: on one draw
                       # they held within 0.1 mV in the warm-up; two draws differ by the preamps' offset x A (~5 mV)
WARMUP_SCALE = int(os.environ.get("TRIP_WARMUP_SCALE", "1"))
PPL = int(os.environ.get("TRIP_PERIODS_PER_LEVEL", "1"))
DESCENDING = os.environ.get("TRIP_ORDER", "ascending") == "descending"


def nominal(k):
    """Threshold k's (0-based) nominal trip point: (k + 1 - 16) LSB."""
    return (k + 1 - 16) * LSB_NOMINAL


def measure(chain, vdd, model=None):
    """The warm-up, the model's block runs (when a model is given: model(params) -> 31 thresholds), the staircase
    and the search on a chain (start / advance, as CoreSession), and the second fingerprint. Returns a dict."""
    lo, hi = [-math.inf] * N, [math.inf] * N
    bad = {"undecided": [False] * N, "inconsistent": [False] * N, "no_crossing": [False] * N}
    centres, last, last_sample, reads, gallops = [math.nan] * N, [None] * N, [None] * N, [0] * N, [0] * N

    def absorb(m, readings):
        """Every decision of a read sample bounds its latch's trip point (see the module's rules)."""
        if not runner.read[m]:
            return
        level = levels[m]
        for i in range(N):
            if bad["inconsistent"][i]:
                continue
            v = readings[i]
            if not (v > 0.9 * vdd or v < 0.1 * vdd):
                ref = centres[i] if not math.isnan(centres[i]) else nominal(i)
                if i == runner.owner[m]:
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

    runner = Runner(chain, absorb)
    levels, decided = runner.levels, runner.decisions

    def period(level, read, own, analog=True):
        """Sets the next sample's level and runs it; returns its differentials (None when not asked)."""
        return runner.sample(level, vos=[0.0] * N, analog=analog, read=read, owner=own)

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

    # Warm-up at vid = 0, until latch 16 (at its crossing) settles: the model's fingerprint of the draw.
    fingerprint, warmup, settled = warm_up(runner, WARMUP_SCALE)
    diff = fingerprint
    analog = {len(levels) - 1: diff}

    # The model's block runs on this draw, then its thresholds (from its own equations) place the staircase.
    params, model_trips, block_periods = None, [math.nan] * N, 0
    if model is not None:
        found = staircase(runner, vdd)
        analog.update(found["readings"])
        params = {key: found[key] for key in ("crossing_v", "gain", "latch_offset_v")}
        # A latch whose block runs left a parameter unmeasured has no model threshold. The model takes only finite
        # parameters, so such a latch runs on nominal ones (its threshold is not read) while the others run on theirs.
        unmeasured = {k for k in range(N) if any(math.isnan(params[key][k]) for key in params)}
        nominal_k = {"crossing_v": nominal, "gain": lambda k: GAIN0, "latch_offset_v": lambda k: 0.0}
        runnable = {key: [nominal_k[key](k) if k in unmeasured else v for k, v in enumerate(values)]
                    for key, values in params.items()}
        model_trips = [math.nan if k in unmeasured else float(t) for k, t in enumerate(model(runnable))]
        params = dict(found)
        block_periods = len(levels) - warmup * WARMUP_SCALE
    search_start = len(levels)

    # Staircase and search, interleaved: a staircase level (latch k at its predicted trip point), then a search
    # level for the latch already read whose level lies nearest, and so on; once the staircase is done, search
    # levels only. A latch whose last decision is not known yet waits (alone, for a repeated level).
    order = list(range(N))[::-1] if DESCENDING else list(range(N))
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
        gain) with gain None when it was not measured on latch k itself. With a model, its threshold."""
        if not math.isnan(model_trips[k]):
            return model_trips[k], None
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
    while len(levels) - search_start < PERIODS_MAX:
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
    # Back to vid = 0 until latch 16 settles again (its first sample brings the last reading's decisions): the trip
    # search's fingerprint of the draw.
    search_periods = len(levels) - search_start
    fingerprint2, _, _ = warm_up(runner)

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
            "settled": settled, "model_trips": model_trips, "params": params, "fingerprint2": fingerprint2,
            "block_periods": block_periods, "search_periods": search_periods}


def number(value, digits=4):
    return "nan" if math.isnan(value) else f"{value:.{digits}f}"


def model_dnl_error(model_trips, trips, fingerprints_agree):
    """max over codes of |model DNL - transistor DNL| (nan when either has a missing trip point or the fingerprints
    of the model's block runs and the trip search differ: not one draw, design review R7)."""
    model = adc_metrics.static_figures(model_trips)
    chip = adc_metrics.static_figures(trips)
    if not fingerprints_agree or math.isnan(model["dnl_lsb"]) or math.isnan(chip["dnl_lsb"]):
        return math.nan, model
    return max(abs(a - b) for a, b in zip(model["dnl"], chip["dnl"])), model


def main():
    vdd = float(env("SIGNOFF_VDD"))
    import fosca_model    # scripts/fosca_model.py: the real-number model (model/fosca_adc.sv) in Icarus
    folder = env("SIGNOFF_DIR")
    session = CoreSession(vdd)
    result = measure(session, vdd, model=lambda params: fosca_model.thresholds(params, folder))
    usage, seconds = session.close()
    trips, model_trips = result["trips"], result["model_trips"]
    figures = adc_metrics.static_figures(trips)
    fp1, fp2 = result["fingerprint"], result["fingerprint2"]
    agree = all(abs(fp2[i] - fp1[i]) <= FP_TOL for i in MID)
    error, model = model_dnl_error(model_trips, trips, agree)
    for k in range(N):
        print(f"t{k + 1}_mv = {number(trips[k] * 1e3)}")
    for k in range(N):
        print(f"model_t{k + 1}_mv = {number(model_trips[k] * 1e3)}")
    for k in range(N):
        print(f"fp{k + 1}_mv = {fp1[k] * 1e3:.4f}")
    for k in range(N):
        print(f"fp_trip{k + 1}_mv = {fp2[k] * 1e3:.4f}")
    print(f"fingerprints_agree = {int(agree)}")
    for key in ("dnl_lsb", "inl_lsb"):
        print(f"{key} = {number(figures[key])}")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"lsb_mv = {number(figures['lsb_mv'])}")
    print(f"end_room_mv = {number(figures['end_room_mv'])}")
    print(f"model_dnl_lsb = {number(model['dnl_lsb'])}")
    print(f"model_inl_lsb = {number(model['inl_lsb'])}")
    print(f"model_dnl_error_lsb = {number(error)}")
    for key in ("unbracketed", "undecided", "inconsistent", "no_crossing"):
        print(f"{key} = {result[key]}")
    print(f"warmup_periods = {result['warmup']}")
    print(f"warmup_settled = {int(result['settled'])}")
    params = result["params"]
    print(f"source_slope = {number(params['source_slope'])}")
    print(f"block_periods = {result['block_periods']}")
    print(f"search_periods = {result['search_periods']}")
    print(f"periods = {result['periods']}")
    print(f"sim_seconds = {seconds:.1f}")
    with open(os.path.join(folder, "trips.csv"), "w") as f:
        f.write("k,trip_mv,model_trip_mv,crossing_mv,gain,latch_offset_mv,offset_width_mv,offset_raw_mv,"
                "offset_vos_mv,fingerprint_mv,fingerprint_trip_mv\n")
        for k in range(N):
            f.write(f"{k + 1},{trips[k] * 1e3:.4f},{model_trips[k] * 1e3:.4f},{params['crossing_v'][k] * 1e3:.4f},"
                    f"{params['gain'][k]:.4f},{params['latch_offset_v'][k] * 1e3:.4f},"
                    f"{params['offset_width_v'][k] * 1e3:.4f},{params['offset_raw_v'][k] * 1e3:.4f},"
                    f"{params['offset_vos_v'][k] * 1e3:.4f},{fp1[k] * 1e3:.4f},"
                    f"{fp2[k] * 1e3:.4f}\n")


if __name__ == "__main__":
    main()
