#!/usr/bin/env python3
"""Figures of the LNA from the benches' ngspice tables.

The benches write their results with ngspice's wrdata after `set wr_singlescale` and
`set wr_vecnames`. On ngspice 45 such a table is plain text:

     frequency       v(rfin)         v(rfin)         v(out)          v(out)
     1.00000000e+09  6.56858031e-01 -1.41871150e-01  5.97143665e-01 -1.28973773e-01
     ...

one header line of whitespace-separated names, the scale first (`frequency` for ac, noise
and sp; `time` for tran); a real vector takes one column under its name, a complex one two
adjacent columns under the same name, real part then imaginary part. Columns are found by
their names; anything else in the file (a short or long row, a text cell, NaN, a second
block, a scale that does not rise) is refused.

Figures (printed `name = value`, one a line):
  ac     S11 = 2 v(rfin)/emf - 1 with the source resistance equal to the reference z0;
         gain = v(out)/v(rfin); both in dB of magnitude, worst over the band 2.4-5 GHz and
         at 2.4, 4 (gain) and 5 GHz.
  noise  F = 1 + inoise^2 / (4 k T0 Rs), T0 = 290 K, inoise referred to the source EMF
         with the source itself noiseless; NF = 10 log10 F, at 2.4, 4, 5 GHz and worst.
  suppress  20 log10 |H_cut / H_feed| of a current injected between d and rfin, read at out
         with the aux feed and with it cut; at 2.4, 4, 5 GHz and least over the band.
  sp     Rollett K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|), D = S11 S22 - S12 S21,
         mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|); least K and mu and largest
         |D| over 1-8 GHz.
A band's extreme is taken over the grid points inside the band and the values at its two
edges; a value between grid points is the figure (in dB where it is in dB) interpolated
linearly in frequency.
"""

import argparse
import math
import re
import sys

import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K, exact in SI
T0 = 290.0                  # K, reference temperature of the noise figure

AC_BAND = (2.4e9, 5.0e9)
NOISE_BAND = (2.4e9, 5.0e9)
SP_BAND = (1.0e9, 8.0e9)
# Slack on band and spot-frequency coverage: a lin sweep's last point may round just short
# of its nominal stop.
COVER_RTOL = 1e-6


class TableError(Exception):
    """A table that is missing, garbled, or does not hold what a figure needs."""


