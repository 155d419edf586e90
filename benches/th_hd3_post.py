"""Post-processing of the T/H harmonic benches (th_hd3.sp, th_hd3_120.sp).

Reads th_samples.txt that the deck wrote in its run folder ($SIGNOFF_DIR): time, hp, hn, phs and the
two middle ladder taps r8, r9. The held samples are taken at the end of each hold phase: at the
instant phs starts to rise (its 10 % crossing, found on the clock generator's own waveform), less
10 ps, so the switch has not begun to conduct. The first SETTLE holds are dropped; the next N are
the coherent record (the deck's sine has an odd number of cycles in N samples). Prints, as
"name = number": the third and second harmonic over the fundamental (aliased bins), SNDR and SFDR of
the held record, the gain from the source's differential amplitude to the held differential, and
the held common mode (pedestal included) minus the ladder centre.
"""
import os
import sys

import numpy as np

N = 64          # samples in the coherent record
SETTLE = 4      # holds dropped at the start
VPK_DIFF = 0.4  # source differential amplitude (0.8 V p-p differential)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    prefix = sys.argv[1] if len(sys.argv) > 1 else "hd3"
    path = os.path.join(run, "th_samples.txt")
    d = np.loadtxt(path, skiprows=1)
    t, hp, hn, phs, r8, r9 = (d[:, i] for i in range(6))
    vdd = float(np.max(phs))
    thr = 0.1 * vdd
    # rising 10 % crossings of phs (linear interpolation between simulator points)
    up = np.where((phs[:-1] < thr) & (phs[1:] >= thr))[0]
    tc = t[up] + (thr - phs[up]) * (t[up + 1] - t[up]) / (phs[up + 1] - phs[up])
    ts = tc - 10e-12
    if len(ts) < SETTLE + N:
        print(f"{prefix}_samples_found = {len(ts)}")
        print(f"{prefix}_dbc = nan")
        sys.exit(1)
    ts = ts[SETTLE:SETTLE + N]
    vd = np.interp(ts, t, hp) - np.interp(ts, t, hn)
    vcm = 0.5 * (np.interp(ts, t, hp) + np.interp(ts, t, hn))
    centre = 0.5 * (np.interp(ts, t, r8) + np.interp(ts, t, r9))
    np.savetxt(os.path.join(run, "held_samples.txt"), np.column_stack([ts, vd, vcm, centre]),
               header="t_s v(hp)-v(hn) held_cm ladder_centre")

    spec = np.fft.rfft(vd - np.mean(vd))
    p = np.abs(spec) ** 2
    k1 = int(np.argmax(p[1:])) + 1

    def alias(k):
        k = k % N
        return N - k if k > N // 2 else k

    k2, k3 = alias(2 * k1), alias(3 * k1)
    amp1 = 2 * np.abs(spec[k1]) / N
    hd2 = 10 * np.log10(p[k2] / p[k1])
    hd3 = 10 * np.log10(p[k3] / p[k1])
    noise = np.sum(p[1:]) - p[k1]
    sndr = 10 * np.log10(p[k1] / noise)
    spur = np.max(np.delete(p[1:], k1 - 1))
    sfdr = 10 * np.log10(p[k1] / spur)
    gain = amp1 / VPK_DIFF
    cm_err_mv = 1e3 * (np.mean(vcm) - np.mean(centre))

    print(f"{prefix}_fund_bin = {k1}")
    print(f"{prefix}_dbc = {hd3:.2f}")
    print(f"{prefix.replace('hd3', 'hd2')}_dbc = {hd2:.2f}")
    print(f"{prefix.replace('hd3', 'sndr')}_db = {sndr:.2f}")
    print(f"{prefix.replace('hd3', 'sfdr')}_db = {sfdr:.2f}")
    print(f"{prefix.replace('hd3', 'gain')}_g = {gain:.4f}")
    print(f"{prefix.replace('hd3', 'held_cm')}_v = {np.mean(vcm):.4f}")
    print(f"{prefix.replace('hd3', 'cm_err')}_mv = {cm_err_mv:.2f}")


if __name__ == "__main__":
    main()
