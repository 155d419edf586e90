#!/usr/bin/env python3
"""model bench: the real-number model of fosca-flash from block runs at this corner and seed; SNDR against frequency.

A command bench (signoff runs it once a corner and sample, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD and SIGNOFF_SEED set). Architecture, section "Benches", bench "model"; design review R7.

Block runs (each its own ngspice run on this corner's models and this seed's draw):
  core    fosca_core as the trip bench builds it (the same netlist, instance order and draw): the array's zero
          crossing and gain at each latch input and each latch's own offset, and the draw fingerprint
          (benches/blocks.py, core_blocks; until it is on this branch, a stand-in that returns the nominal
          crossings (k - 16) x 25 mV, gain 4.2 and no offset, and prints core_blocks_standin = 1).
  th      the loaded T/H: fosca_th with fosca_bias, fosca_clkgen, fosca_ladder and fosca_array, as the T/H
          harmonic benches build it. Its load is the array itself (36 pair gates on hp, hn and their tails'
          common-source nodes, the charge that sets its acquisition and part of its distortion), biased by the
          ladder, so that the gate capacitance the follower drives moves with the signal as in the converter;
          the latches are left out (they load the array's outputs, not hp, hn). In track (clk low, DC): .ac
          from the differential source to the hold nodes, whose -3 dB frequency sets the model's pole. Then
          one transient: a full-scale sine of 7 cycles in 32 samples (54.7 MHz) and one of 15 cycles in 32
          (117.2 MHz), each after three samples to settle, read at the end of each hold as the T/H harmonic
          benches read it: HD3 at about 60 and 120 MHz. The same run gives the clock's timing: the track time
          and the sampling instant after the clock's rise.
  settle  the settle bench's method (benches/settle.py) on fosca_core, on three latches (4, 16, 28) in place of
          nine: each tested level a quarter LSB above its threshold, after the opposite full-scale extreme; the
          latch input differential at the first lclk rise after the step (d1) and the second (d2). The model's
          settle_frac = (d1 - d2) / (gain_k (previous level - level)), the largest of the three in magnitude.
  noise   the noise bench's own deck (benches/noise.sp): .noise to the mid-scale latch input referred to the
          input plus 2kT/C (vn_mv); the model draws that rms, seeded with this sample's seed.

The model (model/fosca_adc.sv, scripts/fosca_model.py) then computes its own thresholds from these parameters
and converts coherent sines of 1024 samples at -0.5 dBFS nearest 10, 30, 60, 90 and 121 MHz, and the sim bench's
own stimulus (121.09375 MHz, 0.3776 V, 64 samples, the phase its sampling instants see).

Prints (name = number): sndr_10mhz_db, sndr_30mhz_db, sndr_60mhz_db, sndr_90mhz_db, sndr_120mhz_db (and each
frequency, f*_mhz), sndr_sim_stimulus_db, sndr_sim_stimulus_ideal_db (an ideal 5-bit quantizer on the same 64
instants: what that record allows), the model's own static figures (model_dnl_lsb, model_inl_lsb,
model_missing_codes), every parameter it used (crossing_k_mv, gain_k, latch_offset_k_mv, th_*, settle_frac,
noise_mv, noise_seed), the fingerprint fp1_mv .. fp31_mv, each block run's seconds, and periods: the clocked periods
of fosca_core it simulates (core_periods of the core session and settle_periods of the settle block; th_periods, the
loaded T/H's, apart). Writes model_params.txt
(the model's own parameter file) and sndr.csv in its folder. Exits non-zero when a simulation fails.
While it runs it prints `progress:` lines (flushed; `make model` shows them as they come): each block run as it
starts and ends (four of them), then each of the model's six conversions. Its simulators run with HOME in its folder
($SIGNOFF_DIR/home): the core block run's ngspice session (ngspice -p) appends its command history there, inside
the clone.
"""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import adc_metrics  # noqa: E402
import fosca_model  # noqa: E402
import settle  # noqa: E402  (the settle bench's deck, run on the model's three latches)
import trip  # noqa: E402  (the deck's sources and the batch runner, shared with the settle bench)

