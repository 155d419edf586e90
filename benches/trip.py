#!/usr/bin/env python3
"""trip bench: the 31 static trip points of fosca_core, input pins to latch outputs, at one corner and seed.

A command bench (signoff runs it once per corner and sample, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
and SIGNOFF_VDD set). One sample is one netlist expansion and one ngspice session (architecture, section
"Benches"; design review C7): ngspice reads the deck once, in pipe mode, and runs one transient that stops after
every clk rise; there the bench reads what the chain did and sets the input's level (and the latches' series
sources) for the next sample by `alter`, then `resume`s.

  start     a supply ramp with the clock held low (the T/H tracks and the bias settles), then the clock.
  warm-up   vid = 0 until latch 16's input differential (at its crossing there) moves less than SETTLED from one
            sample to the next, twice running: the settling after clock start is measured, not assumed (WARMUP_MIN ..
            WARMUP_MAX samples). Its last sample is the draw's fingerprint, comparable between runs of one draw.
  model     the model's block runs on this draw (benches/blocks.py, staircase: the array's crossings and gains, each
            latch's offset bisected on its balanced series sources to OFFSET_WIDTH), then the model's 31 thresholds
            from its own equations (model/fosca_adc.sv in Icarus), never from a trip point (design review R7, D5).
  search    latch by latch (ascending; descending under TRIP_ORDER), from the model's threshold e (plus the median miss
            of the last CORRECT_N latches found): decisions on the grid of 0.6 mV (GRID) at the grid levels just below
            and just above e (mirrored when descending); where a decision contradicts the estimate, steps of one grid
            from the last level toward the side it points to, doubled while no reading of the other side lies within
            twice the step, then halves of the bracket on the grid, until the trip point lies in one grid cell: its
            middle, confirmed by decisions at +-0.3 mV (0.012 LSB; design review D4). Each read sample stops late (T_LATE), so its own
            decisions choose the next level. A level more than NEAR (10 mV) from the one before gets one unread period
            first, so no reading follows a step that carries the chain's memory into the decision.
  check     the draw check (design review D4): vid = 0 again after the search until latch 16 settles; latches 15, 16
            and 17 must read as in the warm-up's last sample within DRIFT_TOL, input-referred. Its largest move is
            printed (draw_drift_mv); model_dnl_error_lsb is nan when the check fails (not one draw over the session).
  Every reading of every latch bounds its trip point (a 1 above it, a 0 below), whoever's level it is.
  Transients: step bound one clock period, device bypass, reltol 5e-4 (see blocks.common).

Rules that make a missed trip point fail rather than pass (design review R6):
  - a reading more than 10 % of vdd off a rail is undecided: at the latch's own level its trip point is nan; at
    another level more than 10 mV outside what its readings bound, it is inconsistent (nan);
  - a latch that reads 1 more than 1 mV below a level where it read 0 (or the reverse) is inconsistent: nan;
  - a trip point not bracketed to 2 CONFIRM within READS_MAX readings, within the +-0.45 V reach, or before PERIODS_MAX
    periods of search, is unbracketed: nan;
  - a latch whose held differential has no crossing in the block runs (a shorted or stuck input) is no_crossing: nan.
A nan trip point is a missing code and makes dnl_lsb and inl_lsb nan.

Prints (name = number): t1_mv .. t31_mv, model_t1_mv .., fp1_mv .. fp31_mv (the warm-up's fingerprint), drift<k>_mv
and draw_drift_mv (the draw check), fingerprints_agree, dnl_lsb, inl_lsb, missing_codes, lsb_mv, model_dnl_lsb,
model_inl_lsb, model_dnl_error_lsb, unbracketed, undecided, inconsistent, no_crossing, trip_width_max_mv, reads_max,
warmup_periods, warmup_settled, source_slope, unmeasured_offsets, block_periods, search_periods, periods (clocked,
warm-up included), sim_seconds. Writes trips.csv. Exits non-zero when a simulation fails.

Settings for design review C7's check only (the sign-off runs the defaults): TRIP_WARMUP_SCALE multiplies the
warm-up, TRIP_PERIODS_PER_LEVEL the periods a read level (the last one read), TRIP_ORDER=descending runs the search
from the top latch down and probes each estimate from above first.
"""
import math
import os
import statistics
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import adc_metrics  # noqa: E402

from blocks import (N, PERIOD, T_CLOCK0, T_STEP, LSB_NOMINAL, SETTLED, WARMUP_MIN, WARMUP_MAX, MID,  # noqa: E402,F401
                    ARRAY_LEVELS, env, common, run, values, CoreSession, Runner, warm_up, settle_at, staircase)
