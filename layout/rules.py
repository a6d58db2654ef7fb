#!/usr/bin/env python3
"""The specification's two layout rules and the kit's current densities (design review T7),
measured by the project's own script on a drawn cell.

    python3 layout/rules.py build/layout/lna_cg.gds [--cell NAME]
        [--routes build/layout/lna_cg.routes.json --currents RUN_FOLDER]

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

3. Current density (the kit's process specification, Maximum Current Densities, 11 years at
   105 C), asked for with --routes and --currents together. The route list (written by the
   cell's layout script) names every DC route: a metal route by a cut segment drawn across it,
   a cut layer by a box around its cuts, the current it carries ("m1", "mc", "aux" or a list of
   them, added) and the share of that current through it. A metal route's width is the length
   of its cut segment inside the merged shapes of its layer; its limit is width x density:
       Metal1             1 mA/um, but 0.36 mA for a line narrower than 0.36 um
       Metal2 to Metal5   2 mA/um, but 0.6 mA for a line narrower than 0.3 um
       TopMetal1          15 mA/um
       TopMetal2          16 mA/um
   A cut route's cuts are those of its layer lying inside its box; each carries share x I / n
   against Cont 0.3 mA, Via1 to Via4 0.4 mA, TopVia1 1.4 mA a cut. A cut longer than the
   minimum (the bar contact of the kit's rppd heads) counts as the minimum cuts at minimum pitch
   that fit along it (a 3.86 x 0.16 um contact bar: 11 contacts).
   The currents are read, never typed in, from a run of the ac bench: every run.log below the
   folder --currents that prints its op currents (op_i_m1_ma, op_i_mc_ma, op_i_vdd_ma; one log
   a corner). m1 = op_i_m1_ma, mc = op_i_mc_ma, aux = op_i_vdd_ma - m1 - mc (an upper bound on
   the current-reuse stack's current: it includes lna_bias's branches), each the largest over
   the logs. The worst case is the route with the largest ratio of current to limit.

Prints one line a rule, `NAME = count` then its worst case, a last line `rules_violations =
N`, and exits 1 on any violation, 2 on an unreadable file, a missing cell or a layer that every
drawn cell has (Activ, pSD, Cont, Metal1, Metal2). A layer that the cell does not use (TopMetal2,
say) is said plainly: that rule had nothing to check. Without --routes and --currents it says
on one line that no current-density check was asked for. The current-density check also exits
2 when it cannot run: only one of --routes and --currents, no run.log with the op currents, a
log missing one of them or holding a non-number, an unreadable or malformed route list, a cut
segment that crosses no shape (or more than one) of its layer, a box with no cut in it.
"""
import argparse
import json
import math
import os
import re
import sys

try:
    import klayout.db as db
except ImportError:  # inside KLayout's own interpreter
    import pya as db

# (name, layer, datatype)
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSDblock": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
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

# Current density: metal (mA/um, and the cap below a narrow width: (width um, mA)); cuts (mA a cut)
METAL_DENSITY = {
    "Metal1": (1.0, (0.36, 0.36)),
    "Metal2": (2.0, (0.30, 0.60)), "Metal3": (2.0, (0.30, 0.60)),
    "Metal4": (2.0, (0.30, 0.60)), "Metal5": (2.0, (0.30, 0.60)),
    "TopMetal1": (15.0, None), "TopMetal2": (16.0, None),
}
CUT_LIMIT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
# the kit's minimum cut size and spacing (layout rules Cnt.a/b, V1.a/b, Vn.a/b, TV1.a/b), um
CUT_PITCH = {"Cont": (0.16, 0.18), "Via1": (0.19, 0.22), "Via2": (0.19, 0.22), "Via3": (0.19, 0.22),
             "Via4": (0.19, 0.22), "TopVia1": (0.42, 0.42)}
CURRENTS = ("m1", "mc", "aux")
OP_PRINTS = ("op_i_m1_ma", "op_i_mc_ma", "op_i_vdd_ma")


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


