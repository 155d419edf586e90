#!/usr/bin/env python3
"""sim bench: the whole converter as transistors on a ramp and a near-Nyquist sine, as three ngspice runs at once.

A command bench (signoff runs it once per corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD
set). fosca_core with the encoder cosimulated (rtl/fosca_encoder.sv through benches/fosca_encoder_cosim.sv, built by
`make cosim`; d_cosim, Icarus), 250 MS/s. Every run's deck comes from one template (TEMPLATE), in a subfolder of
$SIGNOFF_DIR of its own, one thread each, the three at the same time:
  ramp_lo  vid held at -0.42 V from t = 0, then a ramp from E4 over 68 periods to 0 V;
  ramp_hi  vid held at 0 V from t = 0, then a ramp from E4 over 68 periods to +0.42 V;
  sine     vid = 0 from t = 0, then vid = 0.3776 sin(2 pi 121.09375 MHz (t - E4)) from E4: -0.5 dBFS of the 0.8 V
           p-p range, 31 cycles in 64 samples (coherent); 8 periods to settle, then the 64 samples. The deck prints
           the mean supply power over those 64 whole periods (power_mw).
`python3 benches/sim.py sine` (bench sim_sine) runs the sine alone and prints its figures (row sim_hot: the sine's
code errors at ss 1.71 V 85 C).
Both halves have the slope of one ramp of 0.84 V over 136 periods (4.05 samples per 25 mV code; the architecture
asks at least 4), and their samples lie at the same phase against it: the union of the two halves' samples is the
136-period ramp's samples, value for value (the high half's sample m is that ramp's sample 68 + m). Each run goes
on NTAIL periods past its last sample so that a code up to 6 periods late is read.
The clock starts at t0 = 400 ns after a 5 ns supply ramp (the T/H tracks while clk is low, and the bias settles:
281 ns to 1 % at ss); rst_n rises 2 ns after edge E1 (E_n = t0 + n x 4 ns).
Each deck writes clk, phs (the sampling instants), vid and the five code bits (as analog nodes through dac_bridges)
to its sim.txt; benches/sim_post.py finds the sampling instants and the codes, finds the encoder's latency on each
run and on the three together (a ramp half may lie one period off, which it cannot tell from a quarter LSB of
offset; the sine must agree), and prints DNL, INL and missing codes from the histogram of both halves, and SNDR,
aperture delay and code errors on the sine; power_mw comes from the sine run.
Device bypass and a step bound of one clock period (the clock's edges bound the steps while it runs), as the one-deck
bench had them: run against the deck without them (sim at tt: 17.40 mW against 17.38, no missing code either way,
35 min against 40.5; docs/cost.md).
Prints the post's figures, each run's clocked periods (ramp_lo_periods, ramp_hi_periods, sine_periods: its transient
after the clock's start) and their sum (periods), and sim_seconds (the three runs' wall time, from the first start to
the last end; the three run at once, one thread each, so the run costs about three times it in core-seconds). Exits
non-zero when a run fails, a file is missing or a value does not parse.
While the runs go on it prints a `progress:` line every PROGRESS_S (flushed; `make sim` shows them as they come):
each run's clock periods done of its planned, from the last simulated time ngspice reports in its run.log
("Reference value"; the log is block-buffered, so it lags by up to a few tens of seconds). signoff's ngspice
start-up file ($SPICE_USERINIT_DIR/.spiceinit) sets norefvalue, which silences that report: each run reads a copy
of it without that one line, in $SIGNOFF_DIR/home, which is also the runs' HOME (no run writes outside the clone).
"""
import os
import re
import signal
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import sim_post  # noqa: E402
from blocks import FAILURE  # noqa: E402  (what voids an ngspice run, one list for the project's benches)
NTAIL = 7
COSIM = "build/cosim/fosca_encoder.vvp"
PROGRESS_S = 60
REFERENCE = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")

