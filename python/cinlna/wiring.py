#!/usr/bin/env python3
"""Wiring capacitance per net of an extracted cell, against the wiring budget (docs/layout.md,
"Wiring budget per RF net").

    python3 python/cinlna/wiring.py build/extracted/lna_nc.spice [--pairs NET ...]

Reads the capacitors of the netlist that `signoff extract CONFIG CELL` writes (Magic's wiring
capacitors, named C...; the devices' own capacitance is in their models, not here) and prints,
for each net, the sum of every capacitor that touches it (to the substrate and to other nets) as
`wiring_NET_ff = value`, then the budgeted nets beside their budget. A coupling capacitor counts
on both of its nets. Exits non-zero on a missing or unreadable netlist or one with no capacitor.
"""
import argparse
import collections
import re
import sys

# docs/layout.md, "Wiring budget per RF net" (fF; bottom plates included where the table says)
BUDGET = {"rfin": 30, "d": 20, "gn": 30, "gp": 50, "gc": 15, "xa": 40, "out": 40}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"not a capacitance: {text}")
    unit = m.group(2).lower()
    if unit.startswith("meg"):
        return float(m.group(1)) * 1e6
    return float(m.group(1)) * SCALE.get(unit[:1], 1.0)


def read(path):
    """{(net, net): farads} of the wiring capacitors in the first subcircuit of the netlist."""
    text = open(path).read().replace("\n+", " ")
    pairs = collections.defaultdict(float)
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc" or len(words) < 4:
            continue
        pairs[tuple(sorted(words[1:3]))] += value(words[3])
    if not pairs:
        raise ValueError(f"{path} holds no capacitor: not an extraction with parasitics")
    return pairs


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("--pairs", nargs="*", default=[], help="also list the couplings of these nets")
    args = ap.parse_args()
    try:
        pairs = read(args.netlist)
    except (OSError, ValueError) as err:
        print(f"wiring: {err}", file=sys.stderr)
        return 1
    per_net = collections.defaultdict(float)
    for (a, b), c in pairs.items():
        per_net[a] += c
        per_net[b] += c
    print(f"wiring_total_ff = {sum(pairs.values()) * 1e15:.2f}")
    for net, c in sorted(per_net.items(), key=lambda kv: -kv[1]):
        print(f"wiring_{net}_ff = {c * 1e15:.2f}")
    print("budgeted nets (fF): " + ", ".join(
        f"{net} {per_net.get(net, 0.0) * 1e15:.1f} of {cap}" for net, cap in BUDGET.items() if net in per_net))
    for net in args.pairs:
        near = sorted(((b if a == net else a, c) for (a, b), c in pairs.items() if net in (a, b)), key=lambda kv: -kv[1])
        print(f"{net}: " + ", ".join(f"{other} {c * 1e15:.1f}" for other, c in near if c >= 0.3e-15))
    return 0


if __name__ == "__main__":
    sys.exit(main())
