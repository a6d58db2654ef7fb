#!/usr/bin/env python3
"""Results table and the datasheet's main plots from signoff's run folders.

Reads every spec/values.csv under the --runs folders (what `signoff run` and `signoff sim` leave: row,
corner, value, unit, netlist) and the tt tables of the ac, noise and testmode benches, and
writes OUT/results.md (one line a row, one column a corner, headed by the run and commit) and
OUT/ac_tt.png, OUT/nf_tt.png. Nothing is computed here that a bench did not print or write.

`make` writes its tt-only report into build/make/. docs/ holds the committed all-corner figures of
a named sign-off run (README, Results): a run that lacks a corner is refused as their source.
"""
import argparse
import csv
import glob
import os
import subprocess
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from cinlna.measure import TableError, noise_figure_db, read_table, s11_gain_db  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot_lo", "ff_hot_hi", "ss_bcs_hot"]
# The committed report's folder, relative to the repository's root.
DOCS = "docs"


def commit(record=None):
    """The commit the runs were made at: read from the file that the Makefile wrote when the
    runs started (--commit-file); without one, HEAD now, marked so."""
    if record:
        try:
            with open(record) as fh:
                return fh.read().strip() or "unknown"
        except OSError:
            return "unknown"
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                             check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return rev + ("+changes" if dirty else "") + " (HEAD when the report was made)"


def folders(runs):
    """The run folders that the patterns name (signoff's --out folders); each pattern must name one
    or more, so that a bench whose run is missing is not silently left out."""
    found = set()
    for pattern in runs:
        match = {f for f in glob.glob(pattern) if os.path.isdir(f)}
        if not match:
            raise SystemExit(f"report.py: no run folder matches {pattern}")
        found |= match
    return sorted(found)


def values(runs):
    table = {}
    files = sorted(f for run in folders(runs)
                   for f in glob.glob(os.path.join(run, "**", "spec", "values.csv"), recursive=True))
    if not files:
        raise SystemExit(f"report.py: no spec/values.csv under {runs}")
    for path in files:
        with open(path, newline="") as fh:
            for rec in csv.DictReader(fh):
                table[(rec["row"], rec["where"])] = (rec["value"], rec["unit"], rec["netlist"])
    return table


def row_figures(config="signoff/cinlna.toml"):
    """Each [[spec]] row's figure (BENCH.NAME), from the configuration and what it includes."""
    import tomllib
    figures, todo = {}, [config]
    while todo:
        with open(todo.pop(), "rb") as fh:
            conf = tomllib.load(fh)
        inc = conf.get("include", [])
        todo += [inc] if isinstance(inc, str) else list(inc)
        figures.update({spec["name"]: spec["figure"] for spec in conf.get("spec", [])})
    return figures


def one(runs, pattern):
    found = sorted(f for run in folders(runs)
                   for f in glob.glob(os.path.join(run, "**", pattern), recursive=True))
    if not found:
        raise SystemExit(f"report.py: no {pattern} under {runs}")
    return found[-1]


def _figure(plt, title, ylabel=None):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    ax.set_xlabel("frequency (GHz)")
    if ylabel:
        ax.set_ylabel(ylabel)
    ax.set_title(title)
    ax.grid(True, alpha=0.3)
    return fig, ax


