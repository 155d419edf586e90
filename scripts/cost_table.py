#!/usr/bin/env python3
"""The cost of one sign-off run, from its folder: per bench and in all (architecture, section "Benches"; docs/cost.md).

  python3 scripts/cost_table.py build/signoff/fosca_flash

`signoff run` (and `signoff sim`) leaves each run of a bench in FOLDER/spec/BENCH/POINT/ (POINT: the corner, and the
seed or the --at values, in the folder's name): a command bench's output in command.log, a deck's ngspice output in
run.log (and its post's in post.log), each with the command line in LOG.cmd; FOLDER/spec/values.csv holds the rows'
values once the run has ended. This script reads every run's log and prints, per bench: runs, the clocked periods of
fosca_core they simulate (the sum of each run's printed `periods`), wall minutes a run, and core-minutes; and for the
whole run: its clocked periods of fosca_core (the cost no machine moves), its core-minutes, and seconds a period (the
core-seconds of the runs that simulate fosca_core over their periods: everything those runs do is in it, netlist
expansion, the 400 ns idle start and the model bench's T/H block included).

A run simulates fosca_core when its bench is one of CORE_BENCHES or a deck in its folder instantiates fosca_core.
Such a run must have printed `periods = N` with N a number: else the script says which and exits 1, as it does
when the folder holds no runs, no spec/values.csv (the run did not end) or a run with no log.

A run's wall time is, in this order: the seconds the bench printed for its whole run (bench_seconds, else
sim_seconds), ngspice's "Total elapsed time" in a deck's run.log (rusage), or the files' times (from the LOG.cmd that
signoff writes as it starts the tool, which may be before the tool gets a core, to the last file written in the run's
folder: an upper bound). The "from" column says which. Core-minutes are wall minutes times THREADS, the simulations
a bench runs at once.
"""
import csv
import math
import os
import re
import sys

# Benches that simulate fosca_core (each prints `periods`): trip, the trip bench twice (trip_settings), the settle
# bench, the ends bench, the model bench's core session and settle block, the scan deck, the sim bench's three runs and
# its sine run alone (sim_sine).
CORE_BENCHES = ("trip", "trip_settings", "settle", "ends", "model", "scan", "sim", "sim_sine")
# Simulations a bench runs at the same time, one thread each: trip_settings two trip sessions, sim three ngspice
# runs; the encoder and flow benches run the OpenROAD flow on two threads (flow/config.mk, NUM_CORES). Others: one.
THREADS = {"trip_settings": 2, "sim": 3, "flow": 2, "encoder": 2}

VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ELAPSED = re.compile(r"(?m)^\s*Total elapsed time \(seconds\)\s*=\s*(\S+)")
INSTANCE = re.compile(r"(?im)^[x+][^\n]*[ \t]fosca_core\b")
CORE_FILES = ("cells.spice", "header.spice")     # written by signoff before the tool starts


class CostError(Exception):
    pass


def figures(text):
    """{name: last number printed as 'name = number'} (nan kept as nan; words are left out)."""
    found = {}
    for name, word in VALUE.findall(text):
        try:
            found[name.lower()] = float(word)
        except ValueError:
            pass
    return found


def read(path):
    with open(path, errors="replace") as f:
        return f.read()


def holds_core(folder):
    """Whether a deck (*.sp) in the run's folder, or under it, instantiates fosca_core."""
    for top, _, names in os.walk(folder):
        for name in names:
            if name.endswith(".sp") and INSTANCE.search(read(os.path.join(top, name))):
                return True
    return False


def file_seconds(folder, log):
    """From the log's .cmd (signoff starts the tool there) to the last file written in the folder, in seconds."""
    start = os.path.getmtime(log + ".cmd") if os.path.exists(log + ".cmd") else None
    times = []
    for top, _, names in os.walk(folder):
        for name in names:
            path = os.path.join(top, name)
            if os.path.isfile(path) and not os.path.islink(path):
                times.append(os.path.getmtime(path))
    if start is None:
        firsts = [os.path.getmtime(os.path.join(folder, name)) for name in CORE_FILES
                  if os.path.exists(os.path.join(folder, name))]
        start = min(firsts) if firsts else None
    if start is None or not times:
        return math.nan
    return max(times) - start


