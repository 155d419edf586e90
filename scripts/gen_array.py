"""Writes cells/fosca_array.spice (the drawn preamplifier array of fosca-flash) and benches/fosca_array_variants.spice
(the array bench's own variants of it), from one description, so that the variants cannot drift from the product.

    python3 scripts/gen_array.py                  the product and the variants (committed; run after any change here)
    python3 scripts/gen_array.py --nt N --nc M --out DIR
                                                  the same with other termination units, into DIR (the termination
                                                  sweep of docs/failures.md; never the committed files)
    python3 scripts/gen_array.py --overrange --out DIR
                                                  an attempt, not the product (design review D2): DIR/fosca_array_or.spice,
                                                  the array with one over-range preamp beyond each interface amplifier

The array is regular: 18 preamps (cells/fosca_preamp.spice, hand-written), and one matched array of one resistor unit,
res_high_po w = 2.85 um, l = 11 um (about 1.4 kohm at tt), in one orientation: each preamp's loads (3 units each, in the
preamp's file), the averaging resistors R_A (2 units, whose midpoint is the interpolated output), the closing resistors
of the ring (2 x NC units, a dummy latch input on the midpoint) and the termination R_T (NT units). The cell carries no
bench hook (design review C8): the open ring and the added offset are variants below, for the array bench only.
"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
UNIT = "sky130_fd_pr__res_high_po w=2.85 l=11"
NT = 52   # R_T: 52 units, 73 kohm (termination sweep, DC: design failures, preamplifier array)
NC = 3.5  # closing R_A halves: 3.5 units each (three units and a parallel pair), 4.9 kohm (termination sweep)
          # Tuned on the clocked crossings at lclk instead (ends_held), NT = 86, NC = 2 takes the ends from 0.241 to
          # 0.058 LSB at tt on the extraction, but the DC rows array_dnl_sys and array_inl_sys then miss (0.124 and
          # 0.209 LSB at tt against 0.038 and 0.038): not taken (design failures, "D2, the ends at lclk").
TAPS = " ".join(f"r{i}" for i in range(18))
OUTS = " ".join(f"op{k} on{k}" for k in range(33))


def chain(name, a, b, units, comment):
    """`units` resistor units in series from node a to node b; inner nodes <name>_<i>. A half unit (units = n + 0.5)
    is two units in parallel at the chain's end, so that every resistor stays the one matched unit."""
    whole, half = int(units), units - int(units) > 0.25
    count = whole + (1 if half else 0)
    nodes = [a] + [f"{name}_{i}" for i in range(1, count)] + [b]
    out = [f"x{name}_{i} {nodes[i]} {nodes[i + 1]} vss {UNIT} $ {comment}{' (unit %d of %g)' % (i + 1, units) if units > 1 else ''}"
           for i in range(whole)]
    if half:
        for j in "pq":
            out.append(f"x{name}_{whole}{j} {nodes[whole]} {nodes[whole + 1]} vss {UNIT} $ {comment} (half unit: "
                       "two units in parallel)")
    return out


def preamp_out(p, side):
    """Output node of preamp p (side 'p' or 'n'): the interface amplifiers' are a<side>0, a<side>17."""
    return f"a{side}{p}" if p in (0, 17) else f"o{side}{2 * p - 1}"


NARROW = "sky130_fd_pr__res_high_po w=0.35 l=17.28"   # the narrow-strip R_T attempt (design review D2): 18.16 kohm a
                                                      # strip at tt against 1.396 kohm a unit (one op at tt), so four
                                                      # strips are 52 units; about a twelfth of the units' perimeter