import blocks  # noqa: E402

CONFIRM = 0.3e-3       # each trip point is confirmed by decisions at its estimate -0.3 and +0.3 mV (0.012 LSB; design
                       # review D4): its final bracket is at most 2 CONFIRM wide, and the trip point is its middle
GRID = 2 * CONFIRM     # every read level of the search lies on this grid (multiples of 0.6 mV), so the bracket a trip
                       # point ends in is one grid cell whatever the estimate, the order or the periods a level: the
                       # trip_settings change cannot move a trip point of a chain without memory or noise at all
NEAR = 0.010           # a level more than 10 mV from the one before gets one unread period first (design review D4):
                       # no reading right after a step that carries the chain's memory into the decision
LEVEL_MAX = 0.45       # the search's levels stay within +-0.45 V (the architecture's staircase reach)
GAIN0 = 4.2            # latch-input differential per volt of input, for a latch whose block runs measured none
READS_MAX = 12         # readings of one latch at most
PERIODS_MAX = 250      # clocked periods of the search at most (after the warm-up and the block runs)
CHECK = (14, 15, 16)   # the draw check: latches 15, 16 and 17 at vid = 0 (latch 16 at its crossing, 15 and 17 one LSB off,
                       # inside the array's linear range), in the warm-up's last sample and again after the search, once
                       # latch 16 has settled there. Tried first (tt, work tree): block-run levels read again after one
                       # unread period moved 2.6-3.3 mV input-referred (the chain's memory of the search's last level);
                       # latches 8 and 24 settled at or half an LSB off their thresholds away from the middle did not
                       # settle within 12 periods (their readings jitter by up to +-4 mV at the latch from period to
                       # period at a fixed input) and cost 12-38 periods a sample
DRIFT_TOL = 1e-3       # the draw check passes when none of them moved more than this, input-referred (0.04 LSB): above
                       # the readings' jitter (+-4 mV at the latch, about +-1 mV at the input); two draws differ by
                       # their preamps' offsets after averaging, about 1.2 mV rms a latch
CORRECT_N = 3          # the search's first probe: the model's threshold plus the median of (trip point - model threshold)
                       # over the last CORRECT_N latches found; on the transistors the model missed by a trend of about
                       # -1 mV at the bottom to +1.5 mV at the top (tt, work tree), which cost two more readings a latch
FP_TOL = 1e-3          # two runs' warm-up fingerprints (latch 16 at vid = 0, at the latch input) agree within this
WARMUP_SCALE = int(os.environ.get("TRIP_WARMUP_SCALE", "1"))
PPL = int(os.environ.get("TRIP_PERIODS_PER_LEVEL", "1"))
DESCENDING = os.environ.get("TRIP_ORDER", "ascending") == "descending"


def nominal(k):
    """Threshold k's (0-based) nominal trip point: (k + 1 - 16) LSB."""
    return (k + 1 - 16) * LSB_NOMINAL


def equations(params):
    """The model's threshold equation (model/fosca_adc.sv, docs/model.md): crossing + latch offset / gain."""
    return [c + o / g for c, g, o in zip(params["crossing_v"], params["gain"], params["latch_offset_v"])]


