"""Known-answer tests of layout/rules.py: tiny layouts built here, at test time, one clean, one
breaking each rule, and one on each side of each bound (20 um; width, run and space; current
density against width and cut count, with currents read from run logs written here)."""
import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT

import klayout.db as db  # a missing module fails the tests: .ci/run installs it

RULES = os.path.join(ROOT, "layout", "rules.py")


class Cell:
    """A one-cell layout in um with the layers every drawn cell has."""

    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.c = self.ly.create_cell("t")

    def box(self, layer, x1, y1, x2, y2):
        ln, dt = layer
        self.c.shapes(self.ly.layer(ln, dt)).insert(
            db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
        return self

    def base(self):
        # a substrate tie at the origin (Activ under pSD with a contact), Metal1 and Metal2 on it
        self.box(ACTIV, 0, 0, 2, 2).box(PSD, -0.2, -0.2, 2.2, 2.2).box(CONT, 0.5, 0.5, 0.66, 0.66)
        self.box(M1, 0, 0, 2, 2).box(M2, 0, 0, 2, 2)
        return self

    def run(self, tmp_path, name="t.gds", *args):
        path = tmp_path / name
        self.ly.write(str(path))
        return check(path, *args)


ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M5, TM2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)
VIA1 = (19, 0)


def check(path, *args):
    proc = subprocess.run([sys.executable, RULES, str(path), *map(str, args)],
                          capture_output=True, text=True, timeout=120)
    figs = {}
    for line in proc.stdout.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, sep, value = line.partition("=")
        assert sep, f"unparsed line {line!r}"
        figs[name.strip()] = int(value)
    return proc, figs


def test_clean_layout(tmp_path):
    c = Cell().base()
    c.box(ACTIV, 10, 0, 12, 2)                      # N+ 10 um from the tie
    c.box(ACTIV, 40, 0, 42, 2).box(NWELL, 38, -2, 44, 4).box(PSD, 39.5, -0.5, 42.5, 2.5)  # PMOS in a well
    c.box(M1, 10, 10, 11, 13).box(M1, 11.22, 10, 11.42, 13)   # 0.22 beside a 1 um line
    c.box(M3, 10, 20, 11, 23).box(M3, 11.24, 20, 11.44, 23)   # 0.24 beside a 1 um line
    proc, figs = c.run(tmp_path)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert figs["rules_violations"] == 0
    assert "nothing to check" in proc.stdout      # no TopMetal2: said, not passed silently
    assert "current density t: no check asked for" in proc.stdout
    assert "current_density_violations" not in figs


@pytest.mark.parametrize("far_um, expect", [(19.9, 0), (20.1, 1)])
def test_latchup_bound(tmp_path, far_um, expect):
    # an N+ area whose farthest edge lies far_um from the tie's edge (x = 2)
    c = Cell().base().box(ACTIV, 2 + far_um - 1.0, 0, 2 + far_um, 2)
    proc, figs = c.run(tmp_path)
    assert figs["lu_b_violations"] == expect, proc.stdout
    assert proc.returncode == (1 if expect else 0)
    assert f"{far_um:.3f} um" in proc.stdout     # the worst case is measured


def test_latchup_tie_needs_a_contact_and_a_well_is_no_n_plus(tmp_path):
    c = Cell()
    c.box(ACTIV, 0, 0, 2, 2).box(PSD, -0.2, -0.2, 2.2, 2.2)     # p+ with no contact: no tie
    c.box(ACTIV, 5, 0, 6, 2).box(CONT, 5.4, 0.5, 5.56, 0.66)    # N+ beside it
    c.box(M1, 0, 0, 2, 2).box(M2, 0, 0, 2, 2).box(CONT, 30, 30, 30.16, 30.16)
    proc, figs = c.run(tmp_path)
    assert figs["lu_b_violations"] >= 1 and proc.returncode == 1
    # the same N+ inside an NWell is no N+ area outside a well (an ntap): clean
    c2 = Cell().base().box(ACTIV, 30, 0, 31, 2).box(NWELL, 29, -1, 32, 3)
    proc, figs = c2.run(tmp_path, "t2.gds")
    assert figs["lu_b_violations"] == 0, proc.stdout