def cut_equivalent(layer, bbox, dbu):
    """How many of the layer's minimum cuts a cut shape counts for: 1 for a minimum square cut;
    for a longer one (the kit's rppd heads draw one bar contact) the number of minimum cuts at
    minimum pitch that fit in it, along each side, which never counts more than its area holds."""
    size, space = CUT_PITCH[layer]
    along = lambda side: max(1, int(math.floor((side * dbu + space) / (size + space) + 1e-6)))
    return along(bbox.width()) * along(bbox.height())


def metal_limit(layer, width):
    """The largest current (mA) that a line of `layer`, `width` um wide, may carry."""
    density, narrow = METAL_DENSITY[layer]
    if narrow and width < narrow[0]:
        return narrow[1]
    return density * width


def read_currents(folder):
    """({"m1": (mA, log), "mc": ..., "aux": ...}, n logs, n logs without op prints): the largest
    of each current over the run.log files below `folder` that print the ac bench's op currents."""
    if not os.path.isdir(folder):
        raise RuleError(f"--currents {folder}: no such folder")
    logs = []
    for root, dirs, files in os.walk(folder):
        dirs.sort()
        if "run.log" in files:
            logs.append(os.path.join(root, "run.log"))
    best, used, other = {}, 0, 0
    pattern = re.compile(r"^\s*(" + "|".join(OP_PRINTS) + r")\s*=\s*(\S+)\s*$")
    for log in logs:
        try:
            with open(log, errors="replace") as f:
                text = f.read()
        except OSError as exc:
            raise RuleError(f"{log}: cannot be read ({exc})") from None
        found = {}
        for line in text.splitlines():
            m = pattern.match(line)
            if not m:
                continue
            try:
                v = float(m.group(2))
            except ValueError:
                v = math.nan
            if not math.isfinite(v) or v < 0:
                raise RuleError(f"{log}: {m.group(1)} = {m.group(2)} is no current in mA")
            found[m.group(1)] = max(v, found.get(m.group(1), v))
        if not found:
            other += 1                      # another bench's log: no op currents printed
            continue
        missing = [n for n in OP_PRINTS if n not in found]
        if missing:
            raise RuleError(f"{log}: prints no {', '.join(missing)} (the ac bench's op currents)")
        m1, mc, vdd = (found[n] for n in OP_PRINTS)
        for name, v in (("m1", m1), ("mc", mc), ("aux", vdd - m1 - mc)):
            if v < 0:
                raise RuleError(f"{log}: aux = op_i_vdd_ma - m1 - mc = {v:.4g} mA is below zero")
            if name not in best or v > best[name][0]:
                best[name] = (v, log)
        used += 1
    if not used:
        raise RuleError(f"--currents {folder}: no run.log below it prints the ac bench's op "
                        f"currents ({', '.join(OP_PRINTS)}); {len(logs)} run.log files found")
    return best, used, other


def read_routes(path, cell):
    """The route list, checked for form: [(name, layer, cut or None, box or None, currents, share)]."""
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, ValueError) as exc:
        raise RuleError(f"--routes {path}: cannot be read ({exc})") from None
    if not isinstance(data, dict) or not isinstance(data.get("routes"), list) or not data["routes"]:
        raise RuleError(f"--routes {path}: no list of routes")
    if data.get("cell") not in (None, cell):
        raise RuleError(f"--routes {path}: for cell {data.get('cell')}, not {cell}")
    out = []
    for i, r in enumerate(data["routes"]):
        name = r.get("name") if isinstance(r, dict) else None
        where = f"--routes {path}: route {i + 1} ({name or 'no name'})"
        if not isinstance(r, dict) or not isinstance(name, str) or not name:
            raise RuleError(f"{where}: has no name")
        layer = r.get("layer")
        if layer in METAL_DENSITY:
            key = "cut"
        elif layer in CUT_LIMIT:
            key = "box"
        else:
            raise RuleError(f"{where}: layer {layer!r} is neither a metal nor a cut layer of the "
                            f"current-density rule")
        coords = r.get(key)
        if (not isinstance(coords, list) or len(coords) != 4
                or not all(isinstance(v, (int, float)) for v in coords)):
            raise RuleError(f"{where}: a {layer} route needs \"{key}\": [x1, y1, x2, y2] in um")
        cur = r.get("current")
        cur = [cur] if isinstance(cur, str) else cur
        if not isinstance(cur, list) or not cur or any(c not in CURRENTS for c in cur):
            raise RuleError(f"{where}: current {r.get('current')!r} is not one of "
                            f"{', '.join(CURRENTS)} or a list of them")
        share = r.get("share", 1.0)
        if not isinstance(share, (int, float)) or not 0 < share <= 1:
            raise RuleError(f"{where}: share {share!r} is not in (0, 1]")
        out.append((name, layer, coords if key == "cut" else None,
                    coords if key == "box" else None, cur, float(share)))
    return out