class Table:
    """One wrdata table: its scale and its vectors by name (float or complex arrays)."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def _get(self, name):
        if name not in self.vectors:
            have = ", ".join(self.vectors) or "none"
            raise TableError(f"{self.path}: no column '{name}' (columns: {have})")
        return self.vectors[name]

    def complex(self, name):
        v = self._get(name)
        if not np.iscomplexobj(v):
            raise TableError(f"{self.path}: column '{name}' is real, a complex vector "
                             "(two columns, re and im) is needed")
        return v

    def real(self, name):
        v = self._get(name)
        if np.iscomplexobj(v):
            raise TableError(f"{self.path}: column '{name}' is complex, a real vector is needed")
        return v


def read_table(path, scale="frequency"):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="ascii") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise TableError(f"{path}: cannot be read ({exc.__class__.__name__}: {exc})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise TableError(f"{path}: empty table")

    names = lines[0].split()
    if not names or names[0] != scale:
        raise TableError(f"{path}: line 1 is not a header starting with '{scale}' "
                         "(does the deck set wr_vecnames?)")
    ncol = len(names)
    # Group the header: a name repeated in the next column is a complex vector (re, im).
    groups = {}
    i = 1
    while i < ncol:
        name = names[i]
        if name in groups:
            raise TableError(f"{path}: column name '{name}' appears twice apart")
        if i + 1 < ncol and names[i + 1] == name:
            groups[name] = (i, i + 1)
            i += 2
        else:
            groups[name] = (i,)
            i += 1
    if not groups:
        raise TableError(f"{path}: header names no vector beside the scale")

    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if not cells:
            raise TableError(f"{path}:{lineno}: blank line inside the table "
                             "(several blocks? the deck must set wr_singlescale)")
        if len(cells) != ncol:
            raise TableError(f"{path}:{lineno}: {len(cells)} cells, the header names {ncol}")
        try:
            row = [float(c) for c in cells]
        except ValueError:
            raise TableError(f"{path}:{lineno}: a cell is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise TableError(f"{path}:{lineno}: NaN or inf")
        rows.append(row)
    if len(rows) < 2:
        raise TableError(f"{path}: {len(rows)} data row(s), at least 2 needed")

    data = np.array(rows, dtype=float)
    s = data[:, 0]
    if not np.all(np.diff(s) > 0):
        bad = int(np.argmin(np.diff(s) > 0)) + 3  # file line of the first offending row
        raise TableError(f"{path}:{bad}: the {scale} scale is not strictly increasing")
    vectors = {}
    for name, cols in groups.items():
        if len(cols) == 2:
            vectors[name] = data[:, cols[0]] + 1j * data[:, cols[1]]
        else:
            vectors[name] = data[:, cols[0]].copy()
    return Table(path, scale, s, vectors)


def _covers(table, lo, hi):
    f = table.scale
    slack = COVER_RTOL * max(abs(lo), abs(hi))
    if f[0] > lo + slack or f[-1] < hi - slack:
        if lo == hi:
            what = f"{lo:.6g} Hz"
        else:
            what = f"the band {lo:.6g}-{hi:.6g} Hz"
        raise TableError(f"{table.path}: the table ({f[0]:.6g}-{f[-1]:.6g} Hz) "
                         f"does not cover {what}")


def value_at(table, y, f0):
    """y (real, on the table's scale) at f0 by linear interpolation."""
    _covers(table, f0, f0)
    return float(np.interp(f0, table.scale, y))


def band_values(table, y, band):
    """y at the grid points strictly inside the band and at its two edges (interpolated)."""
    lo, hi = band
    if not lo < hi:
        raise TableError(f"band {lo:.6g}-{hi:.6g} Hz: the low edge must lie below the high edge")
    _covers(table, lo, hi)
    f = table.scale
    inside = y[(f > lo) & (f < hi)]
    edges = np.interp([lo, hi], f, y)
    return np.concatenate([edges, inside])


def _db20(x):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(x))


def _finite(path, figures):
    for name, value, _ in figures:
        if not math.isfinite(value):
            raise TableError(f"{path}: {name} is not finite ({value})")
    return figures


def s11_gain_db(table, emf=1.0, vin_name="v(rfin)", vout_name="v(out)"):
    """S11 and voltage gain (pad to output) in dB over the table's grid."""
    vin = table.complex(vin_name)
    vout = table.complex(vout_name)
    with np.errstate(divide="ignore", invalid="ignore"):
        s11_db = _db20(2.0 * vin / emf - 1.0)
        gain_db = _db20(vout / vin)
    if not np.all(np.isfinite(s11_db)) or not np.all(np.isfinite(gain_db)):
        raise TableError(f"{table.path}: S11 or gain is not finite (v(rfin) = 0 or S11 = 0)")
    return s11_db, gain_db


def ac_figures(table, emf=1.0, rs=50.0, band=AC_BAND, vin_name="v(rfin)", vout_name="v(out)"):
    """S11 and gain from complex v(rfin) and v(out); rs is the source and reference z0."""
    if not emf > 0 or not rs > 0:
        raise TableError("emf and rs must be positive")
    s11_db, gain_db = s11_gain_db(table, emf, vin_name, vout_name)
    gain_band = band_values(table, gain_db, band)
    return _finite(table.path, [
        ("s11_max_db", float(np.max(band_values(table, s11_db, band))), "%.4f"),
        ("s11_2g4_db", value_at(table, s11_db, 2.4e9), "%.4f"),
        ("s11_5g_db", value_at(table, s11_db, 5.0e9), "%.4f"),
        ("gain_min_db", float(np.min(gain_band)), "%.4f"),
        ("gain_max_db", float(np.max(gain_band)), "%.4f"),
        ("gain_2g4_db", value_at(table, gain_db, 2.4e9), "%.4f"),
        ("gain_4g_db", value_at(table, gain_db, 4.0e9), "%.4f"),
        ("gain_5g_db", value_at(table, gain_db, 5.0e9), "%.4f"),
    ])