N = 31
PERIOD = 4e-9
LSB = 0.025
FREQS_MHZ = (10, 30, 60, 90, 121)      # sndr_120mhz_db is taken at the coherent frequency nearest 121 MHz
SIM_FIN = 121.09375e6                  # the sim bench's sine (benches/sim.sp): 31 cycles in 64 samples
SIM_AMP = 0.3776
SIM_SAMPLES = 64
SIM_SETTLE_PERIODS = 8                 # the sim bench's sine starts 8 periods before its first recorded sample
TH_SAMPLES = 32                        # the T/H run's record at each frequency
TH_CYCLES = (7, 15)                    # 54.7 and 117.2 MHz
TH_SETTLE = 3                          # samples to settle before each record
TH_AMP = 0.4                           # full scale: 0.8 V p-p differential
TH_T0 = 1e-9                           # the clock's first rise (the T/H harmonic benches' timing)
SETTLE_TESTED = (4, 16, 28)


# ------------------------------------------------------------------------------------------------------------
# Core blocks: the lead's benches/blocks.py when it is on this branch; else the stand-in.
try:
    import blocks  # noqa: E402
    STANDIN = False
except ImportError:
    STANDIN = True

    class _StandinSession:
        """Stands in for blocks.CoreSession until benches/blocks.py lands: opens no simulator."""

        def __init__(self, vdd):
            self.vdd = vdd

        def close(self):
            return "", 0.0

    def _standin_core_blocks(session, vdd):
        """The nominal values of blocks.core_blocks (no simulation): crossings (k - 16) x 25 mV, gain 4.2,
        latch offsets 0, fingerprint 0."""
        return {"crossing_v": [(k - 16) * LSB for k in range(1, N + 1)], "gain": [4.2] * N,
                "latch_offset_v": [0.0] * N, "fingerprint_v": [0.0] * N, "warmup_periods": 0,
                "bisect_periods": 0, "periods": 0}

    class blocks:  # noqa: N801  (the module's name, as the bench calls it)
        CoreSession = _StandinSession
        core_blocks = staticmethod(_standin_core_blocks)


def env(name):
    return trip.env(name)


def checked_core(core):
    """The core block run's lists, each of 31 finite numbers and every gain positive; else the bench fails (a crossing
    or offset not found is no parameter the model can stand on)."""
    for key in ("crossing_v", "gain", "latch_offset_v", "fingerprint_v"):
        values = core.get(key)
        if values is None or len(values) != N:
            sys.exit(f"model: the core block run gave no {N} values of {key}")
        bad = [k + 1 for k, v in enumerate(values) if not math.isfinite(v) or (key == "gain" and v <= 0)]
        if bad:
            sys.exit(f"model: the core block run found no {key} at latch(es) {bad}")
    return core


def ngspice(deck_text, name):
    """One batch run; exits non-zero on any failure (trip's runner)."""
    return trip.run(deck_text, name)


def header():
    return [f'.include "{env("SIGNOFF_HEADER")}"', f'.include "{env("SIGNOFF_NETLIST")}"']


