#!/usr/bin/env python3
"""trip_settings bench: the trip bench twice on one draw, once with its own settings changed (design review C7).

Trip points must not depend on the search's settings: with the warm-up and the periods a level doubled and the
levels' order reversed, no trip point may move by more than 0.02 LSB (architecture, trip bench). This bench runs
benches/trip.py twice at the same time on this corner and seed, each in its own folder under $SIGNOFF_DIR
(default/ and changed/), each one ngspice session on one thread:

  default   the trip bench as the sign-off runs it;
  changed   TRIP_WARMUP_SCALE=2 (the warm-up at vid = 0 twice as long), TRIP_PERIODS_PER_LEVEL=2 (every read level
            held one period more before its reading), TRIP_ORDER=descending (the search's latches from the top down).

Both runs draw the same mismatch (the same netlist and seed) and both print the draw's fingerprint; the bench
fails if either run fails. Prints (name = number): move_max_lsb (the largest |difference| of the 31 trip points,
over the default run's LSB; nan when either run has a trip point missing), move_rms_mv, move_mean_mv, move_k (the
latch that moved most), both runs' dnl_lsb and periods, and whether their fingerprints agree within the trip
bench's FP_TOL on latch 16; periods (the two sessions' clocked periods together) and bench_seconds (the wall time of
the two at once, one thread each: about twice it in core-seconds).
"""
import csv
import math
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import trip  # noqa: E402  (FP_TOL, MID, env)

CHANGED = {"TRIP_WARMUP_SCALE": "2", "TRIP_PERIODS_PER_LEVEL": "2", "TRIP_ORDER": "descending"}


def start(folder, extra):
    # each run's ngspice session (ngspice -p) gets a HOME in its own folder: its command history stays in the clone
    home = os.path.join(folder, "home")
    os.makedirs(home, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=folder, HOME=home, **extra)
    for key in ("TRIP_WARMUP_SCALE", "TRIP_PERIODS_PER_LEVEL", "TRIP_ORDER"):
        if key not in extra:
            env.pop(key, None)
    log = open(os.path.join(folder, "trip.log"), "w")
    return subprocess.Popen([sys.executable, os.path.join(HERE, "trip.py")], env=env, stdout=log,
                            stderr=subprocess.STDOUT, cwd=os.getcwd()), log


def figures(folder):
    found = {}
    with open(os.path.join(folder, "trip.log")) as f:
        for line in f:
            parts = line.split("=")
            if len(parts) == 2:
                try:
                    found[parts[0].strip()] = float(parts[1])
                except ValueError:
                    pass
    path = os.path.join(folder, "trips.csv")
    if not os.path.exists(path):
        sys.exit(f"trip_settings: the run in {folder} left no trips.csv; see its trip.log")
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if len(rows) != trip.N:
        sys.exit(f"trip_settings: {path} holds {len(rows)} trip points, not {trip.N}")
    trips = [float(r["trip_mv"]) for r in rows]
    fingerprint = [float(r["fingerprint_mv"]) for r in rows]
    return found, trips, fingerprint


def main():
    folder = trip.env("SIGNOFF_DIR")
    began = time.time()
    runs = {name: start(os.path.join(folder, name), extra)
            for name, extra in (("default", {}), ("changed", CHANGED))}
    failed = []
    for name, (proc, log) in runs.items():
        if proc.wait() != 0:
            failed.append(name)
        log.close()
    if failed:
        sys.exit(f"trip_settings: the {', '.join(failed)} run failed; see {folder}/<run>/trip.log")
    (fa, ta, pa), (fb, tb, pb) = (figures(os.path.join(folder, name)) for name in ("default", "changed"))
    agree = all(abs(pa[i] - pb[i]) <= trip.FP_TOL * 1e3 for i in trip.MID)
    moves = [b - a for a, b in zip(ta, tb)]
    lsb = fa.get("lsb_mv", math.nan)
    if not agree or any(math.isnan(m) for m in moves) or math.isnan(lsb):   # not one draw, or a trip point missing
        worst, rms, mean, k = math.nan, math.nan, math.nan, 0
    else:
        k = max(range(trip.N), key=lambda i: abs(moves[i]))
        worst = abs(moves[k]) / lsb
        rms = math.sqrt(sum(m * m for m in moves) / trip.N)
        mean = sum(moves) / trip.N
    number = trip.number
    print(f"move_max_lsb = {number(worst)}")
    print(f"move_rms_mv = {number(rms)}")
    print(f"move_mean_mv = {number(mean)}")
    print(f"move_k = {k + 1}")
    for name, found in (("default", fa), ("changed", fb)):
        for key in ("dnl_lsb", "inl_lsb", "periods", "warmup_periods"):
            print(f"{name}_{key} = {number(found.get(key, math.nan))}")
    print(f"fingerprints_agree = {int(agree)}")
    # The clocked periods of fosca_core of both sessions (each trip run's own count, warm-up included): the bench's
    # share of the sign-off run's cost in periods (docs/cost.md); nan when a run printed none.
    both = fa.get("periods", math.nan) + fb.get("periods", math.nan)
    print(f"periods = {int(both) if math.isfinite(both) else 'nan'}")
    print(f"bench_seconds = {time.time() - began:.1f}")


if __name__ == "__main__":
    main()
