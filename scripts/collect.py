"""Gathers what a `signoff sim` run of a bench left, for the Makefile's targets.

usage: python3 scripts/collect.py sim|mc|scan|model RUNS_FOLDER OUT_FOLDER
  sim:  copies codes.csv (the three runs' samples) and the figures of each corner's run into OUT_FOLDER and prints
        the figures
  mc:   prints every trip point of each seed (one column a seed) and writes OUT_FOLDER/trips.csv
  scan: prints the shifted-out 31-bit word (t1 first) and the latch outputs at the capture edge, and writes them
        to OUT_FOLDER/POINT/word.txt (with the run's figures in figures.txt)
  model: prints the model's SNDR against input frequency of each run (its sndr.csv), its SNDR on the sim bench's
        stimulus and the block parameters it used; copies sndr.csv, model_params.txt and the figures into OUT_FOLDER
A run folder that is missing, or a run without its figures, is an error (exit 1), never an empty table.
"""
import csv
import glob
import os
import re
import shutil
import sys


def figures(log):
    found = {}
    with open(log) as f:
        for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", f.read()):
            found[name.lower()] = value
    return found


def runs(folder, log_name):
    found = sorted(glob.glob(os.path.join(folder, "*", log_name)))
    if not found:
        sys.exit(f"collect: no {log_name} under {folder}: the bench did not run")
    return found


def sim(folder, out):
    os.makedirs(out, exist_ok=True)
    for log in runs(folder, "command.log"):
        point = os.path.basename(os.path.dirname(log))
        values = figures(log)
        if "power_mw" not in values or "missing_codes" not in values:
            sys.exit(f"collect: the sim run {point} printed no power or codes; see {log}")
        source = os.path.join(os.path.dirname(log), "codes.csv")
        if not os.path.isfile(source):
            sys.exit(f"collect: the sim run {point} wrote no codes.csv; see {log}")
        target = os.path.join(out, point)
        os.makedirs(target, exist_ok=True)
        shutil.copy(source, target)
        with open(os.path.join(target, "figures.txt"), "w") as f:
            for name, value in values.items():
                f.write(f"{name} = {value}\n")
        print(f"sim {point}: " + ", ".join(f"{k} = {values[k]}" for k in
              ("power_mw", "missing_codes", "dnl_lsb", "inl_lsb", "sndr_db", "code_errors", "latency_cycles") if k in values))
        print(f"  written to {target}/ (codes.csv, figures.txt)")


def mc(folder, out):
    for log in runs(folder, "command.log"):
        point = os.path.dirname(log)
        if not os.path.isfile(os.path.join(point, "trips.csv")):
            sys.exit(f"collect: the trip run {os.path.basename(point)} left no trips.csv: it did not finish; see {log}")
    table = {}
    for path in sorted(glob.glob(os.path.join(folder, "*", "trips.csv"))):
        point = os.path.basename(os.path.dirname(path))
        with open(path) as f:
            table[point] = {int(row["k"]): row["trip_mv"] for row in csv.DictReader(f)}
    if not table:
        sys.exit(f"collect: no trips.csv under {folder}: the trip bench did not run")
    os.makedirs(out, exist_ok=True)
    points = list(table)
    print("trip points in mV of differential input (nan: not found, a missing code)")
    print("k   " + " ".join(f"{p[-12:]:>12}" for p in points))
    with open(os.path.join(out, "trips.csv"), "w") as f:
        f.write("k," + ",".join(points) + "\n")
        for k in range(1, 32):
            print(f"{k:<3} " + " ".join(f"{table[p][k]:>12}" for p in points))
            f.write(f"{k}," + ",".join(table[p][k] for p in points) + "\n")
    for log in runs(folder, "command.log"):
        point = os.path.basename(os.path.dirname(log))
        v = figures(log)
        print(f"{point}: dnl_lsb = {v.get('dnl_lsb')}, inl_lsb = {v.get('inl_lsb')}, missing_codes = {v.get('missing_codes')}")
    print(f"written to {out}/trips.csv")


