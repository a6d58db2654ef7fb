#!/usr/bin/env python3
"""The specification's two layout rules, measured by the project's own script on a drawn cell.

    python3 layout/rules.py build/layout/lna_cg.gds [--cell NAME]

1. Latch-up (LU.b): every part of an N+ area outside a well lies within 20 um of a substrate tie.
   N+ area: Activ (1/0) not under pSD (14/0) or the nSD block (7/21), outside NWell (31/0).
   Substrate tie: Activ under pSD outside NWell with at least one Cont (6/0) on it.
   The tie is grown by 20 um in steps of 0.5 um (octagons: never farther than 20 um), and what
   of the N+ area is left outside is a violation. The worst case is the largest distance from
   an N+ point (the vertices and points every 0.25 um along the edges) to the nearest tie.
2. Wide-line spacing: a line wider than W beside another shape of its layer, facing it over a
   parallel run of more than L, keeps at least S:
       Metal1             W 0.30 um  L 1 um   S 0.22 um
       Metal2 to Metal5   W 0.39 um  L 1 um   S 0.24 um
       Metal1 to Metal5   W 10 um    L 10 um  S 0.60 um
       TopMetal2          W 5 um     L 50 um  S 5 um
   The wide part of a layer is its opening by W/2 (what is left after shrinking and growing
   back by W/2 + 1 nm). The worst case is the least such spacing found within 2 S.

Prints one line a rule, `NAME = count` then its worst case, a last line `rules_violations =
N`, and exits 1 on any violation, 2 on an unreadable file, a missing cell or a layer that every
drawn cell has (Activ, pSD, Cont, Metal1, Metal2). A layer that the cell does not use (TopMetal2,
say) is said plainly: that rule had nothing to check.
"""
import argparse
import math
import sys

try:
    import klayout.db as db
except ImportError:  # inside KLayout's own interpreter
    import pya as db

# (name, layer, datatype)
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSDblock": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "pSD", "Cont", "Metal1", "Metal2")

LU_B_UM = 20.0
LU_STEP_UM = 0.5
SAMPLE_UM = 0.25

# (rule name, layers, width W, run L, space S), all in um
SPACING = [
    ("M1_wide_space", ("Metal1",), 0.30, 1.0, 0.22),
    ("Mx_wide_space", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    ("Mx_10um_space", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.60),
    ("TM2_wide_space", ("TopMetal2",), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    """The check cannot run: an unreadable file, no such cell, a required layer missing."""


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as exc:  # KLayout raises RuntimeError with the reader's message
        raise RuleError(f"{path}: cannot be read ({exc})") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path}: no cell '{cell_name}'")
        top = layout.cell(cell_name)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells; name one with --cell")
        top = tops[0]
    regions = {}
    for name, (ln, dt) in LAYERS.items():
        idx = layout.find_layer(ln, dt)
        if idx is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(top.begin_shapes_rec(idx))
            regions[name].merge()
    missing = [n for n in REQUIRED if regions[n].is_empty()]
    if missing:
        raise RuleError(f"{path}: cell {top.name} has no shape on {', '.join(missing)}")
    return layout.dbu, top.name, regions


def _points(region, step):
    """Vertices of the region's polygons and points every `step` (dbu) along their edges."""
    for poly in region.each():
        for edge in poly.each_edge():
            n = max(1, int(math.ceil(edge.length() / step)))
            for i in range(n):
                yield db.Point(edge.p1.x + (edge.p2.x - edge.p1.x) * i // n,
                               edge.p1.y + (edge.p2.y - edge.p1.y) * i // n)


def latchup(dbu, r):
    """(violations, worst distance in um or None, words) for LU.b."""
    outside = r["Activ"] - r["NWell"]
    nplus = outside - r["pSD"] - r["nSDblock"]
    ptap = (outside & r["pSD"]).interacting(r["Cont"])
    if nplus.is_empty():
        return 0, None, "no N+ area outside a well: nothing to check"
    if ptap.is_empty():
        return nplus.count(), math.inf, "N+ area outside a well and no substrate tie at all"
    grown = ptap.dup()
    steps = int(round(LU_B_UM / LU_STEP_UM))
    for _ in range(steps):
        grown = grown.sized(int(round(LU_STEP_UM / dbu)))
    far = nplus - grown
    worst = 0
    ties = list(ptap.each())
    for p in _points(nplus, int(round(SAMPLE_UM / dbu))):
        best = min(_distance(p, t) for t in ties)
        worst = max(worst, best)
    return far.count(), worst * dbu, f"{nplus.count()} N+ areas, {ptap.count()} ties"


def _distance(p, poly):
    """Euclidean distance (dbu) from point p to polygon poly (0 inside)."""
    if poly.inside(p):
        return 0.0
    return min(_seg(p, e) for e in poly.each_edge())


def _seg(p, e):
    ax, ay, bx, by = e.p1.x, e.p1.y, e.p2.x, e.p2.y
    dx, dy = bx - ax, by - ay
    if dx == 0 and dy == 0:
        return math.hypot(p.x - ax, p.y - ay)
    t = max(0.0, min(1.0, ((p.x - ax) * dx + (p.y - ay) * dy) / (dx * dx + dy * dy)))
    return math.hypot(p.x - ax - t * dx, p.y - ay - t * dy)


def spacing(dbu, r, layers, width, run, space):
    """(violations, least spacing found within 2 S in um or None, words) for one wide-line rule."""
    count, worst, used = 0, None, []
    for name in layers:
        metal = r[name]
        if metal.is_empty():
            continue
        used.append(name)
        half = int(round(width / 2 / dbu)) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        near = metal.separation_check(wide, int(round(2 * space / dbu)), False,
                                      db.Metrics.Euclidian, None,
                                      int(round(run / dbu)) + 1, None)
        for ep in near.each():
            d = ep.distance() * dbu
            if d <= 0:
                continue
            worst = d if worst is None else min(worst, d)
            if d < space - 1e-9:
                count += 1
    if not used:
        return 0, None, f"no shape on {', '.join(layers)}: nothing to check"
    return count, worst, "on " + ", ".join(used)


def main(argv=None):
    p = argparse.ArgumentParser(prog="rules.py", description=__doc__.split("\n\n")[0])
    p.add_argument("gds")
    p.add_argument("--cell", help="the cell to check (default: the only top cell)")
    a = p.parse_args(argv)
    try:
        dbu, cell, regions = load(a.gds, a.cell)
    except RuleError as exc:
        print(f"rules.py: {exc}", file=sys.stderr)
        return 2
    total = 0
    n, worst, words = latchup(dbu, regions)
    total += n
    w = "none" if worst is None else ("no tie" if math.isinf(worst) else f"{worst:.3f} um")
    print(f"lu_b_violations = {n}")
    print(f"# LU.b {cell}: farthest N+ point from a tie {w} (at most {LU_B_UM:g} um); {words}")
    for name, layers, width, run, space in SPACING:
        n, worst, words = spacing(dbu, regions, layers, width, run, space)
        total += n
        w = "none within 2 S" if worst is None else f"{worst:.3f} um"
        print(f"{name.lower()}_violations = {n}")
        print(f"# {name} {cell}: least spacing beside a line wider than {width:g} um over a run "
              f"above {run:g} um: {w} (at least {space:g} um); {words}")
    print(f"rules_violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