def body(ring=True, vos8=False, preamp="fosca_preamp", nt=NT, nc=NC, narrow=0):
    lines = []
    for p in range(18):
        ip = "hp8" if (vos8 and p == 8) else "hp"
        what = "interface amplifier, k = -1" if p == 0 else "interface amplifier, k = 33" if p == 17 else f"k = {2 * p - 1}"
        lines.append(f"xp{p} {ip} r{p} hn r{17 - p} {preamp_out(p, 'p')} {preamp_out(p, 'n')} vbn eqb vdd vss {preamp} $ {what}")
    if vos8:
        lines.append("vos8 hp hp8 dc 1m $ the added offset: 1 mV in preamp 8's ip (k = 15)")
    for side in ("p", "n"):
        lines.append(f"* averaging string, {'positive' if side == 'p' else 'negative'} outputs: R_A = 2 units between "
                     "neighbouring preamps, the midpoint is the even-k output")
        for p in range(17):
            a, b, mid = preamp_out(p, side), preamp_out(p + 1, side), f"o{side}{2 * p}"
            lines += chain(f"ra{side}{p}a", a, mid, 1, "R_A/2: F = 2.4 against R_out 3.3 kohm")
            lines += chain(f"ra{side}{p}b", mid, b, 1, "R_A/2, matched to the half before")
    if ring:
        lines.append("* crossings 1 and 2: the closing R_A, ap17 - cpn - an0 and an17 - cnp - ap0, NC units a half")
        lines += chain("rc1a", "ap17", "cpn", nc, "closing R_A/2")
        lines += chain("rc1b", "cpn", "an0", nc, "closing R_A/2")
        lines += chain("rc2a", "an17", "cnp", nc, "closing R_A/2")
        lines += chain("rc2b", "cnp", "ap0", nc, "closing R_A/2")
        lines.append("* crossing 3: R_T across each interface amplifier's outputs")
        if narrow:
            for name, a, b in (("rt0", "ap0", "an0"), ("rt17", "ap17", "an17")):
                nodes = [a] + [f"{name}_{i}" for i in range(1, narrow)] + [b]
                lines += [f"x{name}_{i} {nodes[i]} {nodes[i + 1]} vss {NARROW} $ R_T from narrow strips (attempt)"
                          for i in range(narrow)]
        else:
            lines += chain("rt0", "ap0", "an0", nt, "R_T")
            lines += chain("rt17", "ap17", "an17", nt, "R_T, matched to rt0")
        lines.append("* dummy latch inputs on the closing resistors' midpoints: a latch's input device (fosca_latch XM1)")
        lines.append("xdl1 vss cpn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 "
                     "$ as the latch pair's device: the ring's midpoints see a latch input's load (C9)")
        lines.append("xdl2 vss cnp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 "
                     "$ as xdl1")
    return lines


HEADER = """* fosca_array: 18 double-pair preamplifiers, 2x resistive interpolation, offset averaging and the
* triple-cross termination of fosca-flash. Drawn cell (layout/fosca_array.tcl); its schematic is this file
* with fosca_preamp.spice. GENERATED by scripts/gen_array.py: edit the generator, not this file.
*
* Preamp p = 0..17: ip = hp, rp = r_p, in = hn, rn = r_(17-p): threshold (2p - 17) x 25 mV input-referred
* (k = 2p - 1). p = 0 and 17 (k = -1, 33) are the interface amplifiers; their outputs are ap0/an0, ap17/an17.
* Each polarity's outputs are joined by averaging resistors R_A of two units; a midpoint is an interpolated
* output. Latch k: odd k on p = (k+1)/2; even k on the midpoint between p = k/2 and k/2+1 (op0/on0 and
* op32/on32, between the interface amplifiers and their neighbours, are the dummy latches' places).
* Triple-cross termination: the strings close into one ring ap0..ap17 - R_A' - an0..an17 - R_A' - ap0
* (crossings 1 and 2: beyond the top every output is the inverse of the bottom's), and crossing 3 is R_T
* across each interface amplifier's outputs, which pulls its saturated swing toward what its missing
* neighbours would give. R_T and the closing R_A' come from a DC sweep of the array bench's circuit with no
* mismatch (docs/failures.md, preamplifier array).
* eqb (low in track) drives every preamp's output equaliser: each hold starts from balance (design review C2).
* Resistors: one unit, res_high_po w = 2.85, l = 11 (115 ohm of heads + 325 ohm/sq x 11.25/2.85: 1.4 kohm at tt),
* one orientation; loads 3 units, R_A 2 units (F = sqrt(1 + 4 R_out/R_A) = 2.4 for an all-linear string; the
* saturated neighbours bring the measured F to 2.2-2.3, budget 2.2: more averaging would cost gain, A F^2 <= ~20).
"""


def product(nt, nc, narrow=0):
    return "\n".join([
        HEADER.rstrip("\n"),
        f"* Termination: R_T = {nt} units, closing R_A' halves {nc} units each.",
        ".include fosca_preamp.spice",
        "",
        f".subckt fosca_array hp hn {TAPS} vbn eqb {OUTS} vdd vss",
        *body(nt=nt, nc=nc, narrow=narrow),
        ".ends fosca_array", ""])


def variants(nt, nc):
    preamp = (ROOT / "cells" / "fosca_preamp.spice").read_text()
    preamp = preamp.replace(".subckt fosca_preamp ", ".subckt fosca_preamp_bench ").replace(
        ".ends fosca_preamp", ".ends fosca_preamp_bench")
    return "\n".join([
        "* The array bench's variants of fosca_array (design review C8: the drawn cell carries no bench hook).",
        "* GENERATED by scripts/gen_array.py from the same description as cells/fosca_array.spice.",
        "* fosca_array_open: the ring opened (no closing resistors, no R_T, no ring dummies): what the termination buys.",
        "* fosca_array_f: the product with 1 mV in preamp 8's ip (k = 15): the averaging factor F.",
        "* Both use fosca_preamp_bench, a copy of cells/fosca_preamp.spice under its own name, so that they stand",
        "* whether the product's array is the schematic or its extraction (which has no fosca_preamp).",
        "",
        preamp.rstrip("\n"),
        "",
        f".subckt fosca_array_open hp hn {TAPS} vbn eqb {OUTS} vdd vss",
        *body(ring=False, preamp="fosca_preamp_bench", nt=nt, nc=nc),
        ".ends fosca_array_open",
        "",
        f".subckt fosca_array_f hp hn {TAPS} vbn eqb {OUTS} vdd vss",
        *body(vos8=True, preamp="fosca_preamp_bench", nt=nt, nc=nc),
        ".ends fosca_array_f", ""])


