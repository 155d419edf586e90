#!/usr/bin/env python3
"""settle bench: are the latch inputs settled when the latches fire? (design review, second round, case 1)

A command bench on fosca_core at one corner. The clock schedule budgets the array outputs within 0.1 LSB
(input-referred) of final at lclk rise for a full-scale step. Method: a staircase in which each tested
level, a quarter LSB above threshold k, follows the opposite full-scale extreme (-0.4 V before thresholds
above mid-scale, +0.4 V before those below), each level held two clock periods. Latch k's input
differential v(li_k) - v(on_k) is read at the lclk rise of the first sample after the step (d1) and of the
second (d2, the same level again: settled but for the remainder of the second period's step of zero). The
settling error at the latch input is d1 - d2; it is referred to the converter input by the array budget's
least gain, A = 3.5 (the array bench shows every latch input's own gain at or above it, so this refers no
error too small), in LSB of 25 mV.

Prints: err_k_lsb for each tested k, settle_err_lsb (worst magnitude), d1_k_mv and d2_k_mv,
lclk_after_clk_ns (D1 seen in this run), periods (the clocked periods of fosca_core the run simulates: the deck's
transient after the clock starts, excluding the 400 ns idle start; docs/cost.md counts every bench's so), sim_seconds
(the ngspice run's wall time).
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import trip  # noqa: E402  (shares the deck's sources and the ngspice runner)

TESTED = [1, 4, 8, 12, 16, 20, 24, 28, 31]
# The bench's numerics: reltol 1e-4 and a step bound of 50 ps. At the chain's reltol 5e-4 with a 0.2 ns bound, one
# latch's reading moved by up to 0.08 LSB between two clock generators 8 ps apart in D1, and by as much with the
# numerics alone; at these settings and at 5e-5 with 25 ps the readings agree within 0.004 LSB ("fosca-flash: design
# failures", section "The clock schedule when warm").
RELTOL = 1e-4
MAX_STEP = "0.05n"
A_MIN = 3.5
LSB = 0.025


def deck(tested, vdd, title, reltol=None, max_step="0.2n"):
    """The settle method's deck on latches `tested` (see the module): returns (deck text, levels as (value, tested k
    or None), clocked samples). reltol (None: the chain's benches' own, trip.RELTOL) and max_step set the transient's
    numerics. The model bench runs the same deck on its own latches with the defaults."""
    period, t0, warm = trip.PERIOD, trip.T_CLOCK0, 4
    # levels: (value, tested k or None); every level is held two samples.
    levels = [(-0.4, None)]
    for k in tested:
        target = (k - 16 + 0.25) * LSB
        levels += [(+0.4 if k <= 16 else -0.4, None), (target, k)]
    pwl = [(0.0, levels[0][0])]
    for j in range(1, len(levels)):
        t_change = t0 + (warm + 2 * j - 1) * period + trip.T_STEP
        pwl += [(t_change, levels[j - 1][0]), (t_change + 20e-12, levels[j][0])]
    n_samples = warm + 2 * len(levels)
    t_stop = t0 + n_samples * period
    meas = []
    for j, (value, k) in enumerate(levels):
        if k is None:
            continue
        first = warm + 2 * j          # clock rise count (1-based rise = index + 1) of the level's first sample
        for name, rise in (("d1", first + 1), ("d2", first + 2)):
            meas.append(f"meas tran {name}_{k} find dl{k} when v(xcore.lclk)={vdd / 2:.4f} rise={rise} td={t0 - 1e-9:.6e}")
    meas.append(f"meas tran tclk5 when v(clk)={vdd / 2:.4f} rise=5 td={t0 - 1e-9:.6e}")
    meas.append(f"meas tran tlclk5 when v(xcore.lclk)={vdd / 2:.4f} rise=5 td={t0 - 1e-9:.6e}")
    lines = trip.common(title) + [
        f"vdd vdd 0 pwl(0 0 5n {vdd})",
        f"vclk clk 0 pulse(0 {vdd} {t0:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
        "vid vidn 0 pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in pwl) + ")",
        ".save v(clk) v(xcore.lclk) " + " ".join(f"v(xcore.li{k}) v(xcore.lin{k})" for k in tested),
        ".control",
        f"tran 10p {t_stop:.6e} 0 {max_step}",
        *[f"let dl{k} = v(xcore.li{k}) - v(xcore.lin{k})" for k in tested],
        *meas,
        ".endc", ".end"]
    if reltol is not None:
        lines = [f".option klu reltol={reltol}" if line.startswith(".option klu reltol=") else line for line in lines]
    return "\n".join(lines) + "\n", levels, n_samples


def main():
    vdd = float(trip.env("SIGNOFF_VDD"))
    text, levels, n_samples = deck(TESTED, vdd, "settle bench: latch inputs at lclk rise after full-scale steps",
                                   reltol=RELTOL, max_step=MAX_STEP)
    text, seconds = trip.run(text, "settle_tran")
    found = trip.values(text)
    worst = 0.0
    for k in TESTED:
        if f"d1_{k}" not in found or f"d2_{k}" not in found:
            sys.exit(f"settle: no reading of latch {k} at lclk rise; see settle_tran.log")
        d1, d2 = found[f"d1_{k}"], found[f"d2_{k}"]
        err = (d1 - d2) / A_MIN / LSB
        worst = max(worst, abs(err))
        print(f"d1_{k}_mv = {d1 * 1e3:.3f}")
        print(f"d2_{k}_mv = {d2 * 1e3:.3f}")
        print(f"err_{k}_lsb = {err:.4f}")
    print(f"settle_err_lsb = {worst:.4f}")
    if "tclk5" in found and "tlclk5" in found:
        print(f"lclk_after_clk_ns = {(found['tlclk5'] - found['tclk5']) * 1e9:.4f}")
    # The deck's transient ends n_samples clock periods after the clock's start (deck(): t_stop): its clocked periods.
    print(f"periods = {n_samples}")
    print(f"sim_seconds = {seconds:.1f}")


if __name__ == "__main__":
    main()