def run_record(bench, folder):
    """One run: {bench, point, core, periods, seconds, source}."""
    logs = [os.path.join(folder, name) for name in ("command.log", "run.log") if os.path.exists(os.path.join(folder, name))]
    if not logs:
        raise CostError(f"{folder}: no command.log or run.log (the run left no log)")
    log = logs[0]
    text = read(log)
    post = os.path.join(folder, "post.log")
    found = figures(text + ("\n" + read(post) if os.path.exists(post) else ""))
    seconds, source = math.nan, ""
    for key in ("bench_seconds", "sim_seconds"):
        if math.isfinite(found.get(key, math.nan)):
            seconds, source = found[key], key
            break
    if not source:
        elapsed = ELAPSED.findall(text)
        if elapsed:
            seconds, source = float(elapsed[-1]), "rusage"
        else:
            seconds, source = file_seconds(folder, log), "files"
    core = bench in CORE_BENCHES or holds_core(folder)
    return {"bench": bench, "point": os.path.basename(folder), "core": core,
            "periods": found.get("periods", math.nan), "seconds": seconds, "source": source}


def runs(top):
    """Every run in a sign-off run's folder (FOLDER or FOLDER/spec)."""
    spec = os.path.join(top, "spec") if os.path.isdir(os.path.join(top, "spec")) else top
    if not os.path.isdir(spec):
        raise CostError(f"{top}: no spec folder (not a sign-off run's folder)")
    if not os.path.exists(os.path.join(spec, "values.csv")):
        raise CostError(f"{spec}: no values.csv (the run did not end)")
    found = []
    for bench in sorted(os.listdir(spec)):
        place = os.path.join(spec, bench)
        if not os.path.isdir(place):
            continue
        for point in sorted(os.listdir(place)):
            if os.path.isdir(os.path.join(place, point)):
                found.append(run_record(bench, os.path.join(place, point)))
    if not found:
        raise CostError(f"{spec}: no runs")
    with open(os.path.join(spec, "values.csv")) as f:
        rows = list(csv.DictReader(f))
    return found, rows


def table(records):
    """Per bench and in all: returns (bench rows, totals, faults)."""
    faults = [f"{r['bench']} {r['point']}: simulates fosca_core and printed no periods"
              for r in records if r["core"] and not math.isfinite(r["periods"])]
    faults += [f"{r['bench']} {r['point']}: no wall time (no printed seconds, rusage or file times)"
               for r in records if not math.isfinite(r["seconds"])]
    benches = []
    for bench in dict.fromkeys(r["bench"] for r in records):
        own = [r for r in records if r["bench"] == bench]
        minutes = [r["seconds"] / 60 for r in own]
        threads = THREADS.get(bench, 1)
        core = any(r["core"] for r in own)
        periods = sum(r["periods"] for r in own) if core else math.nan
        core_minutes = sum(minutes) * threads
        benches.append({"bench": bench, "runs": len(own), "core": core, "periods": periods,
                        "min_minutes": min(minutes), "max_minutes": max(minutes), "threads": threads,
                        "core_minutes": core_minutes,
                        "s_period": core_minutes * 60 / periods if core and periods > 0 else math.nan,
                        "source": "/".join(dict.fromkeys(r["source"] for r in own))})
    core_rows = [b for b in benches if b["core"]]
    periods = sum(b["periods"] for b in core_rows)
    core_minutes_core = sum(b["core_minutes"] for b in core_rows)
    totals = {"runs": len(records), "periods": periods, "core_minutes": sum(b["core_minutes"] for b in benches),
              "core_minutes_fosca_core": core_minutes_core,
              "s_period": core_minutes_core * 60 / periods if periods > 0 else math.nan}
    return benches, totals, faults


def number(value, digits):
    return "nan" if not math.isfinite(value) else f"{value:.{digits}f}"


def report(top):
    records, rows = runs(top)
    benches, totals, faults = table(records)
    lines = [f"Cost of the sign-off run in {top} ({len(records)} runs; {len(rows)} row values in spec/values.csv)", "",
             "| bench | runs | clocked periods of fosca_core | minutes a run | threads | core-minutes | s a period | time from |",
             "|---|---|---|---|---|---|---|---|"]
    for b in benches:
        low, high = number(b["min_minutes"], 1), number(b["max_minutes"], 1)
        span = low if low == high else f"{low}-{high}"
        lines.append(f"| {b['bench']} | {b['runs']} | {number(b['periods'], 1) if b['core'] else '-'} | {span} | "
                     f"{b['threads']} | {number(b['core_minutes'], 1)} | {number(b['s_period'], 2) if b['core'] else '-'} | "
                     f"{b['source']} |")
    lines += ["",
              f"periods = {number(totals['periods'], 1)}",
              f"core_minutes = {number(totals['core_minutes'], 1)}",
              f"core_minutes_fosca_core = {number(totals['core_minutes_fosca_core'], 1)}",
              f"seconds_a_period = {number(totals['s_period'], 2)}"]
    return "\n".join(lines), faults


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 scripts/cost_table.py build/signoff/NAME")
    try:
        text, faults = report(argv[0])
    except CostError as error:
        print(f"cost_table: {error}", file=sys.stderr)
        return 1
    print(text)
    for fault in faults:
        print(f"cost_table: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