def noise_figure_db(inoise, rs=50.0):
    """NF in dB from the input-referred noise density (V/sqrt(Hz), source noiseless)."""
    return 10.0 * np.log10(1.0 + inoise ** 2 / (4.0 * K_BOLTZMANN * T0 * rs))


def noise_figures(table, rs=50.0, band=NOISE_BAND):
    if not rs > 0:
        raise TableError("rs must be positive")
    inoise = table.real("inoise_spectrum")
    if np.any(inoise < 0):
        raise TableError(f"{table.path}: inoise_spectrum is negative somewhere")
    nf_db = noise_figure_db(inoise, rs)
    return _finite(table.path, [
        ("nf_2g4_db", value_at(table, nf_db, 2.4e9), "%.4f"),
        ("nf_4g_db", value_at(table, nf_db, 4.0e9), "%.4f"),
        ("nf_5g_db", value_at(table, nf_db, 5.0e9), "%.4f"),
        ("nf_max_db", float(np.max(band_values(table, nf_db, band))), "%.4f"),
    ])


def rollett(s11, s21, s12, s22):
    """K, |D| and mu of a two-port from its S-parameters (arrays)."""
    d = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(d) ** 2) / (2.0 * loop)
        mu = (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - d * np.conj(s11)) + loop)
    return k, np.abs(d), mu


def sp_figures(table, band=SP_BAND):
    k, delta, mu = rollett(table.complex("s_1_1"), table.complex("s_2_1"),
                           table.complex("s_1_2"), table.complex("s_2_2"))
    if not (np.all(np.isfinite(k)) and np.all(np.isfinite(mu))):
        raise TableError(f"{table.path}: K or mu is not finite (S12 S21 = 0?)")
    return _finite(table.path, [
        ("k_min", float(np.min(band_values(table, k, band))), "%.6g"),
        ("delta_max", float(np.max(band_values(table, delta, band))), "%.6g"),
        ("mu_min", float(np.min(band_values(table, mu, band))), "%.6g"),
    ])


def fundamental(t, v, freq, cycles):
    """Complex amplitude of v at freq over the last whole `cycles` periods of a transient
    (resampled onto a uniform grid of 64 points a period, then one DFT bin)."""
    span = cycles / freq
    if not t[-1] - t[0] >= span:
        raise TableError(f"transient of {t[-1] - t[0]:.4g} s is shorter than {cycles} periods")
    n = 64 * cycles
    grid = t[-1] - span + span * np.arange(n) / n
    vv = np.interp(grid, t, v)
    return 2.0 * np.sum(vv * np.exp(-2j * np.pi * freq * (grid - grid[0]))) / n


