"""The termination sweep that sets R_T and the closing resistors of fosca_array (docs/failures.md, preamplifier array).

    python3 scripts/term_sweep.py --nt 40 52 64 --nc 3 4 5 --corners tt ss ff

For each (NT, NC) it writes the array with those unit counts (scripts/gen_array.py --out) and runs, at each corner, the
array bench's circuit with no mismatch (bias, ladder, array; held inputs from ideal sources that follow the ladder's own
transfer, equalisers off) as DC sweeps around the end thresholds k = 1, 2, 30, 31, and prints each end threshold's error
from ideal in LSB and the worst. The corner's models come from build/hdr/CORNER.spice, the header that `signoff sim`
writes at the top of a run's deck (run.sp, up to `.param vdd`); make them with any `signoff sim` run at that corner.
A tool for the designer: the DC crossings only. Row array_end judges the clocked crossings at lclk (bench ends_held),
which want another termination (design failures, "D2, the ends at lclk").
"""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
TAPS = " ".join(f"r{i}" for i in range(18))
OUTS = " ".join(f"op{k} on{k}" for k in range(33))
ENDS = (1, 2, 30, 31)


def deck(corner, folder):
    return "\n".join([
        f"termination sweep at {corner}",
        f".include {ROOT}/build/hdr/{corner}.spice",
        f".include {ROOT}/cells/fosca_bias.spice",
        f".include {ROOT}/cells/fosca_ladder.spice",
        f".include {folder}/fosca_preamp.spice",
        f".include {folder}/fosca_array.spice",
        "vdd vdd 0 {vdd}", "veqb eqb 0 {vdd}", "vrefp vrefp 0 0.7125", "vrefn vrefn 0 0.2875",
        "xbias vbn vbp vdd 0 fosca_bias",
        f"xlad vrefp vrefn vbp {TAPS} vdd 0 fosca_ladder",
        "vvid vid 0 dc 0",
        "bhp hp 0 v = (v(r0)+v(r17))/2 + v(vid)/2*(v(r17)-v(r0))/0.425",
        "bhn hn 0 v = (v(r0)+v(r17))/2 - v(vid)/2*(v(r17)-v(r0))/0.425",
        f"xarr hp hn {TAPS} vbn eqb {OUTS} vdd 0 fosca_array",
        ".control",
        "save v(vid) " + " ".join(f"v(op{k}) v(on{k})" for k in ENDS),
        "dc vvid -0.395 -0.33 0.0005",
        *[f"meas dc x{k} when v(op{k})=v(on{k}) cross=1" for k in (1, 2)],
        "dc vvid 0.33 0.395 0.0005",
        *[f"meas dc x{k} when v(op{k})=v(on{k}) cross=1" for k in (30, 31)],
        ".endc", ".end", ""])


def run(args):
    nt, nc, corner = args
    folder = ROOT / "build" / "tune" / f"nt{nt}_nc{nc:g}"
    shutil.copy(ROOT / "cells" / "fosca_preamp.spice", folder / "fosca_preamp.spice")
    path = folder / f"{corner}.sp"
    path.write_text(deck(corner, folder))
    shutil.copy(ROOT / "build" / "hdr" / ".spiceinit", folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    errs = {}
    for k in ENDS:
        m = re.search(rf"(?m)^x{k}\s*=\s*(\S+)", done.stdout)
        errs[k] = (float(m[1]) - (k - 16) * 0.025) / 0.025 if m else float("nan")
    return nt, nc, corner, errs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--nt", type=int, nargs="+", required=True)
    ap.add_argument("--nc", type=float, nargs="+", required=True)
    ap.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args()
    for corner in args.corners:
        if not (ROOT / "build" / "hdr" / f"{corner}.spice").exists():
            sys.exit(f"term_sweep: no build/hdr/{corner}.spice; run any `signoff sim` bench at {corner} and copy its header")
    for nt in args.nt:
        for nc in args.nc:
            subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_array.py"), "--nt", str(nt), "--nc", str(nc),
                            "--out", str(ROOT / "build" / "tune" / f"nt{nt}_nc{nc:g}")], check=True, capture_output=True)
    jobs = [(nt, nc, c) for nt in args.nt for nc in args.nc for c in args.corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        for nt, nc, corner, errs in pool.map(run, jobs):
            worst = max(abs(e) for e in errs.values())
            print(f"NT={nt:3d} NC={nc:g} {corner}: " + " ".join(f"e{k}={errs[k]:+.3f}" for k in ENDS) + f"  worst={worst:.3f} LSB")


if __name__ == "__main__":
    main()