@pytest.mark.parametrize("layer, key, width, space, run, expect", [
    (M1, "m1_wide_space_violations", 1.0, 0.21, 3.0, 1),    # too close
    (M1, "m1_wide_space_violations", 1.0, 0.22, 3.0, 0),    # at the bound
    (M1, "m1_wide_space_violations", 0.30, 0.21, 3.0, 0),   # not wider than 0.3 um
    (M1, "m1_wide_space_violations", 0.32, 0.21, 3.0, 1),   # wider
    (M1, "m1_wide_space_violations", 1.0, 0.21, 1.0, 0),    # run not above 1 um
    (M1, "m1_wide_space_violations", 1.0, 0.21, 1.1, 1),    # run above 1 um
    (M3, "mx_wide_space_violations", 1.0, 0.23, 3.0, 1),
    (M3, "mx_wide_space_violations", 1.0, 0.24, 3.0, 0),
    (M5, "mx_wide_space_violations", 0.39, 0.23, 3.0, 0),   # not wider than 0.39 um
    (M5, "mx_wide_space_violations", 0.41, 0.23, 3.0, 1),
    (M2, "mx_10um_space_violations", 10.5, 0.5, 11.0, 1),   # 0.6 um beside a 10 um line
    (M2, "mx_10um_space_violations", 10.5, 0.6, 11.0, 0),
    (M2, "mx_10um_space_violations", 10.5, 0.5, 9.5, 0),    # run not above 10 um
    (TM2, "tm2_wide_space_violations", 6.0, 4.9, 60.0, 1),
    (TM2, "tm2_wide_space_violations", 6.0, 5.0, 60.0, 0),
    (TM2, "tm2_wide_space_violations", 6.0, 4.9, 49.0, 0),  # run not above 50 um
])
def test_wide_line_spacing(tmp_path, layer, key, width, space, run, expect):
    # a wide line (width x run) and a narrow neighbour 0.2 um wide (TopMetal2: 2 um) beside it
    narrow = 2.0 if layer == TM2 else 0.2
    c = Cell().base()
    c.box(layer, 100, 100, 100 + width, 100 + run)
    c.box(layer, 100 + width + space, 100, 100 + width + space + narrow, 100 + run)
    proc, figs = c.run(tmp_path)
    assert figs[key] == expect, proc.stdout
    assert proc.returncode == (1 if expect else 0)


def test_refusals(tmp_path):
    # an unreadable file
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout")
    proc, figs = check(bad)
    assert proc.returncode == 2 and not figs
    # a missing file
    proc, figs = check(tmp_path / "none.gds")
    assert proc.returncode == 2 and not figs
    # a required layer missing (no Metal2)
    c = Cell().box(ACTIV, 0, 0, 2, 2).box(PSD, -0.2, -0.2, 2.2, 2.2).box(CONT, 0.5, 0.5, 0.66, 0.66)
    c.box(M1, 0, 0, 2, 2)
    proc, figs = c.run(tmp_path)
    assert proc.returncode == 2 and "Metal2" in proc.stderr and not figs


# --- current density ---------------------------------------------------------------------------

