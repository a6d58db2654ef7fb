"""Shared helpers of the known-answer tests: paths, ngspice in a scratch folder, the CLIs."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
MEASURE = os.path.join(ROOT, "python", "cinlna", "measure.py")
TESTER = os.path.join(ROOT, "python", "cinlna", "tester.py")
sys.path.insert(0, os.path.join(ROOT, "python"))

FIGURE_LINE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*\S+")


def run_cli(script, *args):
    """Run one of the package's CLIs; returns the CompletedProcess (text)."""
    return subprocess.run([sys.executable, script, *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def figures(proc):
    """The `name = value` lines of a successful run as a dict of floats."""
    assert proc.returncode == 0, f"exit {proc.returncode}: {proc.stderr}"
    out = {}
    for line in proc.stdout.splitlines():
        name, sep, value = line.partition("=")
        assert sep, f"a line that is not a figure: {line!r}"
        out[name.strip()] = float(value)
    assert out, "no figure printed"
    return out


def assert_refused(proc):
    """Non-zero exit, a one-line message on stderr, and no figure on stdout."""
    assert proc.returncode != 0, f"accepted: {proc.stdout}"
    assert not any(FIGURE_LINE.match(l) for l in proc.stdout.splitlines()), proc.stdout
    assert proc.stdout.strip() == ""
    msg = [l for l in proc.stderr.splitlines() if l.strip()]
    assert len(msg) == 1, f"expected a one-line message, got: {proc.stderr!r}"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck of tests/cases in tmp_path with ngspice -b; returns tmp_path.

    ngspice is required: a missing ngspice fails the test (a check that can't run fails).
    """
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"

    def run(deck, out):
        shutil.copy(os.path.join(CASES, deck), tmp_path / deck)
        proc = subprocess.run([exe, "-b", deck], cwd=tmp_path, capture_output=True,
                              text=True, timeout=300)
        log = proc.stdout + proc.stderr
        assert proc.returncode == 0, f"ngspice exit {proc.returncode}:\n{log}"
        assert not re.search(r"^\s*error", log, re.I | re.M), log
        path = tmp_path / out
        assert path.is_file() and path.stat().st_size > 0, f"{deck} wrote no {out}:\n{log}"
        return path

    return run
