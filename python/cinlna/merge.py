#!/usr/bin/env python3
"""Merge the extraction's duplicate fingers into one instance with m = N.

Magic writes every finger of a multi-finger device as its own instance: lna_nc's extracted
netlist has 482 MOS instances of which 28 are distinct, lna_cg's 84 of 8 (design review T1).
Within each subcircuit, instances of a MOS model that are the same to the letter after their
name (the same nodes in the same order, the same model, the same parameters) are one device
drawn N times, and `X1 d g s b model ... m=N` is that device: the matrix has the same nodes,
each instance's stamp is N times one finger's, so every analysis gives the same answer at a
fraction of the cost. Anything that differs in one node (a finger with drain and source swapped
is not merged) or one parameter (the end fingers' larger junctions) stays its own instance.

A mismatch sample must keep every finger apart: copies made with m share one mismatch draw.
With --header naming the corner's model header, the netlist is copied unchanged when the header
loads a mismatch library (a `.lib ... *_mismatch` section), and the copy says so.

    merge.py IN OUT [--header HEADER]

Writes OUT, and one line on stdout: how many instances became how many, or why none were merged.
"""
import os
import re
import sys
from collections import OrderedDict

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from cinlna.measure import OneLineParser  # noqa: E402

# The models whose fingers the extraction writes one by one, and which take m (the kit's
# sg13_lv/hv MOS subcircuits declare m=1 and pass it to the device).
MERGEABLE = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
MISMATCH_LIB = re.compile(r"^\s*\.lib\s+\S+\s+\S*_mismatch\b", re.IGNORECASE | re.MULTILINE)


class MergeError(Exception):
    pass


def logical_lines(text):
    """The netlist's lines with '+' continuations joined to the line they continue."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise MergeError("a continuation line opens the netlist")
            out[-1] = out[-1] + " " + raw[1:].strip()
        else:
            out.append(raw)
    return out


def instance_key(line):
    """(name, body, m) for a mergeable MOS instance line, else None.

    body is everything after the name with any m= taken out; m is the line's own m (1 if none).
    """
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx":
        return None
    # X name, four nodes, model, parameters
    model = words[5]
    if model.lower() not in MERGEABLE or "=" in model:
        return None
    m = 1
    rest = []
    for w in words[1:]:
        if re.match(r"^m=", w, re.IGNORECASE):
            try:
                m = int(w.split("=", 1)[1])
            except ValueError as e:
                raise MergeError(f"m is not a whole number on: {line}") from e
            continue
        rest.append(w)
    return words[0], " ".join(rest), m


def merge(text):
    """The merged netlist as text, with the counts."""
    lines = logical_lines(text)
    out = []
    before = 0
    scope = None
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if scope is not None:
                raise MergeError(f"a .subckt inside a .subckt: {line}")
            scope = OrderedDict()
            out.append(line)
            continue
        if low.startswith(".ends"):
            if scope is None:
                raise MergeError(f".ends with no .subckt: {line}")
            scope = None
            out.append(line)
            continue
        key = instance_key(line)
        if key is None:
            out.append(line)
            continue
        before += 1
        name, body, m = key
        if scope is None:          # a top-level instance: taken as it is
            out.append([name, body, m])
            continue
        if body in scope:
            scope[body][2] += m
            continue
        entry = [name, body, m]
        scope[body] = entry
        out.append(entry)
    if scope is not None:
        raise MergeError("the netlist ends inside a .subckt")
    after = sum(1 for x in out if isinstance(x, list))
    text_out = []
    for x in out:
        if isinstance(x, list):
            name, body, m = x
            text_out.append(f"{name} {body}" + (f" m={m}" if m != 1 else ""))
        else:
            text_out.append(x)
    return "\n".join(text_out) + "\n", before, after


def main(argv=None):
    ap = OneLineParser(prog="merge.py", description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("out")
    ap.add_argument("--header", help="the corner's model header: no merge when it loads a mismatch library")
    a = ap.parse_args(argv)
    try:
        with open(a.netlist) as f:
            text = f.read()
        if a.header:
            with open(a.header) as f:
                header = f.read()
            if MISMATCH_LIB.search(header):
                with open(a.out, "w") as f:
                    f.write("* merge.py: not merged, the header loads a mismatch library "
                            "(every finger keeps its own draw)\n" + text)
                print(f"merge.py: {a.netlist}: not merged (mismatch sample)")
                return 0
        merged, before, after = merge(text)
    except (OSError, MergeError) as e:
        print(f"merge.py: {e}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge.py: {a.netlist} holds no MOS instance", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(f"* generated by python/cinlna/merge.py from {a.netlist}: exact duplicate MOS "
                f"instances merged with m=N ({before} -> {after})\n" + merged)
    print(f"merge.py: {before} MOS instances -> {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