def p1db_figures(tables, freq, cycles, rs=50.0):
    """Input 1 dB compression from a swept-level transient, one table a level, each with the
    source EMF v(n1), the pad v(rfin) and the output v(out). Input level: available power
    |EMF|^2/(8 Rs); gain: |v(out)|/|v(rfin)| at freq, as the gain rows define it."""
    if len(tables) < 4:
        raise TableError(f"{len(tables)} levels: a compression sweep needs at least 4")
    points = []
    for table in tables:
        t = table.scale
        emf = fundamental(t, table.real("v(n1)"), freq, cycles)
        vin = fundamental(t, table.real("v(rfin)"), freq, cycles)
        vout = fundamental(t, table.real("v(out)"), freq, cycles)
        if abs(emf) == 0 or abs(vin) == 0:
            raise TableError(f"{table.path}: no tone at {freq:g} Hz")
        pav_dbm = 10.0 * math.log10(abs(emf) ** 2 / (8.0 * rs) / 1e-3)
        points.append((pav_dbm, 20.0 * math.log10(abs(vout) / abs(vin)), table.path))
    points.sort()
    levels = [p[0] for p in points]
    if any(b - a < 0.1 for a, b in zip(levels, levels[1:])):
        raise TableError("two tables hold the same input level")
    if levels[0] > -30.0:
        raise TableError(f"lowest level {levels[0]:.1f} dBm is above -30 dBm: no small-signal gain")
    g0 = points[0][1]
    for (p_a, g_a, _), (p_b, g_b, _) in zip(points, points[1:]):
        if g_b <= g0 - 1.0:
            p1 = p_a + (g0 - 1.0 - g_a) * (p_b - p_a) / (g_b - g_a)
            break
    else:
        raise TableError(f"no 1 dB compression up to {levels[-1]:.1f} dBm "
                         f"(gain {points[-1][1]:.2f} dB against {g0:.2f} dB)")
    return [
        ("p1db_sch_dbm", p1, "%.4f"),
        ("gain_small_db", g0, "%.4f"),
        ("gain_expansion_db", max(0.0, max(g for _, g, _ in points) - g0), "%.4f"),
        ("level_max_dbm", levels[-1], "%.4f"),
    ]


def nf_rise_figures(normal, cut, rs=50.0, band=NOISE_BAND):
    """How much NF rises when the aux feed is cut (feedcut bench): the evidence that the
    auxiliary path cancels M1's noise. Both tables on the same frequency grid."""
    if normal.scale.shape != cut.scale.shape or not np.allclose(normal.scale, cut.scale, rtol=1e-9):
        raise TableError(f"{normal.path} and {cut.path} are not on the same frequency grid")
    rise = (noise_figure_db(cut.real("inoise_spectrum"), rs)
            - noise_figure_db(normal.real("inoise_spectrum"), rs))
    return _finite(cut.path, [
        ("nf_rise_2g4_db", value_at(cut, rise, 2.4e9), "%.4f"),
        ("nf_rise_4g_db", value_at(cut, rise, 4.0e9), "%.4f"),
        ("nf_rise_5g_db", value_at(cut, rise, 5.0e9), "%.4f"),
        ("nf_rise_min_db", float(np.min(band_values(cut, rise, band))), "%.4f"),
    ])


def suppression_figures(table, band=NOISE_BAND, vfeed="v(out)", vcut="v(outc)"):
    """How far the aux path cancels a current injected where M1's channel noise enters (between
    d and rfin), at the output: 20 log10 |H_cut / H_feed|, H the transfer from the injected
    current to out with the aux feed (vfeed) and with it cut (vcut), one table, one injection of
    1 A in each copy (feedcut bench; design review G5). A balanced ratio gma Rs = gmc R1 makes
    H_feed vanish; a ratio error e leaves |H_feed / H_cut| ~ e."""
    feed = table.complex(vfeed)
    cut = table.complex(vcut)
    with np.errstate(divide="ignore", invalid="ignore"):
        sup = _db20(cut) - _db20(feed)
    if not np.all(np.isfinite(sup)):
        raise TableError(f"{table.path}: a transfer is zero or not finite")
    return _finite(table.path, [
        ("supp_2g4_db", value_at(table, sup, 2.4e9), "%.4f"),
        ("supp_4g_db", value_at(table, sup, 4.0e9), "%.4f"),
        ("supp_5g_db", value_at(table, sup, 5.0e9), "%.4f"),
        ("supp_min_db", float(np.min(band_values(table, sup, band))), "%.4f"),
    ])


def format_figures(figures):
    return "\n".join(f"{name} = {fmt % value}" for name, value, fmt in figures)


class OneLineParser(argparse.ArgumentParser):
    """argparse with a one-line error on stderr (measure.py, tester.py and fit.py use it)."""

    def error(self, message):
        sys.stderr.write(f"{self.prog}: {message}\n")
        sys.exit(2)


