"""The array bench's post (benches/array_loads.py) on small synthetic netlists (no simulation): each node's load is
the sum of the capacitors with one terminal on it, couplings counted on both nodes, pieces of an "rc" net (NET__*)
summed with the net; the schematic's own subcircuit is labelled as such; a node that is not in fosca_array, an
unreadable value, or an extraction with no capacitor on a node fails (exit 1), never a zero."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import array_loads as post  # noqa: E402

with open(post.SCHEMATIC) as f:
    SCHEMATIC = f.read()
PORTS = "hp hn vdd vss op1 on1 op2 on2"


def extraction(caps):
    body = ["X0 ap0 an0 vss sky130_fd_pr__res_high_po_2p85 l=11", "X1 ap17 an17 vss sky130_fd_pr__res_high_po_2p85 l=11",
            "X2 op1 op2 vss sky130_fd_pr__res_high_po_2p85 l=11", "X3 on1 on2 vss sky130_fd_pr__res_high_po_2p85 l=11"]
    body += [f"C{n} {a} {b} {v}" for n, (a, b, v) in enumerate(caps)]
    return "\n".join(["* fosca_array, extracted by Magic", f".subckt fosca_array {PORTS}", *body, ".ends", ""])


ALL = [(net, "vss", "1f") for net in post.NODES]


def test_sums_ground_and_couplings():
    text = extraction(ALL + [("ap0", "ap17", "2.5e-15"), ("ap0", "an0", "0.5f"), ("ap0", "ap0", "9f")])
    got = dict(post.figures(text, SCHEMATIC))
    assert got["loads_from_extraction"] == 1
    assert got["load_ap0_ff"] == pytest.approx(1 + 2.5 + 0.5)
    assert got["load_ap17_ff"] == pytest.approx(1 + 2.5)
    assert got["load_an0_ff"] == pytest.approx(1.5)
    assert got["load_op2_ff"] == pytest.approx(1)
    assert got["couple_ap0_ap17_ff"] == pytest.approx(2.5)


def test_rc_pieces_summed_with_their_net():
    text = extraction(ALL + [("ap0__1", "vss", "3f"), ("ap0", "ap0__1", "7f"), ("ap0__1", "ap17__2", "1f")])
    got = dict(post.figures(text, SCHEMATIC))
    assert got["load_ap0_ff"] == pytest.approx(1 + 3 + 1)
    assert got["couple_ap0_ap17_ff"] == pytest.approx(1)


def test_schematic_is_labelled():
    got = dict(post.figures(SCHEMATIC, SCHEMATIC))
    assert got["loads_from_extraction"] == 0
    assert "load_ap0_ff" not in got and got["load_ap0_schematic_ff"] == 0


@pytest.mark.parametrize("caps", [
    [c for c in ALL if c[0] != "an17"],                    # an extraction with nothing on an17
    ALL + [("ap0", "vss", "x1")],                          # a value not read
])
def test_unreadable_fails(caps):
    with pytest.raises(post.Unread):
        post.figures(extraction(caps), SCHEMATIC)


def test_missing_node_fails_the_run(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(extraction(ALL).replace("ap17", "net_1_2"))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "array_loads.py")], capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_NETLIST=str(path)))
    assert done.returncode == 1 and "ap17" in done.stderr and "load_" not in done.stdout