def measure(chain, vdd, model=None):
    """The warm-up, the model's block runs and its thresholds (model(params) -> 31 thresholds; without one, its
    equation in Python), the trip search from those thresholds, and the draw check, on a chain (start / advance, as
    CoreSession). Returns a dict."""
    lo, hi = [-math.inf] * N, [math.inf] * N
    bad = {"undecided": [False] * N, "inconsistent": [False] * N, "no_crossing": [False] * N}
    reads, gallop, exhausted, own_last = [0] * N, [0] * N, [False] * N, [math.nan] * N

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
                ref = estimate[i] if estimate else nominal(i)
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
    levels = runner.levels
    estimate = []
    zero = [0.0] * N

    def sample(level, read=False, own=None, analog=False):
        """One clocked sample at this level, its decisions read at its own late stop (so the next level is chosen
        knowing them)."""
        return runner.sample(level, vos=zero, late=True, analog=analog, read=read, owner=own)

    def reading(level, own):
        """One read level: an unread period first after a step of more than NEAR, and PPL - 1 more before it."""
        extra = (PPL - 1) + int(abs(level - levels[-1]) > NEAR)
        for _ in range(extra):
            sample(level)
        sample(level, read=True, own=own)
        reads[own] += 1
        own_last[own] = level

    # Warm-up at vid = 0, until latch 16 (at its crossing) settles: the draw's fingerprint.
    fingerprint, warmup, settled = warm_up(runner, WARMUP_SCALE)

    # The model's block runs on this draw, then its thresholds (from its own equations) start the search.
    block_start = len(levels)
    found = staircase(runner, vdd)
    params = {key: found[key] for key in ("crossing_v", "gain", "latch_offset_v")}
    # A latch whose block runs left a parameter unmeasured has no model threshold. The model takes only finite
    # parameters, so such a latch runs on nominal ones (its threshold is not read) while the others run on theirs.
    unmeasured = {k for k in range(N) if any(math.isnan(params[key][k]) for key in params)}
    nominal_k = {"crossing_v": nominal, "gain": lambda k: GAIN0, "latch_offset_v": lambda k: 0.0}
    runnable = {key: [nominal_k[key](k) if k in unmeasured else v for k, v in enumerate(values)]
                for key, values in params.items()}
    model_trips = [math.nan if k in unmeasured else float(t)
                   for k, t in enumerate((model or equations)(runnable))]
    for k in range(N):
        if math.isnan(found["crossing_v"][k]):
            bad["no_crossing"][k] = True       # the held differential does not cross zero: a shorted or stuck input
    # Where the model has no threshold, the search starts from the held crossing, else from the nominal one.
    estimate[:] = [model_trips[k] if not math.isnan(model_trips[k]) else
                   found["crossing_v"][k] if not math.isnan(found["crossing_v"][k]) else nominal(k) for k in range(N)]
    block_periods = len(levels) - block_start
    search_start = len(levels)

    def done(k):
        return math.isfinite(lo[k]) and math.isfinite(hi[k]) and hi[k] - lo[k] <= 2 * CONFIRM * (1 + 1e-6)

    def on_grid(v):
        return round(v / GRID) * GRID

    def next_level(k):
        """Every read level lies on the grid of GRID (2 CONFIRM): first the grid level just below the estimate (just
        above when descending); from then on a step from the last level toward the side its decision points to, one
        grid step at first and doubled while no reading of the other side lies within twice the step; then the
        middle of the bracket, on the grid. A trip point ends in one grid cell, whichever way it was approached."""
        e = estimate[k]
        if reads[k] == 0:
            below = math.floor(e / GRID + 1e-9) * GRID
            return below + GRID if DESCENDING else below
        size = GRID * 2 ** max(0, gallop[k] - 1)
        if math.isfinite(lo[k]) and math.isfinite(hi[k]) and hi[k] - lo[k] <= 2 * size:
            return on_grid((lo[k] + hi[k]) / 2)
        gallop[k] += 1
        size = GRID * 2 ** max(0, gallop[k] - 1)
        last = own_last[k]
        if lo[k] >= last:                    # the last reading was a 0: the trip point lies above it
            return last + size
        return last - size

    order = list(range(N))[::-1] if DESCENDING else list(range(N))
    corrections = []
    for k in order:
        if not math.isnan(model_trips[k]) and corrections:
            estimate[k] = model_trips[k] + statistics.median(corrections[-CORRECT_N:])
        while not done(k) and not any(flag[k] for flag in bad.values()) and reads[k] < READS_MAX \
                and len(levels) - search_start < PERIODS_MAX:
            level = min(LEVEL_MAX, max(-LEVEL_MAX, next_level(k)))
            if reads[k] and level == levels[-1] and runner.owner[-1] == k:
                exhausted[k] = True          # clamped at the reach and read there already: no bracket within it
                break
            reading(level, k)
        if done(k) and not math.isnan(model_trips[k]):
            corrections.append((lo[k] + hi[k]) / 2 - model_trips[k])
    search_periods = len(levels) - search_start

    # The draw check (design review D4): vid = 0 again until latch 16 settles; latches 15, 16 and 17 against the
    # warm-up's fingerprint, input-referred by their block-run gains.
    drift = [math.nan] * N
    diff = settle_at(runner, 0.0, MID)[0]
    for i in CHECK:
        g = found["gain"][i]
        if math.isfinite(g) and g > 0:
            drift[i] = (diff[i] - fingerprint[i]) / g
    check_periods = len(levels) - search_start - search_periods
    checked = [abs(d) for d in drift if not math.isnan(d)]
    drift_max = max(checked) if len(checked) == len(CHECK) else math.nan

    trips, unbracketed = [], 0
    for k in range(N):
        if any(flag[k] for flag in bad.values()):
            trips.append(math.nan)
        elif not done(k):
            trips.append(math.nan)
            unbracketed += 1
        else:
            trips.append((lo[k] + hi[k]) / 2)
    return {"trips": trips, "fingerprint": fingerprint, "unbracketed": unbracketed,
            "undecided": sum(bad["undecided"]), "inconsistent": sum(bad["inconsistent"]),
            "no_crossing": sum(bad["no_crossing"]), "periods": len(levels), "warmup": warmup,
            "settled": settled, "model_trips": model_trips, "params": found, "drift": drift,
            "drift_max": drift_max, "block_periods": block_periods, "search_periods": search_periods,
            "check_periods": check_periods,
            "reads": reads, "widths": [hi[k] - lo[k] for k in range(N)]}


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
    session = CoreSession(vdd, periods_max=600)
    result = measure(session, vdd, model=lambda params: fosca_model.thresholds(params, folder))
    usage, seconds = session.close()
    trips, model_trips = result["trips"], result["model_trips"]
    figures = adc_metrics.static_figures(trips)
    fp = result["fingerprint"]
    drift = result["drift"]
    agree = not math.isnan(result["drift_max"]) and result["drift_max"] <= DRIFT_TOL
    error, model = model_dnl_error(model_trips, trips, agree)
    for k in range(N):
        print(f"t{k + 1}_mv = {number(trips[k] * 1e3)}")
    for k in range(N):
        print(f"model_t{k + 1}_mv = {number(model_trips[k] * 1e3)}")
    for k in range(N):
        print(f"fp{k + 1}_mv = {fp[k] * 1e3:.4f}")
    for k in range(N):
        if not math.isnan(drift[k]):
            print(f"drift{k + 1}_mv = {drift[k] * 1e3:.4f}")
    print(f"draw_drift_mv = {number(result['drift_max'] * 1e3)}")
    print(f"fingerprints_agree = {int(agree)}")
    for key in ("dnl_lsb", "inl_lsb"):
        print(f"{key} = {number(figures[key])}")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"lsb_mv = {number(figures['lsb_mv'])}")
    print(f"model_dnl_lsb = {number(model['dnl_lsb'])}")
    print(f"model_inl_lsb = {number(model['inl_lsb'])}")
    print(f"model_dnl_error_lsb = {number(error)}")
    for key in ("unbracketed", "undecided", "inconsistent", "no_crossing"):
        print(f"{key} = {result[key]}")
    widths = [w for w in result["widths"] if math.isfinite(w)]
    print(f"trip_width_max_mv = {number(max(widths) * 1e3 if widths else math.nan)}")
    print(f"reads_max = {max(result['reads'])}")
    print(f"warmup_periods = {result['warmup']}")
    print(f"warmup_settled = {int(result['settled'])}")
    params = result["params"]
    print(f"source_slope = {number(params['source_slope'])}")
    print(f"unmeasured_offsets = {params['unmeasured_offsets']}")
    print(f"block_periods = {result['block_periods']}")
    print(f"search_periods = {result['search_periods']}")
    print(f"check_periods = {result['check_periods']}")
    print(f"periods = {result['periods']}")
    print(f"sim_seconds = {seconds:.1f}")
    with open(os.path.join(folder, "blocks.csv"), "w") as f:
        f.write("sample,level_mv,latch,side,wanted_mv,x_mv,decision_v,lo_mv,hi_mv\n")
        for m, level, k, side, want, x, v, l, h in params["trace"]:
            f.write(f"{m},{level * 1e3:.4f},{k},{side},{want * 1e3:.4f},{x * 1e3:.4f},{v:.3f},{l * 1e3:.4f},{h * 1e3:.4f}\n")
    with open(os.path.join(folder, "trips.csv"), "w") as f:
        f.write("k,trip_mv,width_mv,reads,model_trip_mv,crossing_mv,gain,latch_offset_mv,offset_width_mv,offset_raw_mv,"
                "offset_vos_mv,fingerprint_mv,drift_mv\n")
        for k in range(N):
            f.write(f"{k + 1},{trips[k] * 1e3:.4f},{result['widths'][k] * 1e3:.4f},{result['reads'][k]},"
                    f"{model_trips[k] * 1e3:.4f},{params['crossing_v'][k] * 1e3:.4f},"
                    f"{params['gain'][k]:.4f},{params['latch_offset_v'][k] * 1e3:.4f},"
                    f"{params['offset_width_v'][k] * 1e3:.4f},{params['offset_raw_v'][k] * 1e3:.4f},"
                    f"{params['offset_vos_v'][k] * 1e3:.4f},{fp[k] * 1e3:.4f},{drift[k] * 1e3:.4f}\n")


if __name__ == "__main__":
    main()
