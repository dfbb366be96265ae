# ------------------------------------------------------------------
# symmetry.py  Do the two halves of an extracted block see the same capacitance?
# ------------------------------------------------------------------
"""`python3 tools/symmetry.py [NETLIST] [--pair A:B ...] [--rel 0.10] [--abs-ff 0.5]`

Reads a SPICE netlist as Magic extracts it (build/extracted/jb_otacm.spice by default: C elements
between nets, the subcircuits' inner nets named like xota_x1a), and sums the capacitance between
every two nets. Each pair (A, B) is a net of the A half and its twin in the B half; every net in no
pair is shared. For every pair it compares

- C(A, n) with C(B, n) for every shared net n, ground (node 0) among them,
- C(A, all), the whole capacitance on A, with C(B, all),
- for every other pair (A2, B2): C(A, A2) with C(B, B2), and C(A, B2) with C(B, A2),

and reports each comparison whose two values differ by more than the larger of rel of the larger
value and abs_ff femtofarads, then the worst comparison (its difference over its tolerance). The
default pairs are jb_otacm's (PAIRS).

Exit status: 0 when every comparison is within the tolerance, 1 on a mismatch, 2 when the file is
missing or can't be read, holds no capacitor, or lacks a net of a pair.
"""

import argparse
import re
import sys
from collections import defaultdict

# jb_otacm's twins: the OTA's and the loop's pins, the OTA's inner nets, and the named inner nodes of
# the matched resistors (layout/jb_otacm.tcl names each in its twin's order)
PAIRS = [("inp", "inn"), ("oxp", "oxn"), ("senp", "senn"),
         ("xota_x1a", "xota_x1b"), ("xota_d2a", "xota_d2b"), ("xota_d3a", "xota_d3b"), ("xota_c01a", "xota_c01b"),
         ("rl1a_1", "rl1b_1"), ("rl1a_2", "rl1b_2"), ("rl1a_3", "rl1b_3"),
         ("rsa_1", "rsb_1"), ("rsa_2", "rsb_2"), ("rsa_3", "rsb_3")]
GROUND = ("0", "gnd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    """The netlist can't be judged: missing, unreadable, or without a net that was asked for."""


def value(text):
    """A SPICE number with its scale letter (1.5f, 2e-15, 3meg) in SI units."""
    m = NUMBER.match(text.lower())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def read_caps(path):
    """{frozenset({a, b}): farads} summed over the file's C elements; ground nodes become '0'."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise NetlistError(f"{path}: can't read it ({e})")
    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    caps = defaultdict(float)
    for n, line in enumerate(joined, 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        try:
            if len(words) < 4:
                raise ValueError(line)
            a, b = ("0" if w.lower() in GROUND else w for w in words[1:3])
            c = value(words[3])
        except ValueError:
            raise NetlistError(f"{path}: capacitor {n} can't be read: {line.strip()}")
        if a != b:
            caps[frozenset((a, b))] += c
    if not caps:
        raise NetlistError(f"{path}: no capacitor in it")
    return caps


def compare(caps, pairs, rel=0.10, abs_ff=0.5):
    """Every comparison as (pair, what, fF of A's side, fF of B's side, difference / tolerance)."""
    nets = set().union(*caps)
    for a, b in pairs:
        for net in (a, b):
            if net not in nets:
                raise NetlistError(f"net {net} of pair {a}/{b} is not in the netlist")
    paired = {n for p in pairs for n in p}
    shared = sorted(nets - paired)

    def c(x, y):
        return caps.get(frozenset((x, y)), 0.0) * 1e15

    def total(x):
        return sum(v for k, v in caps.items() if x in k) * 1e15

    out = []
    for a, b in pairs:
        rows = [(f"to {n}", c(a, n), c(b, n)) for n in shared]
        rows.append(("in all", total(a), total(b)))
        for a2, b2 in pairs:
            if (a2, b2) != (a, b):
                rows.append((f"to {a2} / {b2}", c(a, a2), c(b, b2)))
                rows.append((f"to {b2} / {a2}", c(a, b2), c(b, a2)))
        for what, x, y in rows:
            out.append((f"{a}/{b}", what, x, y, abs(x - y) / max(rel * max(abs(x), abs(y)), abs_ff)))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", nargs="?", default="build/extracted/jb_otacm.spice")
    ap.add_argument("--pair", action="append", metavar="A:B", help="a net and its twin (default: jb_otacm's)")
    ap.add_argument("--rel", type=float, default=0.10, help="relative tolerance (default 0.10)")
    ap.add_argument("--abs-ff", type=float, default=0.5, help="absolute tolerance in fF (default 0.5)")
    args = ap.parse_args(argv)
    pairs = [tuple(p.split(":", 1)) for p in args.pair] if args.pair else PAIRS
    try:
        rows = compare(read_caps(args.netlist), pairs, args.rel, args.abs_ff)
    except NetlistError as e:
        print(f"symmetry: {e}")
        return 2
    bad = [r for r in rows if r[4] > 1.0]
    for pair, what, x, y, _ in bad:
        print(f"symmetry: {pair} {what}: {x:.3f} fF against {y:.3f} fF")
    pair, what, x, y, r = max(rows, key=lambda r: r[4])
    print(f"symmetry: {args.netlist}: {len(pairs)} pairs, {len(bad)} over the tolerance; "
          f"worst {pair} {what}: {x:.3f} fF against {y:.3f} fF, {r:.2f} of the tolerance")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