# ------------------------------------------------------------------------------------------------------------
# The loaded T/H: bandwidth in track, HD3 near 60 and 120 MHz, clock timing.
def th_deck(vdd):
    f1, f2 = (c / TH_SAMPLES / PERIOD for c in TH_CYCLES)
    n1 = TH_SETTLE + TH_SAMPLES                      # samples of the first sine
    # Sample n (n = 0, 1, ...) is taken just after clk rise n at TH_T0 + n PERIOD; the input changes to the
    # second sine half a period after the last sample of the first (the hold node is isolated then).
    t_switch = TH_T0 + (n1 - 1) * PERIOD + PERIOD / 2
    t_stop = TH_T0 + (2 * n1 + 1) * PERIOD
    taps = " ".join(f"r{i}" for i in range(18))
    outs = " ".join(f"op{k} on{k}" for k in range(33))
    return "\n".join([
        "model bench: the loaded T/H (bandwidth in track, HD3 near 60 and 120 MHz, clock timing)",
        *header(),
        "vdd vdd 0 {vdd}",
        f"vclk clk 0 pulse(0 {vdd} {TH_T0:.4e} 50p 50p {PERIOD / 2 - 50e-12:.4e} {PERIOD:.4e})",
        "vrp vrefp 0 0.7125",
        "vrn vrefn 0 0.2875",
        # the differential input: a sine of f1 until t_switch, then one of f2; vac carries the .ac stimulus
        f"bsig vx 0 v = time < {t_switch:.6e} ? {TH_AMP}*sin(2*pi*{f1:.6e}*(time - {TH_T0:.6e})) : "
        f"{TH_AMP}*sin(2*pi*{f2:.6e}*(time - {t_switch:.6e}))",
        "vac vidn vx dc 0 ac 1",
        "bip vps 0 v = 0.5 + v(vidn)/2",
        "bin vns 0 v = 0.5 - v(vidn)/2",
        "rsp vps vip 50",
        "rsn vns vin 50",
        "xb vbn vbp vdd 0 fosca_bias",
        "xck clk phs phsb lclk eqb vdd 0 fosca_clkgen",
        "xth vip vin phs phsb vbp hp hn vdd 0 fosca_th",
        f"xlad vrefp vrefn vbp {taps} vdd 0 fosca_ladder",
        f"xarr hp hn {taps} vbn eqb {outs} vdd 0 fosca_array",
        ".option klu",
        # The .ac needs the T/H in track. With clk held low, track (qb high) is the clock generator's one stable
        # state, but its hold latch also has an unstable midpoint, where the operating point landed at ss sample 6
        # in the CI run on 9e0076f (qb 0.76, q 0.68 V, phs low: the switches off, no f3db); the nodeset starts
        # Newton from track.
        f".nodeset v(xck.qb)={vdd} v(xck.q)=0",
        ".save v(hp) v(hn) v(phs) v(clk) v(xth.holdp) v(xth.holdn)",
        ".control",
        "op",
        "ac dec 40 10meg 100g",
        "let hd = v(xth.holdp) - v(xth.holdn)",
        "let mag = abs(hd)/abs(hd[0])",
        "meas ac f3db_hz when mag=0.70710678 fall=1",
        f"tran 5p {t_stop:.6e} 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata th_model.txt v(hp) v(hn) v(phs) v(clk)",
        ".endc",
        ".end"]) + "\n", (f1, f2), n1


def crossings(t, v, level, rising):
    above = v > level
    idx = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def hd3_dbc(samples, cycles):
    x = np.asarray(samples) - np.mean(samples)
    p = np.abs(np.fft.rfft(x)) ** 2
    n = len(x)
    k3 = (3 * cycles) % n
    k3 = n - k3 if k3 > n // 2 else k3
    return 10 * math.log10(p[k3] / p[cycles])


def th_block(vdd):
    deck, (f1, f2), n1 = th_deck(vdd)
    text, seconds = ngspice(deck, "th_model")
    found = trip.values(text)
    if "f3db_hz" not in found:
        sys.exit("model: the T/H's .ac gave no -3 dB frequency; see th_model.log")
    data = np.loadtxt(os.path.join(env("SIGNOFF_DIR"), "th_model.txt"), skiprows=1)
    t, hp, hn, phs, clk = (data[:, i] for i in range(5))
    # Held samples as the T/H harmonic benches take them: at the end of each hold, where phs starts to rise
    # (its 10 % crossing) less 10 ps.
    ends = crossings(t, phs, 0.1 * vdd, True) - 10e-12
    ends = ends[ends > TH_T0]
    if len(ends) < 2 * n1:
        sys.exit(f"model: the T/H run shows {len(ends)} holds, not {2 * n1}; see th_model.log")
    held = np.interp(ends, t, hp) - np.interp(ends, t, hn)
    rec1 = held[TH_SETTLE:n1]
    rec2 = held[n1 + TH_SETTLE:2 * n1]
    h60 = hd3_dbc(rec1, TH_CYCLES[0])
    h120 = hd3_dbc(rec2, TH_CYCLES[1])
    # Clock timing: sampling instant (phs falls through vdd/2) after the clock source's edge starts; track time
    # from phs rising through vdd/2 to its next fall.
    clk_starts = TH_T0 + PERIOD * np.arange(2 * n1)
    falls = crossings(t, phs, 0.5 * vdd, False)
    rises = crossings(t, phs, 0.5 * vdd, True)
    falls = falls[falls > TH_T0]
    aperture = float(np.median(falls[:2 * n1] - clk_starts[:len(falls[:2 * n1])]))
    tracks = [f - r for r in rises for f in falls[falls > r][:1]]
    return {"f3db_hz": found["f3db_hz"], "hd3_60_dbc": h60, "hd3_120_dbc": h120, "f60_hz": f1, "f120_hz": f2,
            "aperture_s": aperture, "track_s": float(np.median(tracks)), "seconds": seconds,
            "periods": 2 * n1 + 1}          # the transient's clocked periods (t_stop in th_deck), of the T/H, not fosca_core


