"""Known-answer tests of the project's DNL, INL and SNDR code (scripts/adc_metrics.py)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import adc_metrics as m  # noqa: E402


def test_ideal_thresholds_have_zero_dnl_inl():
    f = m.static_figures(m.ideal_trips())
    assert f["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert f["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert f["missing_codes"] == 0
    assert f["lsb_mv"] == pytest.approx(25.0)


def test_known_threshold_set():
    # T16 moved up by 0.3 LSB: code 15 is 1.3 LSB wide, code 16 is 0.7 LSB, INL of T16 is +0.3.
    t = m.ideal_trips()
    t[15] += 0.3 * 0.025
    f = m.static_figures(t)
    assert f["dnl"][14] == pytest.approx(0.3)
    assert f["dnl"][15] == pytest.approx(-0.3)
    assert f["dnl_lsb"] == pytest.approx(0.3)
    assert f["inl"][15] == pytest.approx(0.3)
    assert f["inl_lsb"] == pytest.approx(0.3)


def test_gain_error_is_not_dnl():
    # A pure gain and offset error moves the end-point line, not DNL or INL.
    f = m.static_figures(m.ideal_trips(lsb=0.022, offset=0.004))
    assert f["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert f["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert f["lsb_mv"] == pytest.approx(22.0)


def test_crossed_thresholds_are_a_missing_code():
    t = m.ideal_trips()
    t[9], t[10] = t[10] + 0.001, t[9]          # T11 below T10: code 10 has negative width
    f = m.static_figures(t)
    assert f["missing_codes"] == 1
    assert f["dnl_lsb"] > 1.0


def test_trip_not_found_is_missing_and_fails_dnl():
    t = m.ideal_trips()
    t[4] = math.nan
    f = m.static_figures(t)
    assert f["missing_codes"] >= 1
    assert math.isnan(f["dnl_lsb"]) and math.isnan(f["inl_lsb"])


def test_end_codes_outside_range_are_missing():
    t = m.ideal_trips(lsb=0.0275)             # T31 = 0.4125 V > 0.4 V, T1 = -0.4125 V
    assert m.static_figures(t)["missing_codes"] == 2


def test_end_room_is_the_nearer_end_inside_the_range():
    # T1 = -0.380 V and T31 = +0.385 V (offset 2.5 mV, LSB 25.5 mV): 20 mV and 15 mV inside +-0.4 V; the least is 15.
    t = m.ideal_trips(lsb=0.0255, offset=0.0025)
    assert t[0] == pytest.approx(-0.3800) and t[-1] == pytest.approx(0.3850)
    assert m.static_figures(t)["end_room_mv"] == pytest.approx(15.0)
    t = m.ideal_trips(lsb=0.0275)             # both ends 12.5 mV outside
    f = m.static_figures(t)
    assert f["end_room_mv"] == pytest.approx(-12.5) and f["missing_codes"] == 2
    t = m.ideal_trips()
    t[30] = math.nan                          # T31 not found: no room is read
    assert math.isnan(m.static_figures(t)["end_room_mv"])
    t = m.ideal_trips()
    t[5] = math.nan                           # an inner trip point missing leaves the ends' room readable
    assert m.static_figures(t)["end_room_mv"] == pytest.approx(25.0)


def test_histogram_of_ideal_ramp():
    v = np.linspace(-0.45, 0.45, 32 * 40, endpoint=False)
    codes = m.quantize(v, m.ideal_trips())
    f = m.histogram_figures(codes)
    assert f["missing_codes"] == 0
    assert f["dnl_lsb"] < 0.05
    assert f["inl_lsb"] < 0.05


def test_histogram_finds_missing_code_and_wide_code():
    t = m.ideal_trips()
    t[20] = t[21]                               # code 21 has zero width
    v = np.linspace(-0.45, 0.45, 32 * 40, endpoint=False)
    f = m.histogram_figures(m.quantize(v, t))
    assert f["missing_codes"] == 1
    assert f["dnl_lsb"] == pytest.approx(1.0, abs=0.06)


def test_sndr_of_ideal_5bit_quantizer():
    # An ideal 5-bit quantizer on a full-scale coherent sine: 6.02 x 5 + 1.76 = 31.9 dB (within a few tenths).
    n, cycles = 1024, 491
    x = 0.4 * np.sin(2 * np.pi * cycles * np.arange(n) / n)
    codes = m.quantize(x, m.ideal_trips())
    f = m.spectrum_figures(codes, cycles)
    assert f["sndr_db"] == pytest.approx(31.9, abs=0.5)


def test_sndr_and_hd3_of_known_sine():
    n, cycles = 64, 15
    k = np.arange(n)
    x = np.sin(2 * np.pi * cycles * k / n) + 0.01 * np.sin(2 * np.pi * 3 * cycles * k / n)
    f = m.spectrum_figures(x, cycles)
    assert f["hd3_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert f["sndr_db"] == pytest.approx(40.0, abs=1e-6)


def test_incoherent_record_is_refused():
    with pytest.raises(ValueError):
        m.spectrum_figures(np.zeros(64), 16)