TEMPLATE = """* fosca-flash sim bench, run @NAME@: @ABOUT@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/fosca_core.spice"
.param t0=400n per=4n nramp=136
.param tr0={t0+4*per}
.param amp=0.3776 fin=121.09375e6
vdd vdd 0 pwl(0 0 5n {vdd})
vclk clk 0 pulse(0 {vdd} {t0} 50p 50p {per/2-50p} {per})
vrst rst_n 0 pwl(0 0 {t0+per+2n} 0 {t0+per+2.05n} {vdd})
vscan scan_en 0 dc 0
vrefp vrefp 0 dc 0.7125
vrefn vrefn 0 dc 0.2875
* vid of this run (the slope of every ramp: 0.84 V over nramp periods)
bvid vidn 0 v = @VID@
* The differential input from two 50 ohm sources around 0.5 V; vidn carries vid in volts.
bip vps 0 v = 0.5 + v(vidn)/2
bin vns 0 v = 0.5 - v(vidn)/2
rsp vps vip 50
rsn vns vin 50
xcore vip vin vrefp vrefn clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd 0 fosca_core

* analog -> digital at mid-supply, 10 ps bridge delay
aadc [clk rst_n scan_en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31] [dclk drst dscan td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 td16 td17 td18 td19 td20 td21 td22 td23 td24 td25 td26 td27 td28 td29 td30 td31] abr
.model abr adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
* the encoder: inputs [clk rst_n scan_en t31 ... t1], outputs [scan_out code4 ... code0]
aenc [dclk drst dscan td31 td30 td29 td28 td27 td26 td25 td24 td23 td22 td21 td20 td19 td18 td17 td16 td15 td14 td13 td12 td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1] [dso dc4 dc3 dc2 dc1 dc0] enc
.model enc d_cosim simulation="ivlng" sim_args=["./encoder.vvp"] delay=100p
* digital -> analog: 0 / vdd, 50 ps edges
adac [dc0 dc1 dc2 dc3 dc4] [c0 c1 c2 c3 c4] dbr
.model dbr dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
rc0 c0 0 1meg
rc1 c1 0 1meg
rc2 c2 0 1meg
rc3 c3 0 1meg
rc4 c4 0 1meg

.option klu
* Device bypass and a step bound of one clock period (the module's docstring has the run that costed them).
.option bypass=1
.save v(clk) v(xcore.phs) v(vidn) v(c0) v(c1) v(c2) v(c3) v(c4) i(vdd)
.control
set num_threads=1
tran 20p @TSTOP@ 0 4n
@MEASURE@
wrdata sim.txt v(clk) v(xcore.phs) v(vidn) v(c0) v(c1) v(c2) v(c3) v(c4)
.endc
.end
"""

# The ramp halves: vid = lo + 0.84 V (t - tr0) / (nramp per), clipped to [lo, lo + 0.42 V].
RAMP = "min({hi}, max({lo}, {lo} + 0.84*(time - tr0)/(nramp*per)))"
RUNS = {
    "ramp_lo": {"about": "vid -0.42 V, then a ramp from E4 over 68 periods to 0 V",
                "vid": RAMP.format(lo=-0.42, hi=0), "samples": sim_post.NHALF, "measure": ""},
    "ramp_hi": {"about": "vid 0 V, then a ramp from E4 over 68 periods to +0.42 V",
                "vid": RAMP.format(lo=0, hi=0.42), "samples": sim_post.NHALF, "measure": ""},
    "sine": {"about": "vid 0 V, then the 121.09375 MHz sine from E4: 8 periods to settle, 64 samples",
             "vid": "time < tr0 ? 0 : amp*sin(2*pi*fin*(time - tr0))",
             "samples": sim_post.NSETTLE + sim_post.NSINE,
             # the mean supply power over the 64 whole periods of the coherent window
             "measure": "\n".join([
                 f"let tsa = {sim_post.TS0:.6e}",
                 f"let tsb = {sim_post.TS0 + sim_post.NSINE * sim_post.PER:.6e}",
                 "meas tran isine avg i(vdd) from=$&tsa to=$&tsb",
                 "let power_mw = -1e3*isine*vecmax(v(clk))",
                 "print power_mw"])},
}


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"sim: {name} is not set; run this bench through signoff")
    return value


def t_stop(spec):
    """The end of one run's transient: NTAIL periods past its last sample."""
    return sim_post.TR0 + (spec["samples"] + NTAIL) * sim_post.PER


def clocked_periods(spec):
    """The clocked periods of fosca_core one run simulates: its transient from the clock's start (T0) to its end."""
    return round((t_stop(spec) - sim_post.T0) / sim_post.PER)


def periods_done(log):
    """Whole clock periods (from t0) that ngspice reports simulated in a run's log so far; 0 before the clock."""
    try:
        with open(log, "rb") as f:
            f.seek(max(0, os.path.getsize(log) - 4096))
            found = REFERENCE.findall(f.read())
        return max(0, int((float(found[-1]) - sim_post.T0) / sim_post.PER)) if found else 0
    except (OSError, ValueError):
        return 0