def fit_third_order(h60_dbc, h120_dbc, f60, f120):
    """th_d1_s and th_d2_s2 from HD3 at two frequencies: 16 h^2 = d1^2 w^2 + d2^2 w^4 (fosca_adc.sv). A solution
    with a negative square keeps the other term alone, fitted in the least-squares sense."""
    w = np.array([2 * math.pi * f60, 2 * math.pi * f120])
    h2 = 16 * (10 ** (np.array([h60_dbc, h120_dbc]) / 10))
    a = np.column_stack([w ** 2, w ** 4])
    try:
        d1sq, d2sq = np.linalg.solve(a, h2)
    except np.linalg.LinAlgError:
        d1sq, d2sq = -1.0, -1.0
    if d1sq >= 0 and d2sq >= 0:
        return math.sqrt(d1sq), math.sqrt(d2sq)
    # one term alone: the one whose slope is nearer the measured one
    c1 = float(np.dot(a[:, 0], h2) / np.dot(a[:, 0], a[:, 0]))
    c2 = float(np.dot(a[:, 1], h2) / np.dot(a[:, 1], a[:, 1]))
    r1 = np.sum((a[:, 0] * c1 - h2) ** 2)
    r2 = np.sum((a[:, 1] * c2 - h2) ** 2)
    return (math.sqrt(max(c1, 0.0)), 0.0) if r1 <= r2 else (0.0, math.sqrt(max(c2, 0.0)))


# ------------------------------------------------------------------------------------------------------------
# The chain's settling error at lclk: the settle bench's method on three latches.
def settle_block(vdd, gains):
    text_deck, levels, n_samples = settle.deck(SETTLE_TESTED, vdd, "model bench: latch inputs at lclk rise after "
                                               "full-scale steps (the settle bench's deck)")
    text, seconds = ngspice(text_deck, "settle_model")
    found = trip.values(text)
    fractions = {}
    for j, (value, k) in enumerate(levels):
        if k is None:
            continue
        if f"d1_{k}" not in found or f"d2_{k}" not in found:
            sys.exit(f"model: no reading of latch {k} at lclk rise; see settle_model.log")
        step = levels[j - 1][0] - value            # previous level minus this one
        fractions[k] = (found[f"d1_{k}"] - found[f"d2_{k}"]) / (gains[k - 1] * step)
    worst = max(fractions.values(), key=abs)
    return {"fractions": fractions, "settle_frac": worst, "seconds": seconds, "periods": n_samples}


# ------------------------------------------------------------------------------------------------------------
# Input-referred noise: the noise bench's own deck.
def noise_block():
    with open(os.path.join(HERE, "noise.sp")) as f:
        lines = f.read().split("\n")
    out, included = [], False
    for line in lines:
        if line.startswith(".include ../cells/"):
            if not included:
                out += header()
                included = True
            continue
        out.append(line)
    text, seconds = ngspice("\n".join(out) + "\n", "noise_model")
    found = trip.values(text)
    if "vn_mv" not in found or not math.isfinite(found["vn_mv"]):
        sys.exit("model: the noise deck printed no vn_mv; see noise_model.log")
    return {"vn_mv": found["vn_mv"], "seconds": seconds}


