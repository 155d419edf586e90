"""The real-number model (model/fosca_adc.sv through scripts/fosca_model.py) on cases with known answers."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import adc_metrics  # noqa: E402
import fosca_model  # noqa: E402

IDEAL = adc_metrics.ideal_trips()


def ideal_params(gain=4.2):
    """The array's crossings on the ideal thresholds, equal gains, no latch offset, an ideal T/H."""
    return {"crossing_v": list(IDEAL), "gain": [gain] * 31, "latch_offset_v": [0.0] * 31}


def test_ideal_thresholds(tmp_path):
    trips = fosca_model.thresholds(ideal_params(), str(tmp_path))
    assert all(math.isfinite(t) for t in trips)
    assert max(abs(t - i) for t, i in zip(trips, IDEAL)) <= 0.02e-3


def test_latch_offset_moves_its_threshold_by_offset_over_gain(tmp_path):
    params = ideal_params(gain=4.2)
    k = 10                                   # latch 11 (0-based 10)
    params["latch_offset_v"][k] = 10e-3      # 10 mV at the latch input
    trips = fosca_model.thresholds(params, str(tmp_path))
    moved = trips[k] - IDEAL[k]
    assert abs(moved - 10e-3 / 4.2) <= 0.02e-3
    others = [abs(t - i) for j, (t, i) in enumerate(zip(trips, IDEAL)) if j != k]
    assert max(others) <= 0.02e-3


@pytest.mark.parametrize("f_hz", [10e6, 121e6])
def test_ideal_sndr_is_an_ideal_quantizers(tmp_path, f_hz):
    fin = fosca_model.coherent(f_hz, 1024)
    cycles = int(round(fin * 1024 / fosca_model.FS_HZ))
    # phase 0.1 rad: no sample lands exactly on a threshold, where the strict latch and searchsorted differ
    sndr, codes = fosca_model.sndr(ideal_params(), str(tmp_path), fin, samples=1024, phase=0.1)
    t = np.arange(1024) / fosca_model.FS_HZ
    x = fosca_model.AMPLITUDE_DEFAULT_V * np.sin(2 * np.pi * fin * t + 0.1)
    ideal_codes = adc_metrics.quantize(x, IDEAL)
    assert np.array_equal(codes, ideal_codes)
    ideal = adc_metrics.spectrum_figures(ideal_codes.astype(float), cycles)["sndr_db"]
    assert abs(sndr - ideal) < 1e-9
    assert 30.0 < sndr < 32.0


def test_coherent_frequencies():
    assert fosca_model.coherent(121e6, 64) == pytest.approx(121.09375e6)
    f = fosca_model.coherent(60e6, 1024)
    assert math.gcd(int(round(f * 1024 / 250e6)), 1024) == 1 and abs(f - 60e6) < 250e6 / 1024 * 1.01


def test_third_order_term_vanishes_at_dc(tmp_path):
    """The T/H's third-order terms act on the hold node's slope and curvature only: DC thresholds stay ideal."""
    params = ideal_params()
    params |= {"th_tau_s": 150e-12, "th_d1_s": 2e-11, "th_d2_s2": 1e-20, "th_track_s": 1.9e-9, "settle_frac": 0.003}
    trips = fosca_model.thresholds(params, str(tmp_path))
    assert max(abs(t - i) for t, i in zip(trips, IDEAL)) <= 0.03e-3
