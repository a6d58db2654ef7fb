"""Known-answer tests of layout/rules.py: tiny layouts built here, at test time, one clean, one
breaking each rule, and one on each side of each bound (20 um; width, run and space)."""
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

    def run(self, tmp_path, name="t.gds"):
        path = tmp_path / name
        self.ly.write(str(path))
        return check(path)


ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M5, TM2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)


def check(path):
    proc = subprocess.run([sys.executable, RULES, str(path)], capture_output=True, text=True,
                          timeout=120)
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