# ------------------------------------------------------------------------------------------------------------
def progress(text):
    """One line of the project's progress convention: `progress:` on stdout, flushed."""
    print(f"progress: model: {text}", flush=True)


def main():
    vdd = float(env("SIGNOFF_VDD"))
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    folder = env("SIGNOFF_DIR")
    home = os.path.join(folder, "home")
    os.makedirs(home, exist_ok=True)
    os.environ["HOME"] = home          # every simulator this bench starts inherits it
    start = time.time()

    progress("block run 1 of 4 (core: crossings, gains and latch offsets on fosca_core) started")
    session = blocks.CoreSession(vdd)
    core = checked_core(blocks.core_blocks(session, vdd))
    session.close()
    core_seconds = time.time() - start
    progress(f"block run 1 of 4 (core) done in {core_seconds:.0f} s; block run 2 of 4 (the loaded T/H) started")
    th = th_block(vdd)
    progress(f"block run 2 of 4 (T/H) done in {th['seconds']:.0f} s; block run 3 of 4 (settle) started")
    settle = settle_block(vdd, core["gain"])
    progress(f"block run 3 of 4 (settle) done in {settle['seconds']:.0f} s; block run 4 of 4 (noise) started")
    noise = noise_block()
    progress(f"block run 4 of 4 (noise) done in {noise['seconds']:.0f} s; the model's conversions started")

    d1, d2 = fit_third_order(th["hd3_60_dbc"], th["hd3_120_dbc"], th["f60_hz"], th["f120_hz"])
    params = {"crossing_v": core["crossing_v"], "gain": core["gain"], "latch_offset_v": core["latch_offset_v"],
              "th_tau_s": 1 / (2 * math.pi * th["f3db_hz"]), "th_d1_s": d1, "th_d2_s2": d2,
              "th_track_s": th["track_s"], "settle_frac": settle["settle_frac"], "noise_v": noise["vn_mv"] * 1e-3,
              "noise_seed": seed if seed > 0 else 1}
    fosca_model.write_params(params, os.path.join(folder, "model_params.txt"))
    work = os.path.join(folder, "model")
    model_start = time.time()
    try:
        trips = fosca_model.thresholds(params, work)
        rows = []
        for j, f_mhz in enumerate(FREQS_MHZ):
            fin = fosca_model.coherent(f_mhz * 1e6, 1024)
            value, _ = fosca_model.sndr(params, work, fin, samples=1024)
            rows.append((f_mhz, fin, value))
            progress(f"conversion {j + 1} of {len(FREQS_MHZ) + 1} ({fin / 1e6:.2f} MHz) done")
        phase = 2 * math.pi * SIM_FIN * (SIM_SETTLE_PERIODS * PERIOD + th["aperture_s"])
        sim_sndr, _ = fosca_model.sndr(params, work, SIM_FIN, samples=SIM_SAMPLES, amplitude_v=SIM_AMP,
                                       phase=phase, name="sim_stimulus")
        progress(f"conversion {len(FREQS_MHZ) + 1} of {len(FREQS_MHZ) + 1} (the sim bench's stimulus, "
                 f"{SIM_FIN / 1e6:.2f} MHz) done")
    except fosca_model.ModelError as error:
        sys.exit(f"model: {error}")
    model_seconds = time.time() - model_start
    # An ideal 5-bit quantizer on the same record (the input at the sim bench's own sampling instants, no T/H): a
    # 64-sample SNDR moves by +-1.5 dB with phase and gain, so this is the figure the record itself allows.
    instants = np.arange(SIM_SAMPLES) * PERIOD
    ideal_codes = adc_metrics.quantize(SIM_AMP * np.sin(2 * math.pi * SIM_FIN * instants + phase),
                                       adc_metrics.ideal_trips())
    sim_ideal = adc_metrics.spectrum_figures(ideal_codes.astype(float), round(SIM_FIN * SIM_SAMPLES * PERIOD))["sndr_db"]

    static = adc_metrics.static_figures(trips)
    names = {10: "sndr_10mhz_db", 30: "sndr_30mhz_db", 60: "sndr_60mhz_db", 90: "sndr_90mhz_db",
             121: "sndr_120mhz_db"}
    with open(os.path.join(folder, "sndr.csv"), "w") as f:
        f.write("fin_mhz,sndr_db\n")
        for f_mhz, fin, value in rows:
            f.write(f"{fin / 1e6:.6f},{value:.4f}\n")
    for f_mhz, fin, value in rows:
        print(f"{names[f_mhz]} = {value:.4f}")
        print(f"f{f_mhz}_mhz = {fin / 1e6:.6f}")
    print(f"sndr_sim_stimulus_db = {sim_sndr:.4f}")
    print(f"sndr_sim_stimulus_ideal_db = {sim_ideal:.4f}")
    print(f"sim_stimulus_phase_rad = {phase % (2 * math.pi):.6f}")
    for key in ("dnl_lsb", "inl_lsb"):
        print(f"model_{key} = {static[key]:.4f}" if math.isfinite(static[key]) else f"model_{key} = nan")
    print(f"model_missing_codes = {static['missing_codes']}")
    for k in range(N):
        print(f"model_t{k + 1}_mv = {trips[k] * 1e3:.4f}" if math.isfinite(trips[k]) else f"model_t{k + 1}_mv = nan")
    # the parameters it used
    print(f"core_blocks_standin = {int(STANDIN)}")
    for k in range(N):
        print(f"crossing_{k + 1}_mv = {core['crossing_v'][k] * 1e3:.4f}")
        print(f"gain_{k + 1} = {core['gain'][k]:.4f}")
        print(f"latch_offset_{k + 1}_mv = {core['latch_offset_v'][k] * 1e3:.4f}")
        print(f"fp{k + 1}_mv = {core['fingerprint_v'][k] * 1e3:.4f}")
    print(f"th_f3db_ghz = {th['f3db_hz'] / 1e9:.4f}")
    print(f"th_tau_ps = {params['th_tau_s'] * 1e12:.3f}")
    print(f"th_hd3_60_dbc = {th['hd3_60_dbc']:.2f}")
    print(f"th_hd3_120_dbc = {th['hd3_120_dbc']:.2f}")
    print(f"th_f60_mhz = {th['f60_hz'] / 1e6:.4f}")
    print(f"th_f120_mhz = {th['f120_hz'] / 1e6:.4f}")
    print(f"th_d1_ps = {d1 * 1e12:.4f}")
    print(f"th_d2_ps2 = {d2 * 1e24:.4f}")
    print(f"th_track_ns = {th['track_s'] * 1e9:.4f}")
    print(f"th_aperture_ns = {th['aperture_s'] * 1e9:.4f}")
    for k, value in settle["fractions"].items():
        print(f"settle_frac_{k} = {value:.6f}")
    print(f"settle_frac = {settle['settle_frac']:.6f}")
    print(f"noise_mv = {noise['vn_mv']:.4f}")
    print(f"noise_seed = {params['noise_seed']}")
    for key in ("warmup_periods", "bisect_periods", "periods"):
        if key in core:
            print(f"core_{key} = {int(core[key])}")
    # The clocked periods of fosca_core this bench simulates (docs/cost.md): the core session's (blocks.core_blocks
    # counts them, warm-up included) and the settle block's deck (its transient after the clock's start). The
    # loaded T/H's run holds no fosca_core: its periods are printed apart and not counted.
    print(f"settle_periods = {settle['periods']}")
    print(f"th_periods = {th['periods']}")
    periods = core.get("periods", math.nan) + settle["periods"]      # nan (no count) when the session gave none
    print(f"periods = {int(periods) if math.isfinite(periods) else 'nan'}")
    print(f"core_seconds = {core_seconds:.1f}")
    print(f"th_seconds = {th['seconds']:.1f}")
    print(f"settle_seconds = {settle['seconds']:.1f}")
    print(f"noise_seconds = {noise['seconds']:.1f}")
    print(f"model_seconds = {model_seconds:.1f}")
    print(f"bench_seconds = {time.time() - start:.1f}")


if __name__ == "__main__":
    main()
