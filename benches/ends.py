#!/usr/bin/env python3
"""ends bench: the end thresholds k = 1, 2, 30, 31 as clocked crossings at lclk (design review D2).

Two modes. The default (`ends`) runs fosca_core as it is, T/H included; its end_err_lsb moves with the instant at which
the held differential is read (0.05-0.19 LSB at tt, docs/failures.md), so no row takes it. Mode held (`ends_held`,
`python3 benches/ends.py held`) cuts the T/H's outputs from the array and drives hp/hn from an ideal sample-and-hold
of the input on the ladder's line, clocked by phs like the T/H (held_core below): the crossing at lclk is the array's
and the latches' alone, read on vid with no reading of the held differential or the span. Its resolution is shown on
a stand-in of known thresholds (`ends_held_standin`) and its independence of the warm-up and the reading instant by a
second run (`ends_held_alt`); figures and runs in "fosca-flash: design failures", section "D2, the ends at lclk".

A command bench on fosca_core (T/H, ladder, bias, clock generator, array, 31 latches and 2 dummies) at one corner,
no mismatch, one batch ngspice run. It keeps the settle bench's start and numerics (benches/settle.py, through
benches/trip.py: supply ramp in 5 ns, 400 ns idle start with the clock held low, clock from 400 ns, 4 ns period;
klu, reltol 5e-4, step bound 0.2 ns, no device bypass) and its lclk reading: latch k's input differential
v(li_k) - v(lin_k) as lclk rises through half of vdd.

Levels: vid held at DC levels 10 mV apart, LEVELS_LO (-0.400 ... -0.310 V) for latches 1 and 2, then LEVELS_HI
(+0.400 ... +0.310 V) for latches 30 and 31, each end run from its outside in, one sample a level. The first level
is held WARMUP periods more from the clock's start (the warm-up, stated; its move from period to period is printed);
the jump from the low end's last level to the high end's first (0.71 V) gets one unread period first (design review
D1: the taps carry memory of earlier periods). A step between read levels is 10 mV (0.4 LSB), none large. Every
sample's readings are taken whether it is used or not.

Latch k's clocked crossing: the input level where its differential at lclk crosses zero, on the straight line through
the readings at the nearest levels below and above it (pair 1). Resolution: the same line through the other pairs of
one level from each side among the two nearest each side (pairs (b2, a1), (b1, a2), (b2, a2)); res_k_mv is the
largest difference from pair 1. A crossing with fewer than two levels on either side in the read set is not
bracketed: nan.

From ideal, as the array bench's end_err_lsb: there the held inputs follow the ladder's own transfer,
hp - hn = vid (r17 - r0) / 0.425, so that vid is the input on the ladder's line, and errv_k = (x_k - (k - 16) 25 mV)
/ 25 mV. Here the T/H stands between the pins and the array, so each level's input on the ladder's line is read from
the chain itself: u = 0.425 (v(hp) - v(hn)) / (v(r17) - v(r0)), all four read 30 ps before lclk's 50 % rise, as the
th_span bench reads the held levels on the ladder's line (before the latches' kick reaches hp, hn and the taps; the
held differential moves 3.7 mV in those 30 ps at vid = -0.38 V, tt, extraction: the first run of this bench).
x_k is latch k's crossing in u; err_k_lsb = (x_k - (k - 16) 25 mV) / 25 mV; end_err_lsb = the largest magnitude of
the four (not a row's figure: see above). Printed beside it, not judged: the crossings at the pins against (k - 16) 25 mV
(xpin_k, errpin_k, end_err_pins_lsb: the chain's gain against the ladder's span included), and in u read at lclk's
50 % rise itself (errlclk_k, end_err_lclk_lsb). held_gain_err_pct is the held differential's slope against vid over
the ladder's span (least squares over every read level of both ends, read as u), minus one; span_dc_mv is r17 - r0
1 ns before the clock starts, span_mv its mean over the read levels 30 ps before lclk.

Prints (met or not): x_k_mv, err_k_lsb, xpin_k_mv, errpin_k_lsb, errlclk_k_lsb, gain_k (V/V at the latch input
against u, pair 1), res_k_mv (in u), resolution_mv (the largest res_k_mv), end_err_lsb, end_err_pins_lsb,
end_err_lclk_lsb, held_gain_err_pct, held_offset_mv (v(hp) - v(hn) on that line at vid = 0), span_dc_mv, span_mv,
warmup_move_mv (latches 1 and 2, at the latch input, from the warm-up's last period to the first level's read one),
jump_move_mv (latches 30 and 31, from the unread period after the jump to the read one), lclk_after_clk_ns,
periods (the transient after the clock's start, in clock periods, as docs/cost.md counts them), sim_seconds.
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import trip  # noqa: E402  (the deck's sources, the batch runner and the clock's timing, shared with the settle bench)

ENDS = (1, 2, 30, 31)
LSB = 0.025
WARMUP = 4                                                   # the settle bench's warm-up samples, unread by it
LEVELS_LO = [round(-0.400 + 0.010 * j, 4) for j in range(10)]   # -0.400 ... -0.310 V, rising (outside in)
LEVELS_HI = [-v for v in LEVELS_LO]                             # +0.400 ... +0.310 V, falling (outside in)
UNREAD_JUMP = 1                                              # unread periods after the jump from one end to the other
REF_LEAD = 30e-12                                            # the held levels and the span are read this long before
                                                             # lclk's 50 % rise (th_span's reading)
# Mode "held" (python3 benches/ends.py held [standin] [warmup=N] [read_ps=P]): the array's held inputs from an ideal
# sample-and-hold of the input on the ladder's line (see held_core); "standin" puts an ideal array with known
# thresholds in place of fosca_array (the bench's resolution on a known answer); warmup=N and read_ps=P change the
# warm-up and move the latches' reading by P ps from lclk's 50 % rise (the independence check's second run).
ARGS = sys.argv[1:] if __name__ == "__main__" else []   # modes from the command line only (not on import)
HELD = "held" in ARGS
STANDIN = "standin" in ARGS
for a in ARGS:
    if a.startswith("warmup="):
        WARMUP = int(a.split("=")[1])
# overrange=FILE (held mode): the array replaced by FILE's fosca_array_or (scripts/gen_array.py --overrange; an
# attempt, never the product), its extra references rm1 = r0 - (r17 - r0)/17 and r18 = r17 + (r17 - r0)/17 from
# ideal sources (one ladder segment beyond each end; the ladder itself is not extended).
OVERRANGE = next((a.split("=", 1)[1] for a in ARGS if a.startswith("overrange=")), None)
READ_SHIFT = next((float(a.split("=")[1]) * 1e-12 for a in ARGS if a.startswith("read_ps=")), 0.0)
SIDE_READS = (-30e-12, 30e-12)                               # held mode: the crossings also read this far from the
                                                             # reading instant, printed beside it (not judged)
# The stand-in's known thresholds (on the ladder's line): (k - 16) 25 mV plus these, so that they fall at different
# places between the 10 mV levels.
STANDIN_DELTA = {1: 1.3e-3, 2: -3.7e-3, 30: 6.1e-3, 31: -2.2e-3}
STANDIN_GAIN = 4.2                                           # latch-input differential per volt of held differential
STANDIN_SWING = 0.6                                          # tanh's limit at the latch input, volts


def held_core(vdd):
    """fosca_core with the T/H's outputs cut from hp/hn (the T/H stays, unloaded, so phs, phsb and vbp keep its load)
    and hp/hn from an ideal sample-and-hold of the input: in track (phs high) a 1 ohm switch charges 1 pF to vid, at
    phs's fall it holds it (vh), and hp/hn are the held input on the ladder's line, (r0 + r17)/2 +- vh/2 (r17 - r0)/0.425
    (the array bench's held inputs), from stiff sources. The ladder's span moves between the sampling instant and lclk
    (the taps' kick, design review D1), and the span was set to the held transfer at lclk (fosca_ladder's header); so
    the held value stays on the ladder's line as the latches see it, and each crossing is read on vid itself, with no
    reading of the held differential or of the span. vid comes in on the extra port vid."""
    text = open(os.path.join(HERE, "..", "cells", "fosca_core.spice")).read()
    body = text[text.index(".subckt fosca_core"):text.index(".ends fosca_core") + len(".ends fosca_core")]
    body = body.replace(".subckt fosca_core vip vin", ".subckt fosca_core_held vid vip vin", 1)
    body = body.replace(".ends fosca_core", ".ends fosca_core_held")
    th = "xth vip vin phs phsb vbp hp hn vdd vss fosca_th"
    if th not in body:
        sys.exit("ends: the T/H's instance line is not in cells/fosca_core.spice as expected")
    ideal = [th.replace(" hp hn ", " thp thn ") + " $ the real T/H, its outputs unloaded",
             "sshv vid vh phs 0 ends_idsw", "cchv vh 0 1p",
             "bshp hp 0 v = (v(r0)+v(r17))/2 + v(vh)/2*(v(r17)-v(r0))/0.425",
             "bshn hn 0 v = (v(r0)+v(r17))/2 - v(vh)/2*(v(r17)-v(r0))/0.425"]
    body = body.replace(th, "\n".join(ideal))
    if STANDIN:
        # The real array stays (its outputs cut to xop/xon), so the bias, eqb, the taps and hp/hn keep their loads and
        # kicks (without it the run crawled at 44 ps steps through the idle start: design failures, D2); the latches
        # read the stand-in, which compares hp - hn with its known thresholds on the ladder's line, so each crossing
        # lies exactly at its known threshold in vid.
        arr = [line for line in body.split("\n") if line.startswith("xarr ")]
        if len(arr) != 1:
            sys.exit("ends: the array's instance line is not in cells/fosca_core.spice as expected")
        cut = arr[0]
        for k in range(33):
            cut = cut.replace(f" op{k} on{k} ", f" xop{k} xon{k} ")
        stand = [cut, "* the ideal array stand-in (known thresholds)"]
        for k in range(33):
            thr = (k - 16) * LSB + STANDIN_DELTA.get(k, 0.0)
            d = (f"{STANDIN_SWING}*tanh({STANDIN_GAIN / STANDIN_SWING:.6f}*(v(hp)-v(hn)-({thr:.6e})*(v(r17)-v(r0))/0.425))")
            stand += [f"bsop{k} op{k} 0 v = v(vdd) - 0.6 + {d}/2", f"bson{k} on{k} 0 v = v(vdd) - 0.6 - {d}/2"]
        body = body.replace(arr[0], "\n".join(stand))
    if OVERRANGE:
        arr = [line for line in body.split("\n") if line.startswith("xarr ")]
        if len(arr) != 1 or " r0 " not in arr[0] or " r17 " not in arr[0]:
            sys.exit("ends: the array's instance line is not in cells/fosca_core.spice as expected")
        new = arr[0].replace(" r0 ", " rm1 r0 ").replace(" r17 ", " r17 r18 ").replace(" fosca_array", " fosca_array_or")
        body = body.replace(arr[0], "\n".join([
            "* the over-range attempt (not the product): references one ladder segment beyond each end, ideal",
            "brm1 rm1 0 v = v(r0) - (v(r17)-v(r0))/17", "br18 r18 0 v = v(r17) + (v(r17)-v(r0))/17", new]))
        body = f'.include "{os.path.abspath(OVERRANGE)}"\n' + body
    return [body, f".model ends_idsw sw vt={vdd / 2:.4f} vh=0 ron=1 roff=1e12"]


def schedule():
    """The samples as (level, read, note): sample p (1-based) is held at clk rise p and read at lclk rise p."""
    samples = [(LEVELS_LO[0], False, "warm-up")] * WARMUP
    samples += [(v, True, "") for v in LEVELS_LO]
    samples += [(LEVELS_HI[0], False, "after the jump")] * UNREAD_JUMP
    samples += [(v, True, "") for v in LEVELS_HI]
    return samples


def deck(vdd, samples):
    period, t0 = trip.PERIOD, trip.T_CLOCK0
    pwl = [(0.0, samples[0][0])]
    for p in range(2, len(samples) + 1):
        before, now = samples[p - 2][0], samples[p - 1][0]
        if now != before:
            # the level of sample p is set T_STEP after clk rise p - 1, while the T/H tracks again (trip.T_STEP)
            t_change = t0 + (p - 2) * period + trip.T_STEP
            pwl += [(t_change, before), (t_change + 20e-12, now)]
    # the transient ends T_STEP after the last sample's clk rise: its lclk has risen by then (trip.T_STEP)
    t_stop = t0 + (len(samples) - 1) * period + trip.T_STEP
    half = vdd / 2
    meas = [f"meas tran q_r0 find v(xcore.r0) at={t0 - 1e-9:.6e}",
            f"meas tran q_r17 find v(xcore.r17) at={t0 - 1e-9:.6e}",
            f"meas tran tclk5 when v(clk)={half:.4f} rise=5 td={t0 - 1e-9:.6e}",
            f"meas tran tlclk5 when v(xcore.lclk)={half:.4f} rise=5 td={t0 - 1e-9:.6e}"]
    for p in range(1, len(samples) + 1):
        # lclk's 50 % rise of sample p: the latches' differentials there (trip, settle: LCLK_READ), the held
        # differential and the span there and REF_LEAD before it (th_span's reading of the ladder's line)
        meas.append(f"meas tran tl_{p} when v(xcore.lclk)={half:.4f} rise={p} td={t0 - 1e-9:.6e}")
        meas.append(f"let tq = tl_{p} - {REF_LEAD:.3e}")
        for k in ENDS:
            meas.append(f"meas tran d{k}_{p} find dl{k} at=$&tl_{p}")
        meas += [f"meas tran h_{p} find dh at=$&tq", f"meas tran s_{p} find ds at=$&tq",
                 f"meas tran hl_{p} find dh at=tl_{p}", f"meas tran sl_{p} find ds at=tl_{p}"]
    if HELD:
        for p in range(1, len(samples) + 1):
            meas.append(f"meas tran tp_{p} when v(xcore.phs)={half:.4f} fall={p} td={t0 - 1e-9:.6e}")
            meas.append(f"meas tran sp_{p} find ds at=tp_{p}")
            for j, shift in enumerate((READ_SHIFT,) + tuple(READ_SHIFT + x for x in SIDE_READS)):
                meas.append(f"let tr = tl_{p} + {shift:.4e}")
                for k in ENDS:
                    meas.append(f"meas tran e{j}d{k}_{p} find dl{k} at=$&tr")
    head = trip.common("ends bench: end latches' input differentials at lclk rise, DC levels")
    if HELD:
        xc = [i for i, line in enumerate(head) if line.startswith("xcore ")]
        if len(xc) != 1:
            sys.exit("ends: no xcore line in the bench's common lines")
        head[xc[0]] = head[xc[0]].replace("xcore vip vin", "xcore vidn vip vin").replace(" fosca_core", " fosca_core_held")
        head += held_core(vdd)
    lines = head + [
        f"vdd vdd 0 pwl(0 0 5n {vdd})",
        f"vclk clk 0 pulse(0 {vdd} {t0:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
        "vid vidn 0 pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in pwl) + ")",
        ".save v(clk) v(xcore.lclk)" + (" v(xcore.phs)" if HELD else "") + " v(xcore.hp) v(xcore.hn) v(xcore.r0) v(xcore.r17) "
        + " ".join(f"v(xcore.li{k}) v(xcore.lin{k})" for k in ENDS),
        ".control",
        f"tran 10p {t_stop:.6e} 0 0.2n",
        *[f"let dl{k} = v(xcore.li{k}) - v(xcore.lin{k})" for k in ENDS],
        "let dh = v(xcore.hp) - v(xcore.hn)",
        "let ds = v(xcore.r17) - v(xcore.r0)",
        *meas,
        ".endc", ".end"]
    return "\n".join(lines) + "\n", (t_stop - t0) / period


def line_zero(a, b):
    """(level, differential) pairs a, b: the level where their straight line crosses zero, and its slope."""
    slope = (b[1] - a[1]) / (b[0] - a[0])
    return a[0] - a[1] / slope, slope


def crossing(points):
    """points: (level, differential) of one latch at its end's read levels. Returns (crossing of pair 1, its slope,
    largest difference of the other pairs' crossings from it), nan when fewer than two levels lie on either side."""
    below = sorted((p for p in points if p[1] < 0), key=lambda p: -p[1])   # nearest zero first
    above = sorted((p for p in points if p[1] > 0), key=lambda p: p[1])
    if len(below) < 2 or len(above) < 2:
        return math.nan, math.nan, math.nan
    x1, slope = line_zero(below[0], above[0])
    others = [line_zero(b, a)[0] for b, a in ((below[1], above[0]), (below[0], above[1]), (below[1], above[1]))]
    return x1, slope, max(abs(x - x1) for x in others)


def worst(values):
    """The largest of the figures, nan when any is nan (an unbracketed crossing is no figure)."""
    return math.nan if any(math.isnan(v) for v in values) else max(values)


def moves(take, prefix):
    """The warm-up's last period against the first level's read period (the same level), and the unread period after
    the jump against the read one: the end latches' differentials' moves at the latch input, from vectors
    PREFIX<k>_<sample>. Returns (warm-up move, jump move) in volts."""
    first_read = WARMUP + 1
    jump_read = WARMUP + len(LEVELS_LO) + UNREAD_JUMP + 1
    warm = max(abs(take(f"{prefix}{k}_{first_read}") - take(f"{prefix}{k}_{first_read - 1}")) for k in (1, 2))
    jump = max(abs(take(f"{prefix}{k}_{jump_read}") - take(f"{prefix}{k}_{jump_read - 1}")) for k in (30, 31))
    return warm, jump


def main():
    vdd = float(trip.env("SIGNOFF_VDD"))
    samples = schedule()
    text_deck, periods = deck(vdd, samples)
    text, seconds = trip.run(text_deck, "ends_tran")
    found = trip.values(text)

    def take(key):
        if key not in found:
            sys.exit(f"ends: no {key} in the run's measures; see ends_tran.log")
        return found[key]

    read = [p for p in range(1, len(samples) + 1) if samples[p - 1][1]]
    vid = {p: samples[p - 1][0] for p in read}
    if HELD:
        held_figures(samples, read, vid, take, found, periods, seconds)
        return
    u = {p: 0.425 * take(f"h_{p}") / take(f"s_{p}") for p in read}            # input on the ladder's line, 30 ps before
    u_lclk = {p: 0.425 * take(f"hl_{p}") / take(f"sl_{p}") for p in read}     # the same at lclk's 50 % rise
    mx = sum(vid.values()) / len(read)
    my = sum(u.values()) / len(read)
    slope = sum((vid[p] - mx) * (u[p] - my) for p in read) / sum((vid[p] - mx) ** 2 for p in read)
    span_dc = take("q_r17") - take("q_r0")
    span = sum(take(f"s_{p}") for p in read) / len(read)
    print(f"span_dc_mv = {span_dc * 1e3:.3f}")
    print(f"span_mv = {span * 1e3:.3f}")
    print(f"held_gain_err_pct = {(slope - 1) * 100:.4f}")
    print(f"held_offset_mv = {(my - slope * mx) * span / 0.425 * 1e3:.4f}")

    figures = {"": [], "pins": [], "lclk": []}
    res_worst = 0.0
    for k in ENDS:
        levels = LEVELS_LO if k <= 16 else LEVELS_HI
        mine = [p for p in read if vid[p] in levels]
        d = {p: take(f"d{k}_{p}") for p in mine}
        for p in mine:
            print(f"note: latch {k} at vid {vid[p] * 1e3:+.1f} mV (u {u[p] * 1e3:+.3f} mV): {d[p] * 1e3:+.3f} mV at lclk")
        x, gain, res = crossing([(u[p], d[p]) for p in mine])
        xpin = crossing([(vid[p], d[p]) for p in mine])[0]
        xl = crossing([(u_lclk[p], d[p]) for p in mine])[0]
        ideal = (k - 16) * LSB
        err, errpin, errl = (x - ideal) / LSB, (xpin - ideal) / LSB, (xl - ideal) / LSB
        print(f"x{k}_mv = {x * 1e3:.4f}")
        print(f"err{k}_lsb = {err:.4f}")
        print(f"xpin{k}_mv = {xpin * 1e3:.4f}")
        print(f"errpin{k}_lsb = {errpin:.4f}")
        print(f"errlclk{k}_lsb = {errl:.4f}")
        print(f"gain{k} = {gain:.4f}")
        print(f"res{k}_mv = {res * 1e3:.4f}")
        figures[""].append(abs(err))
        figures["pins"].append(abs(errpin))
        figures["lclk"].append(abs(errl))
        res_worst = math.nan if math.isnan(res) or math.isnan(res_worst) else max(res_worst, res)

    print(f"resolution_mv = {res_worst * 1e3:.4f}")
    print(f"end_err_lsb = {worst(figures['']):.4f}")
    print(f"end_err_pins_lsb = {worst(figures['pins']):.4f}")
    print(f"end_err_lclk_lsb = {worst(figures['lclk']):.4f}")

    warm, jump = moves(take, "d")
    print(f"warmup_periods = {WARMUP}")
    print(f"warmup_move_mv = {warm * 1e3:.4f}")
    print(f"jump_move_mv = {jump * 1e3:.4f}")
    if "tclk5" in found and "tlclk5" in found:
        print(f"lclk_after_clk_ns = {(found['tlclk5'] - found['tclk5']) * 1e9:.4f}")
    print(f"periods = {periods:.3f}")
    print(f"sim_seconds = {seconds:.1f}")


def held_figures(samples, read, vid, take, found, periods, seconds):
    """Held mode: the input on the ladder's line is vid itself (the ideal sample-and-hold holds exactly that), so the
    crossing is read on vid with no reading of the held differential. Printed: x_k_mv, err_k_lsb, res_k_mv, gain_k as
    above; errm30_k_lsb / errp30_k_lsb with the latches read 30 ps before / after the reading instant (not judged);
    span_sample_mv and span_lclk_mv (r17 - r0 at the sampling instant and at lclk's rise, mean over the read levels);
    warmup_move_mv, jump_move_mv; standin_err_k_lsb in standin mode (the crossing against the known threshold)."""
    print(f"mode = {1 + STANDIN}")
    print(f"warmup_periods = {WARMUP}")
    print(f"read_shift_ps = {READ_SHIFT * 1e12:.1f}")
    span_s = sum(take(f"sp_{p}") for p in read) / len(read)
    span_l = sum(take(f"sl_{p}") for p in read) / len(read)
    print(f"span_dc_mv = {(take('q_r17') - take('q_r0')) * 1e3:.3f}")
    print(f"span_sample_mv = {span_s * 1e3:.3f}")
    print(f"span_lclk_mv = {span_l * 1e3:.3f}")
    errs, sides, res_worst, known, lines = [], {0: [], 1: []}, 0.0, [], {}
    for k in ENDS:
        levels = LEVELS_LO if k <= 16 else LEVELS_HI
        mine = [p for p in read if vid[p] in levels]
        d = {p: take(f"e0d{k}_{p}") for p in mine}
        for p in mine:
            print(f"note: latch {k} at vid {vid[p] * 1e3:+.1f} mV: {d[p] * 1e3:+.3f} mV at the reading")
        x, gain, res = crossing([(vid[p], d[p]) for p in mine])
        ideal = (k - 16) * LSB
        err = (x - ideal) / LSB
        print(f"x{k}_mv = {x * 1e3:.4f}")
        print(f"err{k}_lsb = {err:.4f}")
        print(f"gain{k} = {gain:.4f}")
        print(f"res{k}_mv = {res * 1e3:.4f}")
        errs.append(abs(err))
        res_worst = math.nan if math.isnan(res) or math.isnan(res_worst) else max(res_worst, res)
        for j, name in ((1, "errm30"), (2, "errp30")):
            xs = crossing([(vid[p], take(f"e{j}d{k}_{p}")) for p in mine])[0]
            print(f"{name}{k}_lsb = {(xs - ideal) / LSB:.4f}")
            sides[j - 1].append(abs((xs - ideal) / LSB))
        # Beside it, not judged: the crossing an ideal sample-and-hold of the line's value at the sampling instant
        # would give (the span's move to lclk's 50 % rise, and to 30 ps before it, put back: vid x span at lclk / span
        # at sampling).
        for name, key in (("errspan", "sl"), ("errspan30", "s")):
            xs = crossing([(vid[p] * take(f"{key}_{p}") / take(f"sp_{p}"), d[p]) for p in mine])[0]
            print(f"{name}{k}_lsb = {(xs - ideal) / LSB:.4f}")
            lines.setdefault(name, []).append(abs((xs - ideal) / LSB))
        if STANDIN:
            e = (x - ideal - STANDIN_DELTA[k]) / LSB
            print(f"standin_err{k}_lsb = {e:.5f}")
            known.append(abs(e))

    print(f"resolution_mv = {res_worst * 1e3:.4f}")
    print(f"end_err_lsb = {worst(errs):.4f}")
    print(f"end_err_m30_lsb = {worst(sides[0]):.4f}")
    print(f"end_err_p30_lsb = {worst(sides[1]):.4f}")
    print(f"end_err_span_lsb = {worst(lines['errspan']):.4f}")
    print(f"end_err_span30_lsb = {worst(lines['errspan30']):.4f}")
    if STANDIN:
        print(f"standin_err_lsb = {worst(known):.5f}")
    warm, jump = moves(take, "e0d")
    print(f"warmup_move_mv = {warm * 1e3:.4f}")
    print(f"jump_move_mv = {jump * 1e3:.4f}")
    print(f"periods = {periods:.3f}")
    print(f"sim_seconds = {seconds:.1f}")


if __name__ == "__main__":
    main()
