#!/usr/bin/env python3
"""Touchstone files of the LNA's two-port from a run of the stab bench.

    python3 python/cinlna/touchstone.py RUN OUTDIR [--corners tt,ss_hot,...] [--modes full,lp]
                                        [--run-name NAME] [--commit-file FILE]

For each corner and mode, reads RUN/spec/stab/CORNER/stab.dat (the full mode; the low-power mode
from RUN/spec/stab/CORNER_lpmode_1/, where signoff runs the rows at = {lpmode = 1}: the
S-parameters that benches/stab.sp writes with wrdata: s_1_1 s_2_1 s_1_2 s_2_2, complex, from 1 to
8 GHz) and the deck that ran there (run.sp beside it: its first line names the corner's
conditions, its lines the inductors and the reference current), and writes
OUTDIR/cinlna_CORNER.s2p (full mode) or OUTDIR/cinlna_lp_CORNER.s2p (lp):

  - Touchstone 1.1, option line '# GHz S RI R 50': S-parameters, real and imaginary parts,
    50 ohm reference at both ports;
  - one line a frequency: f (GHz), S11, S21, S12, S22 (the order of a two-port's data line);
  - header comments (!): what made the file (this script, the stab bench, the run's name and
    commit), the ports, the corner's conditions and the netlist.

Values are copied from the table with 11 significant digits, as wrdata writes them; nothing
is computed but f / 1e9. Every corner is read and checked before any file is written: a
missing table or deck, a missing or real column, a value that is not finite, or a frequency
that does not rise refuses the whole run (one-line message, exit 1), so no partial set of
files is left.
"""
import argparse
import os
import re
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from cinlna.measure import OneLineParser, TableError, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
# tt and the corners where S11, gain, NF or Rollett K are at their worst in the sign-off run
# (datasheet, Figures): ss_hot (S11, gain), ss_bcs_hot (NF), ff_hot_hi (K), ff_cold (most gm:
# the lowest input resistance and the highest gain).
DEFAULT_CORNERS = ["tt", "ss_hot", "ss_bcs_hot", "ff_cold", "ff_hot_hi"]
# Data line order of a two-port in Touchstone 1.x: N11 N21 N12 N22.
COLUMNS = ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]
Z0 = 50.0  # both ports of benches/stab.sp (portnum 1 and 2, z0 50)

PORTS = [
    "Port 1: the pad rfin. Inside the two-port: 100 fF of pad and ESD, Ls to vss and LL (off the",
    "  core), the detectors (off, det_en = 0). Port 2: the output rfout, with the mixer's input",
    "  device (sg13_lv_nmos 16 x 0.13 um through 2 pF, benches/mixer_load.spice) inside the",
    "  two-port. Both ports 50 ohm, each behind an ideal DC block; the operating point is the ac",
    "  bench's. Test mode off (tp high-impedance), pd low.",
]
MODES = {"full": ("", "", "Mode: full (lp low)."),
         "lp": ("_lpmode_1", "lp_", "Mode: low-power (lp high: M1, the aux pair and Mc at half current).")}
NETLIST = [
    "Netlist: lna_cg and lna_nc from their layouts' extraction (capacitance only); lna_bias,",
    "  lna_det and lna_mux from their schematics with estimated wire loads (spice/lna_wires.spice);",
    "  the off-core inductors as ind_q (L with a series R for the given Q at 3.5 GHz,",
    "  spice/ind_q.spice).",
]


class RunError(Exception):
    """A run folder that does not hold what a file needs."""


def _params(deck_lines):
    """Every .param assignment of the deck, the last one winning (as signoff's decks rely on)."""
    out = {}
    for line in deck_lines:
        if re.match(r"(?i)^\s*\.param\s", line):
            for name, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)",
                                          line.split(None, 1)[1]):
                out[name.lower()] = value
    return out


def _resolved(line, params):
    """A deck line with {name} replaced by the name's .param value, where it is a plain one."""
    def sub(match):
        value = params.get(match[1].lower())
        return value if value is not None and not value.startswith(("{", "'")) else match[0]
    return re.sub(r"\{\s*([A-Za-z_]\w*)\s*\}", sub, line)


def deck_facts(path):
    """The corner's conditions and the lines of Ls, LL (and any C across them) and iref."""
    try:
        with open(path, encoding="ascii", errors="replace") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise RunError(f"{path}: no such file (the deck that ran, for the corner's conditions)") from None
    if not lines or not lines[0].startswith("* run at "):
        raise RunError(f"{path}: line 1 is not signoff's '* run at ...' line")
    conditions = lines[0][len("* run at "):].strip()
    libs = []
    for line in lines:
        m = re.match(r"(?i)^\.lib\s+\S+\s+(\S+)", line)
        if m and m[1] not in libs:
            libs.append(m[1])
    params = _params(lines)
    parts = []
    for name in ("xls", "cls", "xll", "cll"):
        found = [l.strip() for l in lines if re.match(rf"(?i)^{name}\s", l.strip())]
        if name.startswith("x") and len(found) != 1:
            raise RunError(f"{path}: {len(found)} lines of {name} (the inductor), one expected")
        parts += [_resolved(l, params) for l in found]
    # the reference: a current source, or the bench's source with compliance (biref, dut.spice)
    iref = [l.strip() for l in lines if re.match(r"(?i)^b?iref\s", l.strip())]
    if len(iref) != 1:
        raise RunError(f"{path}: {len(iref)} lines of iref, one expected")
    return conditions, libs, parts, _resolved(iref[0], params)


