#!/usr/bin/env python3
"""Gain that each net's extracted wiring costs: a design aid for the drawn cells.

    signoff sim signoff/cinlna.toml ac --corner tt --samples 0
    python3 python/cinlna/wiring_cost.py build/signoff/cinlna.sim.ac lna_nc xa out gc d

Takes the ac bench's run at tt as `signoff sim` left it (RUN/spec/ac/tt: run.sp and cells.spice,
RUN/spice/.spiceinit), reruns its deck in a scratch folder under RUN with the wiring capacitors of
CELL removed, all of them and then those touching one net at a time, and prints the voltage gain
at 4 and 5 GHz that each removal gives back (`cost_NET_4g_db = ...`). Exits non-zero when ngspice
fails or prints no gain.
"""
import os
import re
import shutil
import subprocess
import sys

MEAS = ("let gdb = db(v(out)/v(rfin))\nmeas ac g4 find gdb at=4e9\nmeas ac g5 find gdb at=5e9\n")


def gains(folder, cells):
    open(os.path.join(folder, "cells.spice"), "w").write(cells)
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^(g[45])\s*=\s*(\S+)", out, re.M))
    if set(found) != {"g4", "g5"}:
        raise RuntimeError("ngspice printed no gain; see " + folder)
    return float(found["g4"]), float(found["g5"])


def main():
    if len(sys.argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    run, cell, nets = sys.argv[1], sys.argv[2], sys.argv[3:]
    src = os.path.join(run, "spec", "ac", "tt")
    work = os.path.join(run, "wiring_cost")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    shutil.copy(os.path.join(run, "spice", ".spiceinit"), work)
    deck = open(os.path.join(src, "run.sp")).read()
    if "wrdata ac.dat" not in deck:
        print(f"wiring_cost: {src}/run.sp is not the ac bench's deck", file=sys.stderr)
        return 1
    open(os.path.join(work, "run.sp"), "w").write(re.sub(r"(?m)^(wrdata ac\.dat.*)$", r"\1\n" + MEAS, deck, count=1))
    cells = open(os.path.join(src, "cells.spice")).read()
    start = cells.find(f".subckt {cell} ")
    if start < 0:
        print(f"wiring_cost: no subcircuit {cell} in {src}/cells.spice", file=sys.stderr)
        return 1
    end = cells.index(".ends", start)
    body = cells[start:end].split("\n")
    if not any(re.match(r"^C", line) for line in body):
        print(f"wiring_cost: {cell} has no wiring capacitor: is it the extraction?", file=sys.stderr)
        return 1

    def without(drop):
        kept = [line for line in body if not (re.match(r"^C", line) and drop(line.split()[1:3]))]
        return cells[:start] + "\n".join(kept) + cells[end:]

    try:
        base = gains(work, cells)
        print(f"gain_4g_db = {base[0]:.3f}\ngain_5g_db = {base[1]:.3f}")
        bare = gains(work, without(lambda pins: True))
        print(f"cost_all_4g_db = {bare[0] - base[0]:.3f}\ncost_all_5g_db = {bare[1] - base[1]:.3f}")
        for net in nets:
            g = gains(work, without(lambda pins: net in pins))
            print(f"cost_{net}_4g_db = {g[0] - base[0]:.3f}\ncost_{net}_5g_db = {g[1] - base[1]:.3f}")
    except RuntimeError as err:
        print(f"wiring_cost: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