def current_density(dbu, r, routes, currents):
    """(violations, worst route's words, one line a route): rule 3 on every route of the list."""
    lines, count, worst = [], 0, None
    for name, layer, cut, box, cur, share in routes:
        amps = share * sum(currents[c][0] for c in cur)
        what = "+".join(cur) + ("" if share == 1 else f" x {share:.4g}")
        if cut is not None:
            seg = db.Edges([db.Edge(*(int(round(v / dbu)) for v in cut))])
            inside = (seg & r[layer]).merged()
            pieces = inside.count()
            if pieces == 0:
                raise RuleError(f"route '{name}': its cut segment crosses no {layer}")
            if pieces > 1:
                raise RuleError(f"route '{name}': its cut segment crosses {pieces} separate "
                                f"pieces of {layer}; a cut crosses one route only")
            width = sum(e.length() for e in inside.each()) * dbu
            limit = metal_limit(layer, width)
            size = f"width {width:.3f} um"
        else:
            b = db.Box(*(int(round(v / dbu)) for v in box))
            found = r[layer].inside(db.Region(b))
            if found.count() == 0:
                raise RuleError(f"route '{name}': no {layer} cut lies inside its box")
            n = sum(cut_equivalent(layer, poly.bbox(), dbu) for poly in found.each())
            limit = n * CUT_LIMIT[layer]
            bars = "" if n == found.count() else f" in {found.count()} shapes"
            size = f"{n} cuts{bars} ({amps / n:.3f} mA a cut, {CUT_LIMIT[layer]:g} allowed)"
        bad = amps > limit + 1e-9
        count += bad
        ratio = amps / limit
        if worst is None or ratio > worst[0]:
            worst = (ratio, name)
        lines.append(f"# current density {'VIOLATION' if bad else 'ok'}: {name}: {layer}, {size}, "
                     f"{amps:.3f} mA ({what}), limit {limit:.3f} mA")
    return count, worst, lines


def main(argv=None):
    p = argparse.ArgumentParser(prog="rules.py", description=__doc__.split("\n\n")[0])
    p.add_argument("gds")
    p.add_argument("--cell", help="the cell to check (default: the only top cell)")
    p.add_argument("--routes", help="the cell's DC route list (JSON, from its layout script)")
    p.add_argument("--currents", help="a run folder of the ac bench (its run.log files)")
    a = p.parse_args(argv)
    if (a.routes is None) != (a.currents is None):
        print("rules.py: --routes and --currents come together (the current-density check "
              "needs both)", file=sys.stderr)
        return 2
    try:
        dbu, cell, regions = load(a.gds, a.cell)
        cd = None
        if a.routes is not None:
            currents, used, other = read_currents(a.currents)
            routes = read_routes(a.routes, cell)
            cd = current_density(dbu, regions, routes, currents)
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
    if cd is None:
        print(f"# current density {cell}: no check asked for (no --routes and --currents)")
    else:
        n, worst, lines = cd
        total += n
        print(f"# currents from {a.currents} ({used} run.log with the ac bench's op currents"
              + (f", {other} without them, not read" if other else "") + "), largest of each:")
        for c in CURRENTS:
            v, log = currents[c]
            print(f"#   {c} = {v:.4f} mA ({os.path.relpath(log, a.currents)})")
        print(f"current_density_violations = {n}")
        print(f"# current density {cell}: {len(lines)} routes; worst {worst[1]!r} at "
              f"{100 * worst[0]:.0f} % of its limit")
        for line in lines:
            print(line)
    print(f"rules_violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
