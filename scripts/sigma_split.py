"""The threshold-sigma budget split by source, from a `signoff sim ... sigma --samples N` run (benches/sigma.sp).

    python3 scripts/sigma_split.py build/signoff/fosca_flash.sim.sigma/spec/sigma --latch-sigma-mv 3.40

Reads x<k>_mv (the array's DC crossings with that sample's mismatch), tap<k>_mv (the thresholds the ladder taps alone
set, odd k) and g16 (the array's gain at latch 16) from each sample's run.log. Random parts only: each sample's
thresholds are taken about their own end-point line (a gain or offset error of the whole transfer is no DNL), and the
mean over the samples at each k (the systematic part) is removed. Prints, in mV at the converter input:
  array_mv   sigma of the array's crossings: preamps after averaging, interpolation and load resistors, ladder;
  taps_mv    sigma of the tap thresholds alone (ladder resistors and end followers), before the array's averaging;
  preamps_mv the array's share less the taps', in quadrature (an estimate: the taps' errors are averaged too);
  latch_mv   the latch's offset sigma (from the latch bench, given) over the array's least gain in these runs;
  total_mv   array and latch in quadrature, against the architecture's 1.8 mV at the pins;
  dnl_sigma_lsb  sigma of adjacent threshold differences (array and latch), in LSB: what the DNL row sees.
"""
import argparse
import glob
import math
import os
import re
import sys


def read(folder):
    samples = []
    for log in sorted(glob.glob(os.path.join(folder, "*", "run.log"))):
        text = open(log).read()
        vals = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(x\d+_mv|tap\d+_mv|g16)\s*=\s*(\S+)", text)}
        if len([k for k in vals if k.startswith("x")]) != 31 or "g16" not in vals:
            sys.exit(f"sigma_split: {log} lacks crossings or g16 (a failed run is no sample)")
        if any(abs(vals[f"x{k}_mv"]) > 1e5 for k in range(1, 32)):
            sys.exit(f"sigma_split: {log} has a crossing not bracketed")
        samples.append(vals)
    if len(samples) < 3:
        sys.exit(f"sigma_split: {len(samples)} samples in {folder}; at least 3 are needed")
    return samples


def residuals(values, ks):
    first, last = values[0], values[-1]
    return [v - (first + (last - first) * (k - ks[0]) / (ks[-1] - ks[0])) for v, k in zip(values, ks)]


def pooled_sigma(rows):
    """rows: samples x points. Sigma about each point's mean over the samples, pooled over the points."""
    n, m = len(rows), len(rows[0])
    var = 0.0
    for j in range(m):
        col = [r[j] for r in rows]
        mu = sum(col) / n
        var += sum((c - mu) ** 2 for c in col) / (n - 1)
    return math.sqrt(var / m)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("folder")
    ap.add_argument("--latch-sigma-mv", type=float, required=True)
    args = ap.parse_args()
    samples = read(args.folder)
    ks = list(range(1, 32))
    odd = list(range(1, 32, 2))
    # Interior points only: the end-point line pins k = 1 and 31 to zero residual, so they carry no sample of sigma.
    xs = [residuals([s[f"x{k}_mv"] for k in ks], ks)[1:-1] for s in samples]
    taps = [residuals([s[f"tap{k}_mv"] for k in odd], odd)[1:-1] for s in samples]
    array_mv = pooled_sigma(xs) * math.sqrt(31 / 29)       # the end-point line takes two degrees of freedom
    taps_mv = pooled_sigma(taps) * math.sqrt(16 / 14)
    gain = min(s["g16"] for s in samples)
    latch_mv = args.latch_sigma_mv / gain
    preamps_mv = math.sqrt(max(array_mv ** 2 - taps_mv ** 2, 0.0))
    total_mv = math.hypot(array_mv, latch_mv)
    diffs = [[s[f"x{k + 1}_mv"] - s[f"x{k}_mv"] for k in range(1, 31)] for s in samples]
    dnl_sigma_lsb = math.hypot(pooled_sigma(diffs), math.sqrt(2) * latch_mv) / 25.0
    print(f"samples = {len(samples)}")
    for name, value in (("array_mv", array_mv), ("taps_mv", taps_mv), ("preamps_mv", preamps_mv),
                        ("latch_mv", latch_mv), ("least_gain", gain), ("total_mv", total_mv),
                        ("dnl_sigma_lsb", dnl_sigma_lsb)):
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
