"""The clkgen bench's post on synthetic waveforms of known edges (no simulation): every period's D1, D2, decision,
margins and widths come out as built, to a picosecond; a period whose hold ends before lclk rises, a latch that does
not toggle, and a missing file are seen as such."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import clkgen_post as post  # noqa: E402

VDD = 1.8
T0, PER, NPER = 1e-9, 4e-9, 14
STEP = 5e-12
EDGE = 20e-12            # each edge a linear ramp of this length, centred on its vdd/2 crossing
# the schedule built (seconds after each clk rise, or after the named edge)
PHS_FALL, D1, D2, LCLK_HIGH, L1_RISE, DECISION = 0.12e-9, 1.4e-9, 0.64e-9, 1.5e-9, 1.05e-9, 0.35e-9
SKEW, EQB = 10e-12, 90e-12


def wave(t, edges, start):
    """A 0 / VDD waveform from start (0 or 1) that toggles at each time in edges (its vdd/2 crossings)."""
    level = np.full(t.shape, float(start))
    for when in sorted(edges):
        ramp = np.clip((t - when) / EDGE + 0.5, 0.0, 1.0)
        level = level + (1.0 - 2.0 * level[np.searchsorted(t, when - EDGE)]) * ramp
    return level * VDD


def write(folder, duty, early=(), stuck=()):
    """One duty's file as benches/clkgen.sp writes it. early: periods whose phs rises 0.2 ns before lclk; stuck:
    periods whose q does not toggle."""
    t = np.arange(0, T0 + NPER * PER + 1e-9, STEP)
    clk_e, phs_e, lclk_e, l1_e, rr_e, q_e, phsb_e, eqb_e = [], [], [], [], [], [], [], []
    for n in range(NPER):
        c = T0 + n * PER
        clk_e += [c, c + float(duty) * PER]
        lr = c + D1
        pr = lr - 0.2e-9 if n in early else lr + D2
        phs_e += [c + PHS_FALL, pr]
        phsb_e += [c + PHS_FALL + SKEW, pr + SKEW]
        eqb_e += [c + PHS_FALL + EQB, pr + EQB]
        lclk_e += [lr, lr + LCLK_HIGH]
        l1_e += [c + L1_RISE, pr + 0.1e-9]
        rr_e += [lr + 0.5e-9, lr + LCLK_HIGH + 0.3e-9]
        if n not in stuck:
            q_e.append(lr + DECISION)
    columns = [wave(t, clk_e, 0), wave(t, phs_e, 1), wave(t, phsb_e, 0), wave(t, lclk_e, 0), wave(t, eqb_e, 0),
               wave(t, l1_e, 0), wave(t, lclk_e, 0), wave(t, rr_e, 0), wave(t, q_e, 0)]
    header = "time " + " ".join(f"v({name})" for name in post.COLUMNS)
    np.savetxt(os.path.join(folder, f"clkgen_d{duty}.txt"), np.column_stack([t] + columns), fmt="%.9e",
               header=header, comments="")


def run(tmp_path, **planted):
    for duty in post.DUTIES:
        write(str(tmp_path), duty, **planted.get(duty, {}))
    return post.report(str(tmp_path))


def test_known_schedule(tmp_path):
    f = run(tmp_path)
    assert f["periods_read"] == 3 * (NPER - 1 - post.SKIP)
    expect = {"d1_ns": D1, "d1_min_ns": D1, "d2_ns": D2, "d2_max_ns": D2, "decision_ns": DECISION,
              "d2_margin_ns": D2 - DECISION - 0.1e-9, "period_margin_ns": PER - (D1 + D2 + 0.9e-9),
              "hold_ns": D1 + D2 - PHS_FALL, "track_ns": PER - (D1 + D2) + PHS_FALL,
              "lclk_high_ns": LCLK_HIGH, "lclk_to_l1_ns": PER + L1_RISE - D1 - LCLK_HIGH,
              "rr_to_l1_ns": PER + L1_RISE - D1 - LCLK_HIGH - 0.3e-9,
              "lclk_before_sample_ns": PER + PHS_FALL - D1 - LCLK_HIGH}
    for name, seconds in expect.items():
        assert f[name] == pytest.approx(seconds * 1e9, abs=1e-3), name
    assert f["phs_fall_ps"] == pytest.approx(PHS_FALL * 1e12, abs=1)
    assert f["phs_phsb_skew_ps"] == pytest.approx(SKEW * 1e12, abs=1)
    assert f["eqb_release_ps"] == pytest.approx(EQB * 1e12, abs=1)
    assert f["wrong_decisions"] == 0


def test_hold_ending_before_lclk_is_the_worst_period(tmp_path):
    # one period of one duty with track starting 0.2 ns before lclk: D2 and its margin read that period
    f = run(tmp_path, **{"0.4": {"early": (6,)}})
    assert f["d2_ns"] == pytest.approx(-0.2, abs=1e-3)
    assert f["d2_margin_ns"] == pytest.approx(-0.2 - DECISION * 1e9 - 0.1, abs=1e-3)
    assert f["d2_max_ns"] == pytest.approx(D2 * 1e9, abs=1e-3)


def test_latch_that_does_not_toggle_gives_no_margin(tmp_path):
    f = run(tmp_path, **{"0.6": {"stuck": (5,)}})
    assert f["wrong_decisions"] >= 1
    assert math.isnan(f["decision_ns"]) and math.isnan(f["d2_margin_ns"])
    assert f["d1_ns"] == pytest.approx(D1 * 1e9, abs=1e-3)


def test_missing_file_fails(tmp_path):
    write(str(tmp_path), "0.5")
    with pytest.raises(post.PostError):
        post.report(str(tmp_path))
