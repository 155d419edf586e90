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


@pytest.mark.parametrize("d1, d2", [(20e-12, 0.0), (0.0, 4e-20)])
def test_third_order_term_gives_the_hd3_the_bench_fits(tmp_path, d1, d2):
    """On a full-scale sine the held values' HD3 is (1/4) sqrt((th_d1_s w)^2 + (th_d2_s2 w^2)^2) (fosca_adc.sv), the
    relation the model bench inverts to set both terms from the T/H's measured HD3."""
    fin = fosca_model.coherent(117e6, 256)
    cycles = int(round(fin * 256 / fosca_model.FS_HZ))
    params = ideal_params() | {"th_d1_s": d1, "th_d2_s2": d2}
    _, held, _ = fosca_model.run(params, str(tmp_path), {"kind": 1, "samples": 256, "settle": 4, "amplitude_v": 0.4,
                                                         "freq_hz": fin, "phase_rad": 0.3, "offset_v": 0.0}, "hd3")
    measured = bench_module().hd3_dbc(held, cycles)         # the bench's own reading (third harmonic folded)
    w = 2 * math.pi * fin
    expected = 20 * math.log10(math.hypot(d1 * w, d2 * w * w) / 4)
    assert abs(measured - expected) < 0.5


# ------------------------------------------------------------------------------------------------------------
# The model bench (benches/model.py): its fit and its refusals, without a simulator.
def bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "..", "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_fit_recovers_both_third_order_terms():
    bench = bench_module()
    f1, f2 = 54.6875e6, 117.1875e6
    d1, d2 = 15e-12, 4e-21

    def hd3(f):
        w = 2 * math.pi * f
        return 20 * math.log10(math.sqrt((d1 * w) ** 2 + (d2 * w * w) ** 2) / 4)
    got1, got2 = bench.fit_third_order(hd3(f1), hd3(f2), f1, f2)
    assert got1 == pytest.approx(d1, rel=1e-6) and got2 == pytest.approx(d2, rel=1e-6)
    # HD3 6 dB an octave: the first term alone
    got1, got2 = bench.fit_third_order(-54.0, -54.0 + 20 * math.log10(f2 / f1), f1, f2)
    w2 = 2 * math.pi * f2
    assert got1 > 0 and got2 * w2 * w2 < 1e-6 * got1 * w2


def test_bench_refuses_a_core_run_with_a_crossing_not_found():
    bench = bench_module()
    core = {"crossing_v": list(IDEAL), "gain": [4.2] * 31, "latch_offset_v": [0.0] * 31, "fingerprint_v": [0.0] * 31}
    assert bench.checked_core(core) is core
    core["crossing_v"][4] = math.nan
    with pytest.raises(SystemExit, match="crossing_v at latch"):
        bench.checked_core(core)


def test_bench_outside_signoff_fails_plainly(tmp_path):
    """Run by hand without signoff's variables, the bench stops at once with one line and a non-zero exit."""
    import subprocess
    environ = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "model.py")], cwd=str(tmp_path),
                          env=environ, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_VDD is not set" in done.stderr


def test_parameters_that_are_not_numbers_are_refused(tmp_path):
    """The model takes no nan or infinite parameter (Icarus would read "nan" as some number and the model would
    make up a threshold): the writer refuses it."""
    import fosca_model
    params = {"crossing_v": [(k - 16) * 0.025 for k in range(1, 32)], "gain": [4.0] * 31,
              "latch_offset_v": [0.0] * 30 + [float("nan")]}
    with pytest.raises(ValueError):
        fosca_model.write_params(params, str(tmp_path / "p.txt"))
    params["latch_offset_v"][30] = 0.0
    params["noise_v"] = float("inf")
    with pytest.raises(ValueError):
        fosca_model.write_params(params, str(tmp_path / "p.txt"))