def overrange(nt, nc):
    """The over-range attempt (design review D2; docs/failures.md, D2): 20 preamps p = -1 .. 18 on fosca_preamp_or (a
    renamed copy of the hand-written preamp), p = -1 on references rm1 / r18 and p = 18 on r18 / rm1 (one ladder
    segment beyond each end: threshold -/+475 mV), the averaging strings and the ring extended to them, R_T across
    the new end amplifiers, the dummy latch loads on the closing midpoints as in the product. p = 0 and 17 become
    interior amplifiers. Not the product: no layout, no latch on the new midpoints (k = -2, 34)."""
    preamp = (ROOT / "cells" / "fosca_preamp.spice").read_text()
    preamp = preamp.replace(".subckt fosca_preamp ", ".subckt fosca_preamp_or ").replace(
        ".ends fosca_preamp", ".ends fosca_preamp_or")

    def out(p, side):
        return {-1: f"x{side}lo", 18: f"x{side}hi", 0: f"a{side}0", 17: f"a{side}17"}.get(p, f"o{side}{2 * p - 1}")

    def ref(i):
        return {-1: "rm1", 18: "r18"}.get(i, f"r{i}")
    lines = [f".subckt fosca_array_or hp hn rm1 {TAPS} r18 vbn eqb {OUTS} vdd vss"]
    for p in range(-1, 19):
        lines.append(f"xp{p + 1} hp {ref(p)} hn {ref(17 - p)} {out(p, 'p')} {out(p, 'n')} vbn eqb vdd vss fosca_preamp_or")
    for side in "pn":
        for p in range(-1, 18):
            a, b = out(p, side), out(p + 1, side)
            mid = f"m{side}lo" if p == -1 else f"m{side}hi" if p == 17 else f"o{side}{2 * p}"
            lines += chain(f"ra{side}{p + 1}a", a, mid, 1, "R_A/2")
            lines += chain(f"ra{side}{p + 1}b", mid, b, 1, "R_A/2")
    lines += chain("rc1a", "xphi", "cpn", nc, "closing R_A/2") + chain("rc1b", "cpn", "xnlo", nc, "closing R_A/2")
    lines += chain("rc2a", "xnhi", "cnp", nc, "closing R_A/2") + chain("rc2b", "cnp", "xplo", nc, "closing R_A/2")
    lines += chain("rt0", "xplo", "xnlo", nt, "R_T") + chain("rt17", "xphi", "xnhi", nt, "R_T")
    lines.append("xdl1 vss cpn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58")
    lines.append("xdl2 vss cnp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58")
    lines.append(".ends fosca_array_or")
    return "\n".join(["* fosca_array_or: the over-range attempt of design review D2 (scripts/gen_array.py --overrange). "
                      "NOT the product.", f"* Termination: R_T = {nt} units, closing R_A' halves {nc} units each.",
                      preamp.rstrip("\n"), *lines, ""])


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--nt", type=int, default=NT)
    ap.add_argument("--nc", type=float, default=NC)
    ap.add_argument("--out", default=None, help="folder for both files (default: cells/ and benches/)")
    ap.add_argument("--overrange", action="store_true", help="write DIR/fosca_array_or.spice only (an attempt)")
    ap.add_argument("--narrow", type=int, default=0, help="R_T as this many narrow strips (an attempt; needs --out)")
    args = ap.parse_args()
    if args.overrange:
        if not args.out:
            sys.exit("gen_array: --overrange needs --out DIR (never the committed files)")
        out = pathlib.Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / "fosca_array_or.spice").write_text(overrange(args.nt, args.nc))
        print(f"wrote {out / 'fosca_array_or.spice'}")
        return
    if args.out:
        out = pathlib.Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        cell, var = out / "fosca_array.spice", out / "fosca_array_variants.spice"
    else:
        cell, var = ROOT / "cells" / "fosca_array.spice", ROOT / "benches" / "fosca_array_variants.spice"
    if args.narrow and not args.out:
        sys.exit("gen_array: --narrow needs --out DIR (an attempt, never the committed files)")
    cell.write_text(product(args.nt, args.nc, args.narrow))
    var.write_text(variants(args.nt, args.nc))
    print(f"wrote {cell} and {var}")


if __name__ == "__main__":
    main()
