"""Post of the array bench: the loads that the extraction hangs on the array's ends and latch outputs.

Design review, "Review of the third landing", D3 (the ends' wiring). signoff hands a deck's post the netlist of the
bench's cells as $SIGNOFF_NETLIST (the run folder's cells.spice, which the deck itself includes): on the
extraction it holds Magic's flat fosca_array with its wiring capacitors; with --schematic, cells/fosca_array.spice.

A node's load is the sum of the netlist's capacitors that have one terminal on the node and the other elsewhere
(to ground and every coupling, each counted whole on both of its nodes), in fF. This is the extraction's own
element values, read exactly; an AC or charge measure in the deck would add the devices' junction and gate
capacitance, which the models carry and the extraction does not. With parasitics = "rc" a net's other pieces are
NET__*: they are summed with the net, and capacitors between two pieces of one net are left out.

Prints, as "name = number":
  load_<node>_ff        on the extraction, for ap0 an0 ap17 an17 (the interface amplifiers' outputs), op1 on1
                        (an odd latch output: a preamp's output) and op2 on2 (an even one: an interpolation midpoint)
  couple_ap0_ap17_ff    the capacitance between ap0 and ap17 (the closing tracks, D3)
  load_<node>_schematic_ff, couple_ap0_ap17_schematic_ff
                        the same sums on the schematic (--schematic): its capacitors only, not the extraction's
  loads_from_extraction 1 on the extraction, 0 on the schematic
Exits non-zero, printing nothing under those names, if the netlist or its fosca_array is missing, a node is not in
fosca_array, a capacitor's value cannot be read, or the extraction holds no capacitor on a node.
"""
import os
import re
import sys

CELL = "fosca_array"
NODES = ["ap0", "an0", "ap17", "an17", "op1", "on1", "op2", "on2"]
PAIRS = [("ap0", "ap17")]
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "fosca_array.spice")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class Unread(Exception):
    pass


def spice_number(word):
    """A SPICE number with its scale suffix (1.5f, 2e-15, 3meg); any letters after the suffix are a unit."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise Unread(f"capacitor value {word!r} not read")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def lines(text):
    """Logical lines: continuations joined, comments and inline '$' comments dropped."""
    out = []
    for raw in text.split("\n"):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subcircuit(text, name=CELL):
    """(ports, element lines) of the first .subckt NAME (ngspice keeps a subcircuit's first definition)."""
    body, ports = None, None
    for line in lines(text):
        words = line.split()
        low = words[0].lower()
        if body is None:
            if low == ".subckt" and len(words) > 1 and words[1].lower() == name:
                ports = [w.lower() for w in words[2:] if "=" not in w]
                body = []
        elif low == ".ends":
            return ports, body
        else:
            body.append(line)
    raise Unread(f"no .subckt {name} in the netlist")


def capacitors(body):
    """[(node a, node b, farad)] of the C elements of a body (lower-case nodes)."""
    caps = []
    for line in body:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise Unread(f"capacitor line not read: {line}")
        value = words[3]
        if "=" in value:  # C1 a b c=1f
            value = value.split("=", 1)[1]
        caps.append((words[1].lower(), words[2].lower(), spice_number(value)))
    return caps


def nodes_of(ports, body):
    """Every node that an element of the body or a port names (subcircuit instances: all but the last word)."""
    found = set(ports)
    for line in body:
        words = [w for w in line.split() if "=" not in w]
        kind = words[0][0].lower()
        if kind == "x":
            found.update(w.lower() for w in words[1:-1])
        elif kind in "rclvidbe":
            found.update(w.lower() for w in words[1:3])
        elif kind == "m":
            found.update(w.lower() for w in words[1:5])
    return found


def piece_of(node, net):
    return node == net or node.startswith(net + "__")


def load(caps, net):
    return sum(c for a, b, c in caps if piece_of(a, net) != piece_of(b, net))


def coupling(caps, one, two):
    return sum(c for a, b, c in caps if (piece_of(a, one) and piece_of(b, two)) or (piece_of(a, two) and piece_of(b, one)))


def figures(netlist_text, schematic_text):
    """[(name, value)] for the netlist; raises Unread where a figure could not be taken."""
    ports, body = subcircuit(netlist_text)
    extracted = body != subcircuit(schematic_text)[1]
    caps = capacitors(body)
    known = nodes_of(ports, body)
    missing = [net for net in NODES if net not in known]
    if missing:
        raise Unread(f"node(s) {', '.join(missing)} not in the netlist's {CELL}")
    tag = "" if extracted else "_schematic"
    out = [("loads_from_extraction", 1 if extracted else 0)]
    for net in NODES:
        value = load(caps, net)
        if extracted and value <= 0:
            raise Unread(f"the extraction holds no capacitor on {net}")
        out.append((f"load_{net}{tag}_ff", value * 1e15))
    for one, two in PAIRS:
        out.append((f"couple_{one}_{two}{tag}_ff", coupling(caps, one, two) * 1e15))
    return out


def main():
    path = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not path or not os.path.isfile(path):
        print(f"array_loads: no netlist ($SIGNOFF_NETLIST or argument): {path!r}", file=sys.stderr)
        return 1
    try:
        with open(path) as f, open(SCHEMATIC) as g:
            result = figures(f.read(), g.read())
    except Unread as error:
        print(f"array_loads: {error}", file=sys.stderr)
        return 1
    source = "Magic's extraction" if result[0][1] else "the schematic (its capacitors only: no extraction)"
    print(f"* loads on fosca_array's nodes from {source}: {path}")
    for name, value in result:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