def main(argv=None):
    p = OneLineParser(prog="measure.py",
                description="Figures from the benches' wrdata tables (ngspice 45).")
    sub = p.add_subparsers(dest="kind", required=True, parser_class=OneLineParser)
    pa = sub.add_parser("ac", help="S11 and gain from v(rfin), v(out)")
    pa.add_argument("file")
    pa.add_argument("--emf", type=float, default=1.0, help="source EMF in V (default 1)")
    pa.add_argument("--rs", type=float, default=50.0,
                    help="source resistance in ohm, also the reference z0 (default 50); "
                         "S11 = 2 v(rfin)/emf - 1 holds for any such value, so it is only "
                         "checked to be positive")
    pa.add_argument("--vin", default="v(rfin)", help="column of the pad voltage (default v(rfin))")
    pa.add_argument("--vout", default="v(out)", help="column of the output voltage (default v(out))")
    pn = sub.add_parser("noise", help="NF from inoise_spectrum")
    pn.add_argument("file")
    pn.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm (default 50)")
    ps = sub.add_parser("sp", help="K, |D|, mu from s_1_1 s_2_1 s_1_2 s_2_2")
    ps.add_argument("file")
    pr = sub.add_parser("nfrise", help="NF rise from a normal to a feed-cut noise table")
    pr.add_argument("normal")
    pr.add_argument("cut")
    pr.add_argument("--rs", type=float, default=50.0)
    pu = sub.add_parser("suppress", help="suppression of a current injected between d and rfin")
    pu.add_argument("file")
    pu.add_argument("--vfeed", default="v(out)", help="output column with the aux feed")
    pu.add_argument("--vcut", default="v(outc)", help="output column with the aux feed cut")
    pc = sub.add_parser("p1db", help="input 1 dB compression from one transient table a level")
    pc.add_argument("files", nargs="+")
    pc.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    pc.add_argument("--cycles", type=int, default=10, help="whole periods analysed (default 10)")
    for q in (pa, pn):
        q.add_argument("--prefix", default="", help="put before every figure's name (feedcut: cut_)")
    for q in (pa, pn, ps, pr, pu):
        q.add_argument("--band", nargs=2, type=float, metavar=("LO", "HI"),
                       help="band in Hz (default ac/noise 2.4e9 5e9, sp 1e9 8e9)")
    a = p.parse_args(argv)

    try:
        if a.kind == "p1db":
            if not (a.freq > 0 and a.cycles > 0):
                raise TableError("--freq and --cycles must be positive")
            figs = _finite("p1db", p1db_figures([read_table(f, "time") for f in a.files],
                                                a.freq, a.cycles))
            print(format_figures(figs))
            return 0
        if a.kind == "nfrise":
            figs = nf_rise_figures(read_table(a.normal), read_table(a.cut), a.rs,
                                   tuple(a.band) if a.band else NOISE_BAND)
            print(format_figures(figs))
            return 0
        table = read_table(a.file, "frequency")
        if a.kind == "ac":
            figs = ac_figures(table, a.emf, a.rs, tuple(a.band) if a.band else AC_BAND, a.vin, a.vout)
        elif a.kind == "suppress":
            figs = suppression_figures(table, tuple(a.band) if a.band else NOISE_BAND,
                                       a.vfeed, a.vcut)
        elif a.kind == "noise":
            figs = noise_figures(table, a.rs, tuple(a.band) if a.band else NOISE_BAND)
        else:
            figs = sp_figures(table, tuple(a.band) if a.band else SP_BAND)
    except TableError as exc:
        sys.stderr.write(f"measure.py {a.kind}: {exc}\n")
        return 1
    prefix = getattr(a, "prefix", "")
    if prefix and not re.fullmatch(r"[A-Za-z_]\w*", prefix):
        sys.stderr.write(f"measure.py {a.kind}: prefix '{prefix}' is not a word\n")
        return 2
    print(format_figures([(prefix + n, v, f) for n, v, f in figs]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
