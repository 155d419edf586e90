"""encoder bench: one self-checking testbench (tests/encoder_tb.sv) on the encoder's RTL and on its hardened netlist.

The testbench checks the timing contract in the header of rtl/fosca_encoder.sv edge by edge: every thermometer code
0..31, every code with one bit flipped in every place and with two bits flipped in every pair of places (code = the
number of ones), the scan contract (capture edge, bit order, the word frozen while new words arrive, zeros after bit
31, leaving test mode, second captures, random entries and exits) and the asynchronous reset.

The hardened netlist is the OpenROAD flow's final gate-level netlist. Benches share no results, so this bench runs
the flow itself in its own folder ($SIGNOFF_DIR/flow, or build/encoder/flow): the same flow as the flow bench
(flow/, ORFS at $FLOW_HOME), up to its final report, where the netlist is written (no GDS merge, no DRC). The
netlist is simulated in Icarus with the kit's sky130_fd_sc_hd Verilog models (functional, 0.1 ns clock-to-output
on the registers, no wire or gate delay: timing is the flow's own figure).

Prints rtl_failures, netlist_failures, failures (their sum), cases (checks in one run of the testbench, the same
for both), sim_s (Icarus time of both runs) and flow_s. Exits non-zero when a compile, a simulation or the flow
fails, or a count cannot be read.

  python3 benches/encoder.py                    the bench (RTL and netlist)
  python3 benches/encoder.py --rtl-only FILE    the RTL part alone on another copy of the RTL (the planted test)
"""
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import flow  # noqa: E402  (the flow bench's runner: the same flow, run here afresh)

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TB = os.path.join(ROOT, "tests", "encoder_tb.sv")
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")


def simulate(out, name, sources, defines=()):
    """Compile and run the testbench on `sources`; returns (failures, cases, seconds)."""
    vvp = os.path.join(out, name + ".vvp")
    log = os.path.join(out, name + ".log")
    start = time.time()
    done = subprocess.run(["iverilog", "-g2012", "-s", "encoder_tb", "-o", vvp]
                          + [f"-D{d}" for d in defines] + list(sources) + [TB],
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"error: iverilog failed on the {name}:\n{done.stderr[-3000:]}")
    done = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=out)
    seconds = time.time() - start
    with open(log, "w") as f:
        f.write(done.stdout + done.stderr)
    failures = re.search(r"(?m)^encoder_tb failures = (\d+)$", done.stdout)
    cases = re.search(r"(?m)^encoder_tb cases = (\d+)$", done.stdout)
    if done.returncode != 0 or not failures or not cases:
        sys.exit(f"error: the {name} simulation did not finish with its counts (exit {done.returncode}); "
                 f"log {log}:\n{(done.stdout + done.stderr)[-3000:]}")
    for line in done.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}")
    return int(failures[1]), int(cases[1]), seconds


def main():
    args = sys.argv[1:]
    rtl_only = bool(args) and args[0] == "--rtl-only"
    rtl = os.path.abspath(args[1]) if rtl_only else os.path.join(ROOT, "rtl", "fosca_encoder.sv")
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "encoder"))
    os.makedirs(out, exist_ok=True)

    rtl_failures, cases, rtl_s = simulate(out, "rtl", [rtl])
    print(f"rtl_failures = {rtl_failures}")
    print(f"cases = {cases}")
    if rtl_only:
        return

    flow_dir = os.path.join(out, "flow")
    netlist = os.path.join(flow.folder(flow_dir, "results"), "6_final.v")
    flow_s = flow.run_flow(flow_dir, [netlist])
    if not os.path.exists(netlist):
        sys.exit(f"error: the flow wrote no final netlist {netlist}")
    net_failures, net_cases, net_s = simulate(
        out, "netlist", [os.path.join(CELLS, "primitives.v"), os.path.join(CELLS, "sky130_fd_sc_hd.v"), netlist],
        defines=("FUNCTIONAL", "UNIT_DELAY=#0.1"))
    if net_cases != cases:
        sys.exit(f"error: the netlist run checked {net_cases} cases, the RTL run {cases}")
    print(f"netlist_failures = {net_failures}")
    print(f"failures = {rtl_failures + net_failures}")
    print(f"sim_s = {rtl_s + net_s:.1f}")
    print(f"flow_s = {flow_s:.0f}")


if __name__ == "__main__":
    main()
