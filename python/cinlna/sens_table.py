#!/usr/bin/env python3
"""Sensitivity tables of the datasheet's Integrator's conditions from `signoff sim` run folders.

    python3 python/cinlna/sens_table.py RUN [RUN ...] --ref REFRUN [--worst]

Each RUN is a folder of `signoff sim signoff/cinlna.toml ac noise ... --out RUN`, one point a
folder under RUN/spec/ac/ and RUN/spec/noise/ (the corner, then any --at values, as signoff names
them: tt_ls_l_3.6n). For every point it prints S11 (worst over 2.4-5 GHz and at 4 GHz), the
voltage gain (least over the band and at 4 GHz) and NF (worst over the band and at 4 GHz), and
each one's change from the reference run's point at the same corner (REFRUN: the same benches
with the values of the design). The band figures and the gain at 4 GHz are the ones the ac and
noise benches printed (their post.log); S11 at 4 GHz, which the ac bench does not print, comes
from its ac.dat by measure.py's own conversion and interpolation. --worst prints, for each corner
instead, the worst of each figure over all the run's points and the point that gave it.
A missing folder, log or figure exits non-zero with a message.
"""
import argparse
import os
import re
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from cinlna.measure import TableError, read_table, s11_gain_db, value_at  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot_lo", "ff_hot_hi", "ss_bcs_hot"]
# (figure, how it is worst: +1 the largest, -1 the smallest)
FIGURES = [("s11_max_db", 1), ("s11_4g_db", 1), ("gain_min_db", -1), ("gain_4g_db", -1),
           ("nf_max_db", 1), ("nf_4g_db", 1)]
HEAD = ["S11 max", "S11 4 GHz", "gain min", "gain 4 GHz", "NF max", "NF 4 GHz"]


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class SensError(Exception):
    pass


def printed(path):
    try:
        text = open(path).read()
    except FileNotFoundError:
        raise SensError(f"{path}: no such file") from None
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def point_figures(run, point):
    ac, noise = (os.path.join(run, "spec", b, point) for b in ("ac", "noise"))
    fig = printed(os.path.join(ac, "post.log")) | printed(os.path.join(noise, "post.log"))
    try:
        table = read_table(os.path.join(ac, "ac.dat"))
        s11_db, _ = s11_gain_db(table)
        fig["s11_4g_db"] = value_at(table, s11_db, 4.0e9)
    except TableError as exc:
        raise SensError(str(exc)) from None
    missing = [n for n, _ in FIGURES if n not in fig]
    if missing:
        raise SensError(f"{run} {point}: no {', '.join(missing)}")
    return fig


def split(point):
    """The corner and the --at part of a point's folder name."""
    for c in sorted(CORNERS, key=len, reverse=True):
        if point == c or point.startswith(c + "_"):
            rest = point[len(c) + 1:]
            # each --at value: NAME_VALUE with NAME two words (ls_l, ll_cp), as this project names them
            return c, " ".join(re.sub(r"^([a-z]+_[a-z]+)_", r"\1=", m[0])
                               for m in re.finditer(r"[a-z]+_[a-z]+_[-+0-9.]+[a-z]*", rest))
    raise SensError(f"point {point}: no known corner")


def points(run):
    folder = os.path.join(run, "spec", "ac")
    if not os.path.isdir(folder):
        raise SensError(f"{folder}: no such folder (a signoff sim run of the ac bench?)")
    def key(point):
        c, at = split(point)
        nums = [float(m[1]) * SCALE.get(m[2], 1.0) for m in re.finditer(r"=(-?[\d.]+)([a-z]?)", at)]
        return CORNERS.index(c), at.split("=")[0], nums
    return sorted(os.listdir(folder), key=key)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    p.add_argument("runs", nargs="+")
    p.add_argument("--ref", required=True, help="the run with the design's values")
    p.add_argument("--worst", action="store_true", help="per corner, the worst over the points")
    a = p.parse_args(argv)
    out = []
    print_ = out.append
    try:
        ref = {split(pt)[0]: point_figures(a.ref, pt) for pt in points(a.ref)}
        if a.worst:
            print_("| corner | " + " | ".join(HEAD) + " |")
            print_("|---" * (len(HEAD) + 1) + "|")
            for run in a.runs:
                by_corner = {}
                for pt in points(run):
                    c, at = split(pt)
                    by_corner.setdefault(c, []).append((at, point_figures(run, pt)))
                for c in [c for c in CORNERS if c in by_corner]:
                    cells = []
                    for name, sign in FIGURES:
                        at, fig = max(by_corner[c], key=lambda x: sign * x[1][name])
                        cells.append(f"{fig[name]:.2f} ({at or 'design values'})")
                    print_(f"| {c} | " + " | ".join(cells) + " |")
            print("\n".join(out))
            return 0
        print_("| corner | values | " + " | ".join(HEAD) + " |")
        print_("|---" * (len(HEAD) + 2) + "|")
        for run in a.runs:
            for pt in points(run):
                c, at = split(pt)
                if c not in ref:
                    raise SensError(f"{a.ref}: no point at {c} to compare {pt} with")
                fig = point_figures(run, pt)
                cells = [f"{fig[n]:.2f} ({fig[n] - ref[c][n]:+.2f})" for n, _ in FIGURES]
                print_(f"| {c} | {at or os.path.basename(os.path.normpath(run))} | "
                      + " | ".join(cells) + " |")
    except SensError as exc:
        sys.stderr.write(f"sens_table.py: {exc}\n")
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