def _save(fig, ax, path):
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def plots(runs, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ac = read_table(one(runs, os.path.join("ac", "tt", "ac.dat")))
    s11_db, gain_db = s11_gain_db(ac)
    fig, ax = _figure(plt, "cinlna-sg13 at tt: ac bench, lna_cg and lna_nc extracted")
    ax.plot(ac.scale / 1e9, gain_db, label="gain, pad to mixer (dB)")
    ax.plot(ac.scale / 1e9, s11_db, label="S11 (dB)")
    ax.axvspan(2.4, 5.0, color="0.9")
    ax.axhline(10, ls=":", c="C0")
    ax.axhline(-7, ls=":", c="C1")
    _save(fig, ax, os.path.join(out, "ac_tt.png"))

    fig, ax = _figure(plt, "cinlna-sg13 at tt: noise and feedcut benches, core extracted", "NF (dB)")
    for bench, table, style, label in (("noise", "noise.dat", "-", "NF, aux feed in place"),
                                       ("feedcut", "feedcut_noise.dat", "--", "NF, aux feed cut (feedcut)")):
        nz = read_table(one(runs, os.path.join(bench, "tt", table)))
        ax.plot(nz.scale / 1e9, noise_figure_db(nz.real("inoise_spectrum")), style, label=label)
    ax.axhline(5.5, ls=":", c="k")
    _save(fig, ax, os.path.join(out, "nf_tt.png"))


def main(argv=None):
    p = argparse.ArgumentParser(prog="report.py", description=__doc__.splitlines()[0])
    p.add_argument("--runs", required=True, nargs="+",
                   help="signoff's output folders, patterns allowed (build/signoff/cinlna, "
                        "or build/signoff/cinlna.sim.* after `signoff sim`)")
    p.add_argument("--out", required=True)
    p.add_argument("--run-name", default="signoff", help="what made the figures, for the header")
    p.add_argument("--commit-file", help="file holding the commit that the runs were made at")
    p.add_argument("--time", nargs="+", default=[],
                   help="the same run's time records, appended as they are: build/cputime.md (make "
                        "test: the sign-off run's wall and CPU time, each bench's CPU time per corner) "
                        "and build/ci-time.txt (.ci/run: the whole run's)")
    a = p.parse_args(argv)
    vals = values(a.runs)
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    if os.path.realpath(a.out) == os.path.realpath(os.path.join(root, DOCS)):
        missing = [c for c in CORNERS if not any(w == c or w.startswith(c + " sample ") for _, w in vals)]
        if missing:
            sys.stderr.write(f"report.py: the runs hold no figure at {', '.join(missing)}; {DOCS}/ "
                             "keeps the all-corner figures of a sign-off run (a partial run's "
                             "report goes to build/, as `make` writes it)\n")
            return 1
    rows = []
    fig = row_figures()
    for row in dict.fromkeys(r for r, _ in vals):
        cells = []
        for c in CORNERS:
            # a row run at other parameters (at = {lpmode = 1}) is found as "CORNER lpmode=1"
            v = vals.get((row, c)) or next((x for (r, w), x in vals.items() if r == row
                                            and w.startswith(c + " ") and " sample " not in w), None)
            drawn = [float(x[0]) for (r, w), x in vals.items() if r == row and w.startswith(c + " sample ")]
            if v:
                cells.append(v[0])
            elif drawn:
                cells.append(f"{min(drawn):.4g} to {max(drawn):.4g} ({len(drawn)} samples)")
            else:
                cells.append("")
        unit = next(v[1] for (r, _), v in vals.items() if r == row)
        netlist = next(v[2] for (r, _), v in vals.items() if r == row)
        rows.append(f"| {row} | {fig.get(row, '?')} | {unit} | " + " | ".join(cells) + f" | {netlist} |")
    text = [f"Figures from `{a.run_name}` at commit {commit(a.commit_file)}, one column a corner "
            "(worst value there; mismatch rows: the range of their samples).", "",
            "| row | bench.figure | unit | " + " | ".join(CORNERS) + " | netlist |",
            "|---|---|---|" + "---|" * len(CORNERS) + "---|", *rows, ""]
    if a.time:
        text += ["## Time of the same run", "",
                 "CPU time is user + sys. Each bench's CPU time per corner is sampled from /proc while "
                 "the run goes on (python/cinlna/cputime.py; each process's figure is short by less "
                 "than the 0.25 s between samples); the totals are the shell's own.", ""]
        for path in a.time:
            try:
                with open(path) as fh:
                    body = fh.read().strip()
            except OSError as exc:
                sys.stderr.write(f"report.py: {exc}\n")
                return 1
            if not body:
                sys.stderr.write(f"report.py: {path} is empty\n")
                return 1
            text += [body, ""]
    os.makedirs(a.out, exist_ok=True)
    with open(os.path.join(a.out, "results.md"), "w") as fh:
        fh.write("\n".join(text))
    try:
        plots(a.runs, a.out)
    except TableError as exc:
        sys.stderr.write(f"report.py: {exc}\n")
        return 1
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