def run_folder(tmp_path, corners):
    """A run folder of the ac bench as signoff writes it: spec/ac/CORNER/run.log with the op
    prints; corners maps a corner to its (op_i_m1_ma, op_i_mc_ma, op_i_vdd_ma), None leaving
    a value out."""
    folder = tmp_path / "run"
    for corner, values in corners.items():
        d = folder / "spec" / "ac" / corner
        d.mkdir(parents=True)
        lines = ["Circuit: ac bench", "Doing analysis at TEMP = 27.000000"]
        for name, v in zip(("op_i_m1_ma", "op_i_mc_ma", "op_i_vdd_ma"), values):
            if v is not None:
                lines.append(f"{name} = {v:.10e}")
        (d / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def routes_file(tmp_path, *routes):
    path = tmp_path / "t.routes.json"
    path.write_text(json.dumps({"cell": "t", "routes": list(routes)}))
    return path


def metal(name, layer, cut, current="m1", share=1.0):
    return {"name": name, "layer": layer, "cut": cut, "current": current, "share": share}


def cut_route(name, layer, box, current="m1", share=1.0):
    return {"name": name, "layer": layer, "box": box, "current": current, "share": share}


ONE_CORNER = {"tt": (2.5, 0.5, 4.0)}              # m1 2.5 mA, mc 0.5 mA, aux 1.0 mA


@pytest.mark.parametrize("width, expect", [(1.0, 1), (1.5, 0)])
def test_density_metal2_width(tmp_path, width, expect):
    # 2.5 mA on Metal2: 2 mA/um allows 2.0 mA on 1 um, 3.0 mA on 1.5 um
    c = Cell().base().box(M2, 10, 10, 10 + width, 20)
    routes = routes_file(tmp_path, metal("bus", "Metal2", [9.5, 15, 12, 15]))
    proc, figs = c.run(tmp_path, "t.gds", "--routes", routes,
                       "--currents", run_folder(tmp_path, ONE_CORNER))
    assert figs["current_density_violations"] == expect, proc.stdout + proc.stderr
    assert figs["rules_violations"] == expect
    assert proc.returncode == (1 if expect else 0)
    assert f"width {width:.3f} um" in proc.stdout and "2.500 mA" in proc.stdout
    assert f"limit {2 * width:.3f} mA" in proc.stdout


def test_density_metal1_narrow_cap(tmp_path):
    # 0.3 um of Metal1 is narrower than 0.36 um: 0.36 mA allowed, not 0.3 mA; 0.4 mA fails
    c = Cell().base().box(M1, 10, 10, 10.3, 20)
    routes = routes_file(tmp_path, metal("strap", "Metal1", [9.8, 15, 10.5, 15], share=0.16))
    proc, figs = c.run(tmp_path, "t.gds", "--routes", routes,
                       "--currents", run_folder(tmp_path, ONE_CORNER))
    assert figs["current_density_violations"] == 1, proc.stdout + proc.stderr
    assert "width 0.300 um, 0.400 mA" in proc.stdout and "limit 0.360 mA" in proc.stdout
    assert proc.returncode == 1


@pytest.mark.parametrize("m1, expect", [(2.0, 1), (1.2, 0)])
def test_density_via1_array(tmp_path, m1, expect):
    # four Via1 cuts at 0.4 mA each: 2.0 mA (0.5 a cut) fails, 1.2 mA (0.3 a cut) passes
    c = Cell().base().box(M1, 10, 10, 11, 11).box(M2, 10, 10, 11, 11)
    for x in (10.2, 10.61):
        for y in (10.2, 10.61):
            c.box(VIA1, x, y, x + 0.19, y + 0.19)
    c.box(VIA1, 13, 10.2, 13.19, 10.39)             # a cut outside the box: not counted
    routes = routes_file(tmp_path, cut_route("via array", "Via1", [9.9, 9.9, 11.1, 11.1]))
    proc, figs = c.run(tmp_path, "t.gds", "--routes", routes,
                       "--currents", run_folder(tmp_path, {"tt": (m1, 0.1, m1 + 0.2)}))
    assert figs["current_density_violations"] == expect, proc.stdout + proc.stderr
    assert f"4 cuts ({m1 / 4:.3f} mA a cut, 0.4 allowed)" in proc.stdout
    assert proc.returncode == (1 if expect else 0)


@pytest.mark.parametrize("m1, expect", [(3.2, 0), (3.4, 1)])
def test_density_bar_contact(tmp_path, m1, expect):
    # a 3.86 x 0.16 um contact bar (the kit's rppd head) counts as the 11 minimum contacts
    # (0.16 um, 0.18 um apart) that fit along it: 3.3 mA allowed at 0.3 mA each
    c = Cell().base().box(M1, 30, 30, 34.2, 30.5)
    c.box(CONT, 30.1, 30.17, 33.96, 30.33)
    routes = routes_file(tmp_path, cut_route("bar", "Cont", [29.9, 29.9, 34.3, 30.6]))
    proc, figs = c.run(tmp_path, "t.gds", "--routes", routes,
                       "--currents", run_folder(tmp_path, {"tt": (m1, 0.1, m1 + 0.2)}))
    assert figs["current_density_violations"] == expect, proc.stdout + proc.stderr
    assert f"11 cuts in 1 shapes ({m1 / 11:.3f} mA a cut, 0.3 allowed)" in proc.stdout


@pytest.mark.parametrize("share, expect", [(0.5, 0), (0.6, 1)])
def test_density_list_of_currents_with_share(tmp_path, share, expect):
    # m1 2.5 + aux (4.0 - 2.5 - 0.5 = 1.0) = 3.5 mA; a share of 0.5 is 1.75 mA, of 0.6 2.1 mA,
    # against 2.0 mA on 1 um of Metal2
    c = Cell().base().box(M2, 10, 10, 11, 20)
    routes = routes_file(tmp_path, metal("rail", "Metal2", [9.5, 15, 11.5, 15],
                                         current=["m1", "aux"], share=share))
    proc, figs = c.run(tmp_path, "t.gds", "--routes", routes,
                       "--currents", run_folder(tmp_path, ONE_CORNER))
    assert figs["current_density_violations"] == expect, proc.stdout + proc.stderr
    assert f"{3.5 * share:.3f} mA (m1+aux x {share:g})" in proc.stdout
    assert "aux = 1.0000 mA" in proc.stdout


def test_density_largest_over_corners(tmp_path):
    # two corners: m1 is largest at ff (2.5 mA: fails on 1 um of Metal2), mc at tt
    c = Cell().base().box(M2, 10, 10, 11, 20)
    routes = routes_file(tmp_path, metal("bus", "Metal2", [9.5, 15, 11.5, 15]))
    folder = run_folder(tmp_path, {"tt": (1.5, 0.9, 4.0), "ff": (2.5, 0.5, 4.0)})
    proc, figs = c.run(tmp_path, "t.gds", "--routes", routes, "--currents", folder)
    assert figs["current_density_violations"] == 1, proc.stdout + proc.stderr
    assert "m1 = 2.5000 mA (spec/ac/ff/run.log)" in proc.stdout
    assert "mc = 0.9000 mA (spec/ac/tt/run.log)" in proc.stdout
    assert "aux = 1.6000 mA (spec/ac/tt/run.log)" in proc.stdout
    # the same at ff alone passes on 1.5 um
    c2 = Cell().base().box(M2, 10, 10, 11.5, 20)
    proc, figs = c2.run(tmp_path, "t2.gds", "--routes", routes, "--currents", folder)
    assert figs["current_density_violations"] == 0 and proc.returncode == 0, proc.stdout


def test_density_refusals(tmp_path):
    c = Cell().base().box(M2, 10, 10, 11, 20)
    gds = tmp_path / "t.gds"
    c.ly.write(str(gds))
    good = run_folder(tmp_path, ONE_CORNER)
    # a cut segment that misses its layer: the route list is wrong, the check cannot run
    miss = routes_file(tmp_path, metal("lost bus", "Metal2", [20, 15, 21, 15]))
    proc, figs = check(gds, "--routes", miss, "--currents", good)
    assert proc.returncode == 2 and "lost bus" in proc.stderr and not figs
    # a box holding no cut
    nocut = routes_file(tmp_path, cut_route("no vias", "Via1", [20, 20, 21, 21]))
    proc, figs = check(gds, "--routes", nocut, "--currents", good)
    assert proc.returncode == 2 and "no vias" in proc.stderr and not figs
    # a run log without op_i_mc_ma
    routes = routes_file(tmp_path, metal("bus", "Metal2", [9.5, 15, 11.5, 15]))
    (tmp_path / "half").mkdir()
    bad = run_folder(tmp_path / "half", {"tt": (2.0, None, 4.0)})
    proc, figs = check(gds, "--routes", routes, "--currents", bad)
    assert proc.returncode == 2 and "op_i_mc_ma" in proc.stderr and not figs
    # a value that is no number
    (tmp_path / "nan").mkdir()
    nan = run_folder(tmp_path / "nan", ONE_CORNER)
    log = nan / "spec" / "ac" / "tt" / "run.log"
    log.write_text(log.read_text().replace("op_i_m1_ma = 2.5000000000e+00", "op_i_m1_ma = nan"))
    proc, figs = check(gds, "--routes", routes, "--currents", nan)
    assert proc.returncode == 2 and "op_i_m1_ma" in proc.stderr and not figs
    # no run log at all
    (tmp_path / "empty").mkdir()
    proc, figs = check(gds, "--routes", routes, "--currents", tmp_path / "empty")
    assert proc.returncode == 2 and "no run.log" in proc.stderr and not figs
    # --routes without --currents, and --currents without --routes
    proc, figs = check(gds, "--routes", routes)
    assert proc.returncode == 2 and "together" in proc.stderr and not figs
    proc, figs = check(gds, "--currents", good)
    assert proc.returncode == 2 and "together" in proc.stderr and not figs