def read_corner(run, corner, mode="full"):
    folder = os.path.join(run, "spec", "stab", corner + MODES[mode][0])
    try:
        table = read_table(os.path.join(folder, "stab.dat"), "frequency")
        s = [table.complex(name) for name in COLUMNS]
    except TableError as exc:
        raise RunError(str(exc)) from None
    return table.scale, s, deck_facts(os.path.join(folder, "run.sp"))


def s2p_text(corner, freq, s, facts, run_name, commit, mode="full"):
    conditions, libs, inductors, iref = facts
    head = [
        f"cinlna-sg13 two-port S-parameters at corner {corner} (Touchstone 1.1)",
        "Generated by python/cinlna/touchstone.py from the stab bench (benches/stab.sp) of the run",
        f"  '{run_name}', commit {commit}; do not edit by hand.",
        *PORTS,
        MODES[mode][2],
        f"Corner {corner}: {conditions};",
        f"  the kit's model sections {' '.join(libs)}.",
        *NETLIST,
        "  The run's inductors and reference current: " + "; ".join(inductors) + "; " + iref + ".",
        "Data: f (GHz), then Re and Im of S11, S21, S12, S22; 50 ohm reference.",
    ]
    out = [f"! {line}" for line in head]
    out.append(f"# GHz S RI R {Z0:g}")
    for i, f in enumerate(freq):
        cells = [f"{f / 1e9:.12g}"]
        for v in s:
            cells += [f"{v[i].real: .10e}", f"{v[i].imag: .10e}"]
        out.append(" ".join(cells))
    return "\n".join(out) + "\n"


def commit_of(run, commit_file):
    path = commit_file or os.path.join(run, "run-commit.txt")
    try:
        with open(path, encoding="ascii") as fh:
            text = fh.read().strip()
    except (FileNotFoundError, UnicodeDecodeError):
        raise RunError(f"{path}: no commit of the run (pass --commit-file, as make test's "
                       "build/run-commit.txt)") from None
    if not re.fullmatch(r"[0-9a-f]{7,40}(\+changes)?", text):
        raise RunError(f"{path}: '{text}' is not a commit (short hash, optionally +changes)")
    return text


def main(argv=None):
    p = OneLineParser(prog="touchstone.py",
                      description="Touchstone 1.1 files (.s2p) from the stab bench's tables of a run.")
    p.add_argument("run", help="a signoff run folder holding spec/stab/CORNER/stab.dat")
    p.add_argument("outdir", help="folder for cinlna_CORNER.s2p")
    p.add_argument("--corners", default=",".join(DEFAULT_CORNERS),
                   help="comma-separated corners (default: %(default)s)")
    p.add_argument("--modes", default="full",
                   help="comma-separated modes, full and lp (default: %(default)s)")
    p.add_argument("--run-name", help="the run's name for the header (default: the run folder, "
                                      "relative to the project)")
    p.add_argument("--commit-file", help="file holding the run's commit (default RUN/run-commit.txt)")
    a = p.parse_args(argv)
    corners = [c for c in a.corners.split(",") if c]
    try:
        if not corners or any(not re.fullmatch(r"\w+", c) for c in corners):
            raise RunError(f"--corners '{a.corners}': corner names separated by commas")
        modes = [m for m in a.modes.split(",") if m]
        if not modes or any(m not in MODES for m in modes):
            raise RunError(f"--modes '{a.modes}': full, lp or both, separated by commas")
        run_name = a.run_name
        if run_name is None:
            rel = os.path.relpath(os.path.abspath(a.run), ROOT)
            if rel.startswith(".."):
                raise RunError(f"{a.run} lies outside the project: name it with --run-name")
            run_name = f"the run in {rel}"
        commit = commit_of(a.run, a.commit_file)
        texts = {}
        for m in modes:
            for c in corners:
                freq, s, facts = read_corner(a.run, c, m)
                texts[MODES[m][1] + c] = (s2p_text(c, freq, s, facts, run_name, commit, m), len(freq))
    except RunError as exc:
        sys.stderr.write(f"touchstone.py: {exc}\n")
        return 1
    os.makedirs(a.outdir, exist_ok=True)
    for name, (text, count) in texts.items():
        path = os.path.join(a.outdir, f"cinlna_{name}.s2p")
        with open(path, "w", encoding="ascii") as fh:
            fh.write(text)
        print(f"wrote {path} ({count} frequencies)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
