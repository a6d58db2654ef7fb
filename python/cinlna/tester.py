#!/usr/bin/env python3
"""The production tester's procedure for the DC-only test mode.

The tester applies CW at two available powers P1 < P2 and reads the test pin tp through the
mux: din at P1 and P2 on one mux setting, then dout at P1 and P2 (architecture, Test mode;
design review F8). A square-law detector's reading changes by k*A^2, so with both detectors
sharing k

    G_dB = 10 log10[(dout(P2) - dout(P1)) / (din(P2) - din(P1))]

is the voltage gain from the pad to the output in dB; the detectors' offsets cancel in the
differences.

testmode reads a bench's run folder: tm_TAG.dat (wrdata: time, v(tp)) for each tone, or one
table (--table) with the tones in turn and four read times for each, and tm_ac.dat (or
--ac-table; frequency; complex v(rfin), v(out)). Reading k is the time-weighted mean of v(tp)
over [Tk - W, Tk]; the settling figure is the largest |mean[Tk-W, Tk] - mean[Tk-2W, Tk-W]|
over the four reads and the tones, in microvolts.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from cinlna.measure import TableError, read_table, value_at  # noqa: E402


class ReadingError(ValueError):
    """Readings the procedure must refuse: missing, not finite, or not rising with level."""


SENSES = {"rising": 1.0, "falling": -1.0}


def gain_db(din, dout, sense="rising"):
    """Voltage gain in dB from two-level readings.

    din, dout: mappings input level (dBm) -> detector reading (V), the same two levels in
    each, in any order. sense: how the detector's reading moves as the tone grows, a
    property of the detector cell ('rising', or 'falling' for lna_det, whose output follows
    its load node down). Both differences (reading at the higher level minus reading at the
    lower) must move that way, by more than nothing.
    """
    if sense not in SENSES:
        raise ReadingError(f"sense must be one of {sorted(SENSES)}, got {sense!r}")
    sign = SENSES[sense]
    din, dout = dict(din), dict(dout)
    if len(din) != 2 or set(din) != set(dout):
        raise ReadingError(f"need readings at the same two levels for din and dout, got "
                           f"din at {sorted(din)} and dout at {sorted(dout)} dBm")
    lo, hi = sorted(din)
    for name, r in (("din", din), ("dout", dout)):
        for level in (lo, hi):
            if not isinstance(r[level], (int, float, np.floating)) or not math.isfinite(r[level]):
                raise ReadingError(f"{name} at {level:g} dBm is not a finite number: {r[level]!r}")
        if not sign * (r[hi] - r[lo]) > 0:
            word = "rise" if sign > 0 else "fall"
            raise ReadingError(f"{name} does not {word} from {lo:g} to {hi:g} dBm: "
                               f"{r[lo]:.9g} V then {r[hi]:.9g} V")
    return 10.0 * math.log10((dout[hi] - dout[lo]) / (din[hi] - din[lo]))


def window_mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1] (trapezoids, the edges interpolated)."""
    if not t0 < t1:
        raise ReadingError(f"empty window [{t0:.6g}, {t1:.6g}] s")
    # Slack for rounding only (ns given on the command line against the table's 9 digits):
    # a read at the transient's stop time is inside.
    slack = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ReadingError(f"window [{t0:.6g}, {t1:.6g}] s lies outside the waveform "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    vv = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t1 - t0))


def read_tp(path, reads_s, window_s):
    """The readings at the read times and the settling figure of each (V)."""
    table = read_table(path, "time")
    t, v = table.scale, table.real("v(tp)")
    readings, settle = [], []
    for tk in reads_s:
        last = window_mean(t, v, tk - window_s, tk)
        before = window_mean(t, v, tk - 2 * window_s, tk - window_s)
        readings.append(last)
        settle.append(abs(last - before))
    return readings, settle