def scan(folder, out):
    for log in runs(folder, "run.log"):
        point = os.path.basename(os.path.dirname(log))
        v = figures(log)
        bits = [v.get(f"bit{k}") for k in range(1, 32)]
        needed = ("latch_lo", "latch_hi", "bits_differ", "code_error", "ones", "code_in")
        if None in bits or any(name not in v for name in needed):
            sys.exit(f"collect: the scan run {point} printed no word; see {log}")
        word = "".join(str(int(float(b))) for b in bits)
        lo, hi = int(float(v["latch_lo"])), int(float(v["latch_hi"]))
        latch = "".join(str((lo >> i) & 1) for i in range(16)) + "".join(str((hi >> i) & 1) for i in range(15))
        lines = [f"shifted word (t1..t31) {word}",
                 f"latch outputs         {latch}",
                 ", ".join(f"{name} = {float(v[name]):g}" for name in ("bits_differ", "code_error", "ones", "code_in"))]
        target = os.path.join(out, point)
        os.makedirs(target, exist_ok=True)
        with open(os.path.join(target, "word.txt"), "w") as f:
            f.write(f"scan run {point} ({log})\n" + "\n".join(lines) + "\n")
        with open(os.path.join(target, "figures.txt"), "w") as f:
            for name, value in v.items():
                f.write(f"{name} = {value}\n")
        for line in lines:
            print(f"scan {point}: {line}")
        print(f"  written to {target}/ (word.txt, figures.txt)")


def model(folder, out):
    for log in runs(folder, "command.log"):
        point = os.path.basename(os.path.dirname(log))
        table = os.path.join(os.path.dirname(log), "sndr.csv")
        v = figures(log)
        if not os.path.isfile(table) or "sndr_sim_stimulus_db" not in v:
            sys.exit(f"collect: the model run {point} left no sndr.csv or printed no sndr_sim_stimulus_db: it did not "
                     f"finish; see {log}")
        with open(table) as f:
            rows = list(csv.DictReader(f))
        if not rows:
            sys.exit(f"collect: the model run {point} wrote an empty sndr.csv; see {log}")
        target = os.path.join(out, point)
        os.makedirs(target, exist_ok=True)
        for name in ("sndr.csv", "model_params.txt"):
            shutil.copy(os.path.join(os.path.dirname(log), name), target)
        with open(os.path.join(target, "figures.txt"), "w") as f:
            for name, value in v.items():
                f.write(f"{name} = {value}\n")
        standin = " (core blocks: the nominal stand-in)" if v.get("core_blocks_standin") == "1" else ""
        print(f"model {point}{standin}: SNDR at -0.5 dBFS, 1024 coherent samples at 250 MS/s")
        print("  fin (MHz)   SNDR (dB)")
        for row in rows:
            print(f"  {float(row['fin_mhz']):9.3f}   {float(row['sndr_db']):9.2f}")
        print(f"  sim bench's stimulus (121.09 MHz, 64 samples): {float(v['sndr_sim_stimulus_db']):.2f} dB")
        print(f"  T/H: f3db {v.get('th_f3db_ghz')} GHz, HD3 {v.get('th_hd3_60_dbc')} / {v.get('th_hd3_120_dbc')} dBc "
              f"at {v.get('th_f60_mhz')} / {v.get('th_f120_mhz')} MHz; settle_frac {v.get('settle_frac')}; "
              f"noise {v.get('noise_mv')} mV rms; model DNL {v.get('model_dnl_lsb')} LSB")
        print(f"  written to {target}/ (sndr.csv, model_params.txt, figures.txt)")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("sim", "mc", "scan", "model"):
        sys.exit(__doc__)
    {"sim": sim, "mc": mc, "scan": scan, "model": model}[sys.argv[1]](sys.argv[2], sys.argv[3])