def deck(name, spec):
    """The deck of one run, from the template."""
    text = TEMPLATE
    for key, value in (("NAME", name), ("ABOUT", spec["about"]), ("HEADER", env("SIGNOFF_HEADER")),
                       ("NETLIST", env("SIGNOFF_NETLIST")), ("ROOT", os.getcwd()), ("VID", spec["vid"]),
                       ("TSTOP", f"{t_stop(spec):.6e}"), ("MEASURE", spec["measure"])):
        text = text.replace(f"@{key}@", value)
    if "@" in text:
        raise ValueError("a placeholder of the template is left")
    return text


def main():
    mode = sys.argv[1:]
    if mode not in ([], ["sine"]):
        sys.exit(f"sim: mode {' '.join(mode)}: none or sine")
    runs = {"sine": RUNS["sine"]} if mode == ["sine"] else RUNS
    folder = env("SIGNOFF_DIR")
    env("SIGNOFF_VDD")
    image = os.path.join(os.getcwd(), COSIM)
    if not os.path.isfile(image):
        sys.exit(f"sim: no {COSIM}: the encoder's cosimulation image is built by `make cosim`")
    procs, logs = {}, {}
    home = os.path.join(folder, "home")
    os.makedirs(home, exist_ok=True)
    run_env = dict(os.environ, OMP_NUM_THREADS="1", HOME=home)
    init = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    if os.environ.get("SPICE_USERINIT_DIR") and os.path.isfile(init):
        with open(init) as f:
            kept = [line for line in f.read().split("\n") if line.split()[:2] != ["set", "norefvalue"]]
        with open(os.path.join(home, ".spiceinit"), "w") as f:
            f.write("\n".join(kept))
        run_env["SPICE_USERINIT_DIR"] = home
    planned = {name: clocked_periods(spec) for name, spec in runs.items()}

    def stop(*_):
        for proc in procs.values():
            if proc.poll() is None:
                proc.kill()
        sys.exit("sim: stopped; the runs were killed")
    signal.signal(signal.SIGTERM, stop)
    start = time.time()
    for name, spec in runs.items():
        sub = os.path.join(folder, name)
        os.makedirs(sub, exist_ok=True)
        for stale in ("sim.txt", "run.log"):
            if os.path.exists(os.path.join(sub, stale)):
                os.remove(os.path.join(sub, stale))
        link = os.path.join(sub, "encoder.vvp")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(image, link)
        with open(os.path.join(sub, "run.sp"), "w") as f:
            f.write(deck(name, spec))
        logs[name] = open(os.path.join(sub, "run.log"), "w")
        procs[name] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=sub, stdout=logs[name],
                                       stderr=subprocess.STDOUT, env=run_env)
    failed = []
    seconds = {}
    pending = dict(procs)
    said = start
    while pending:
        if time.time() - said >= PROGRESS_S:
            said = time.time()
            done = ", ".join(f"{name} {periods_done(os.path.join(folder, name, 'run.log')) if name in pending else n}"
                             f" of {n}" for name, n in planned.items())
            print(f"progress: sim: clock periods done {done} ({(said - start) / 60:.0f} min)", flush=True)
        for name, proc in list(pending.items()):
            if proc.poll() is not None:
                seconds[name] = time.time() - start
                logs[name].close()
                del pending[name]
                with open(os.path.join(folder, name, "run.log")) as f:
                    text = f.read()
                # ngspice's progress reports end in a carriage return, so a message may follow one on its line
                bad = [line for line in re.split(r"[\r\n]", text) if FAILURE.search(line)]
                if proc.returncode != 0 or bad:
                    failed.append(f"{name} (exit {proc.returncode}): {bad[:2]}")
                    for other in pending.values():
                        other.kill()
                if "Transient op finished" in text:
                    print(f"note: {name}: the operating point converged only by the transient fallback")
        time.sleep(1)
    wall = time.time() - start
    if failed:
        sys.exit("sim: ngspice failed in " + "; ".join(failed) + f"; see {folder}/RUN/run.log")
    for name in runs:
        print(f"note: {name} ended {seconds[name]:.0f} s after the start")
    try:
        sim_post.report(folder, tuple(runs))
    except sim_post.PostError as err:
        sys.exit(f"sim post: {err}")
    # The clocked periods of fosca_core the three runs simulate (each its transient after the clock's start, the
    # 400 ns idle start left out): one figure of the sign-off run's cost that no machine moves (docs/cost.md).
    for name, spec in runs.items():
        print(f"{name}_periods = {clocked_periods(spec)}")
    print(f"periods = {sum(clocked_periods(spec) for spec in runs.values())}")
    print(f"sim_seconds = {wall:.1f}")


if __name__ == "__main__":
    main()