def testmode(directory, tags, freqs, levels, reads_ns, window_ns, sense="rising", table=None,
             ac_table="tm_ac.dat"):
    """Figures of the test mode as (name, value, format) rows."""
    if len(tags) != len(freqs) or not tags:
        raise ReadingError(f"{len(tags)} tags for {len(freqs)} frequencies")
    for tag in tags:
        if not re.fullmatch(r"[A-Za-z0-9_]+", tag):
            raise ReadingError(f"tag '{tag}' is not a word (letters, digits, _)")
    if len(set(tags)) != len(tags):
        raise ReadingError("a tag is given twice")
    if len(levels) != 2 or levels[0] == levels[1]:
        raise ReadingError(f"need two different levels, got {levels}")
    if len(reads_ns) not in (4, 4 * len(tags)) or (table is not None and len(reads_ns) != 4 * len(tags)):
        raise ReadingError(f"need four read times (din P1, din P2, dout P1, dout P2) for all tones, "
                           f"or four for each tone when they share one table; got {len(reads_ns)}")
    if not all(b > a for a, b in zip(reads_ns, reads_ns[1:])):
        raise ReadingError(f"read times must rise in the tester's order, got {reads_ns}")
    if not window_ns > 0:
        raise ReadingError(f"window must be positive, got {window_ns}")
    for x in list(freqs) + list(levels) + list(reads_ns) + [window_ns]:
        if not math.isfinite(x):
            raise ReadingError(f"not a finite number: {x}")

    ac = read_table(os.path.join(directory, ac_table), "frequency")
    with np.errstate(divide="ignore", invalid="ignore"):
        ac_db = 20.0 * np.log10(np.abs(ac.complex("v(out)") / ac.complex("v(rfin)")))
    if not np.all(np.isfinite(ac_db)):
        raise TableError(f"{ac.path}: AC gain is not finite (v(rfin) = 0?)")

    reads_s = [x * 1e-9 for x in reads_ns]
    window_s = window_ns * 1e-9
    lo, hi = sorted(levels)
    figures, settle_all = [], []
    for k, (tag, freq) in enumerate(zip(tags, freqs)):
        name = table if table is not None else f"tm_{tag}.dat"
        mine = reads_s[4 * k:4 * k + 4] if len(reads_s) > 4 else reads_s
        r, settle = read_tp(os.path.join(directory, name), mine, window_s)
        din = {levels[0]: r[0], levels[1]: r[1]}
        dout = {levels[0]: r[2], levels[1]: r[3]}
        try:
            tm = gain_db(din, dout, sense)
        except ReadingError as exc:
            raise ReadingError(f"{name} ({tag}): {exc}") from None
        ac_gain = value_at(ac, ac_db, freq)
        figures += [
            (f"tm_gain_{tag}_db", tm, "%.4f"),
            (f"ac_gain_{tag}_db", ac_gain, "%.4f"),
            (f"err_{tag}_db", abs(tm - ac_gain), "%.4f"),
            (f"din_diff_{tag}_mv", abs(din[hi] - din[lo]) * 1e3, "%.4f"),
            (f"dout_diff_{tag}_mv", abs(dout[hi] - dout[lo]) * 1e3, "%.4f"),
        ]
        settle_all += settle
    figures.append(("settle_uv", max(settle_all) * 1e6, "%.4f"))
    for name, value, _ in figures:
        if not math.isfinite(value):
            raise ReadingError(f"{name} is not finite")
    return figures


def _floats(text):
    try:
        return [float(x) for x in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma-separated list of numbers: {text!r}")


def _words(text):
    return [x.strip() for x in text.split(",")]


_LIST_OPTIONS = ("--freqs", "--levels", "--reads-ns", "--window-ns")


class _Parser(argparse.ArgumentParser):
    """argparse with a one-line error on stderr."""

    def error(self, message):
        sys.stderr.write(f"{self.prog}: {message}\n")
        sys.exit(2)


def main(argv=None):
    p = _Parser(prog="tester.py", description="The production tester's test-mode procedure.")
    sub = p.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    pt = sub.add_parser("testmode", help="gain from two-level detector readings in a run folder")
    pt.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR)")
    pt.add_argument("--tags", type=_words, required=True, help="tone tags, e.g. 2g4,4g")
    pt.add_argument("--freqs", type=_floats, required=True, help="tone frequencies in Hz")
    pt.add_argument("--levels", type=_floats, default=[-44.0, -34.0],
                    help="available powers P1,P2 in dBm, in the order read (default -44,-34)")
    pt.add_argument("--reads-ns", type=_floats, required=True,
                    help="read times T1..T4 in ns: din P1, din P2, dout P1, dout P2")
    pt.add_argument("--window-ns", type=float, required=True, help="averaging window in ns")
    pt.add_argument("--ac-table", default="tm_ac.dat",
                    help="the AC table (frequency; complex v(rfin), v(out)) in DIR (default tm_ac.dat)")
    pt.add_argument("--table", default=None,
                    help="one transient table for all tones, read in turn (default: tm_TAG.dat each)")
    pt.add_argument("--sense", choices=sorted(SENSES), default="rising",
                    help="how a detector reading moves as the tone grows (lna_det: falling)")
    # `--levels -44,-34`: argparse takes a value starting with '-' for an option; join it.
    argv = list(sys.argv[1:] if argv is None else argv)
    for i in range(len(argv) - 2, -1, -1):
        if argv[i] in _LIST_OPTIONS and argv[i + 1].startswith("-"):
            argv[i:i + 2] = [f"{argv[i]}={argv[i + 1]}"]
    a = p.parse_args(argv)

    directory = a.dir if a.dir is not None else os.environ.get("SIGNOFF_DIR")
    if not directory:
        sys.stderr.write("tester.py testmode: no --dir and SIGNOFF_DIR is not set\n")
        return 1
    try:
        figs = testmode(directory, a.tags, a.freqs, a.levels, a.reads_ns, a.window_ns, a.sense, a.table,
                        a.ac_table)
    except (TableError, ReadingError) as exc:
        sys.stderr.write(f"tester.py testmode: {exc}\n")
        return 1
    print("\n".join(f"{n} = {f % v}" for n, v, f in figs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
