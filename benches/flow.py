"""flow bench: the encoder (rtl/fosca_encoder.sv) hardened in sky130_fd_sc_hd by the OpenROAD flow at 4.0 ns.

Runs the whole flow (ORFS at $FLOW_HOME: synthesis, floorplan, placement, clock tree, routing, final report with
OpenRCX extraction, then the flow's KLayout DRC of the final GDS) on a copy of flow/ in its own folder: $SIGNOFF_DIR
under signoff, else the folder given as its argument (`make flow` gives build/flow). Nothing is kept from an earlier
run: the folder's flow results are removed first. Prints, as `name = number`:

  setup_slack_ns   worst setup slack at the kit's slow Liberty corner (ss, 1.60 V, 100 C), extracted parasitics
  hold_slack_ns    worst hold slack at the kit's fast Liberty corner (ff, 1.95 V, -40 C), extracted parasitics
  drc_violations   the flow's final DRC: KLayout with the platform's sky130hd rule deck (the flow's `drc` step) on
                   the final GDS, every marker counted
  route_drc_violations  the detailed router's own count after its last iteration (printed beside it)
  power_mw         the encoder's total power at 250 MHz from the flow's power report at the fast corner (the larger
                   of the two), with OpenSTA's default switching activity; the architecture budgets it at 1 mW
  flow_s           the flow's run time in seconds

It exits non-zero when the flow fails or a figure cannot be read: a missing report is never a zero.
No transistor corner bears on it (no_corners): the flow times its own two Liberty corners.
"""
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PLATFORM, DESIGN = "sky130hd", "fosca_encoder"


def flow_env(out):
    """The environment and folders of one flow run in `out` (the flow/ folder copied to out/config)."""
    config = os.path.join(out, "config")
    if os.path.isdir(config):
        shutil.rmtree(config)
    shutil.copytree(os.path.join(ROOT, "flow"), config)
    shutil.copy(os.path.join(ROOT, "rtl", "fosca_encoder.sv"), config)
    # The platform's KLayout DRC deck, on one thread (KLayout's DRC is run single-threaded on this machine).
    with open(os.path.join(os.environ["FLOW_HOME"], "platforms", PLATFORM, "drc", PLATFORM + ".lydrc")) as f:
        deck = f.read()
    if deck.count("threads(4)") != 1:
        sys.exit("error: the platform's DRC deck no longer sets threads(4); check its copy in benches/flow.py")
    with open(os.path.join(config, "sky130hd_one_thread.lydrc"), "w") as f:
        f.write(deck.replace("threads(4)", "threads(1)"))
    env = dict(os.environ)
    env.update(FOSCA_FLOW_DIR=config, FOSCA_RTL=os.path.join(config, "fosca_encoder.sv"),
               DESIGN_CONFIG=os.path.join(config, "config.mk"), WORK_HOME=out)
    return env


def run_flow(out, targets, log_name="flow.log"):
    """Run ORFS's make with `targets` in `out` (a fresh run); exit non-zero if it fails. Returns the seconds."""
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(out, sub), ignore_errors=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("error: FLOW_HOME is not set (the OpenROAD flow scripts)")
    env = flow_env(out)
    start = time.time()
    with open(os.path.join(out, log_name), "w") as log:
        done = subprocess.run(["make", "-f", os.path.join(flow_home, "Makefile"),
                               "DESIGN_CONFIG=" + env["DESIGN_CONFIG"], "WORK_HOME=" + out] + targets,
                              cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.time() - start
    if done.returncode != 0:
        with open(os.path.join(out, log_name)) as f:
            sys.stderr.write(f.read()[-4000:])
        sys.exit(f"error: the flow failed (make {' '.join(targets)}, exit {done.returncode}); log {out}/{log_name}")
    return seconds


def folder(out, kind):
    return os.path.join(os.path.abspath(out), kind, PLATFORM, DESIGN, "base")


def read_figures(out):
    """The figures of a finished flow in `out`; exits non-zero when one cannot be read."""
    rpt = os.path.join(folder(out, "reports"), "fosca_figures.rpt")
    if not os.path.exists(rpt):
        sys.exit(f"error: no per-corner figures report {rpt}")
    with open(rpt) as f:
        corner = {k: float(v) for k, v in re.findall(r"(?m)^(\w+) = (\S+)$", f.read())}
    figures = {}
    for name, key in (("setup_slack_ns", "setup_slack_ns_slow"), ("hold_slack_ns", "hold_slack_ns_fast")):
        if key not in corner or corner[key] != corner[key] or abs(corner[key]) > 1e6:
            sys.exit(f"error: {key} missing or unusable in {rpt}")
        figures[name] = corner[key]
    powers = [corner.get("power_w_slow"), corner.get("power_w_fast")]
    if None in powers or not all(p > 0 for p in powers):
        sys.exit(f"error: power missing or not positive in {rpt}")
    figures["power_mw"] = 1e3 * max(powers)

    count = os.path.join(folder(out, "reports"), "6_drc_count.rpt")
    lyrdb = os.path.join(folder(out, "reports"), "6_drc.lyrdb")
    if not (os.path.exists(count) and os.path.exists(lyrdb)):
        sys.exit(f"error: the flow's KLayout DRC left no report ({count})")
    with open(lyrdb) as f:
        if "<report-database>" not in f.read(2000):
            sys.exit(f"error: {lyrdb} is not a KLayout report database")
    with open(count) as f:
        text = f.read().strip()
    if not text.isdigit():
        sys.exit(f"error: unreadable DRC count {text!r} in {count}")
    figures["drc_violations"] = int(text)

    route = os.path.join(folder(out, "logs"), "5_2_route.log")
    if not os.path.exists(route):
        sys.exit(f"error: no detailed routing log {route}")
    with open(route) as f:
        counts = re.findall(r"Number of violations = (\d+)", f.read())
    if not counts:
        sys.exit(f"error: the detailed router printed no violation count ({route})")
    figures["route_drc_violations"] = int(counts[-1])
    return figures


def main():
    out = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/flow"))
    seconds = run_flow(out, ["finish", "drc"])
    figures = read_figures(out)
    for name in ("setup_slack_ns", "hold_slack_ns", "drc_violations", "route_drc_violations", "power_mw"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"flow_s = {seconds:.0f}")


if __name__ == "__main__":
    main()
