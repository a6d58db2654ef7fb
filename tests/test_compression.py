"""Known-answer tests of measure.py p1db (input 1 dB compression from a level sweep) and
measure.py nfrise (NF rise when the aux feed is cut), on tables the tests write themselves."""
import math

import numpy as np
import pytest

from conftest import MEASURE, assert_refused, figures, run_cli

F = 4e9
RS = 50.0
G_LIN = 6.0       # small-signal voltage gain, pad to output (15.563 dB)
A_SAT = 0.5       # output limit of the made-up amplifier, V


def amplifier(vin):
    """A made-up soft limiter: vout = A_SAT tanh(G vin / A_SAT)."""
    return A_SAT * np.tanh(G_LIN * vin / A_SAT)


def write_level(path, pav_dbm, n_per=50, periods=30):
    """One level of the sweep: the EMF v(n1), the pad v(rfin) = EMF/2 (matched) and the
    output of the limiter, sampled on an uneven time grid as a transient is."""
    emf = 2.0 * math.sqrt(2.0 * RS * 1e-3 * 10 ** (pav_dbm / 10))
    t = np.sort(np.unique(np.round(np.concatenate([
        np.linspace(0, periods / F, n_per * periods + 1),
        np.random.default_rng(1).uniform(0, periods / F, 500)]) * 1e15) / 1e15))
    n1 = emf * np.sin(2 * np.pi * F * t)
    rfin = n1 / 2
    out = amplifier(rfin)
    with open(path, "w") as fh:
        fh.write(" time v(n1) v(rfin) v(out)\n")
        for row in zip(t, n1, rfin, out):
            fh.write(" ".join(f"{x: .12e}" for x in row) + "\n")


def analytic_p1db():
    """The available power where the fundamental of the limiter's output falls 1 dB below
    G times its input, found by bisection on the fundamental (DFT of one period, fine grid)."""
    def gain_drop(pav):
        a = math.sqrt(2 * RS * 1e-3 * 10 ** (pav / 10))      # pad amplitude, matched
        ph = np.linspace(0, 2 * np.pi, 20000, endpoint=False)
        fund = 2 * np.mean(amplifier(a * np.sin(ph)) * np.sin(ph))
        return 20 * math.log10(fund / (G_LIN * a))
    lo, hi = -40.0, 0.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if gain_drop(mid) > -1 else (lo, mid)
    return (lo + hi) / 2


def test_p1db_of_a_soft_limiter(tmp_path):
    levels = list(range(-40, -5, 3))
    files = []
    for p in levels:
        path = tmp_path / f"p1db_{p}"
        write_level(path, p)
        files.append(path)
    got = figures(run_cli(MEASURE, "p1db", "--freq", F, "--cycles", 10, *files))
    assert got["gain_small_db"] == pytest.approx(20 * math.log10(G_LIN), abs=0.01)
    # 3 dB steps, linear interpolation between them: within 0.3 dB of the exact point.
    assert got["p1db_sch_dbm"] == pytest.approx(analytic_p1db(), abs=0.3)


def test_p1db_refuses_a_sweep_that_never_compresses(tmp_path):
    files = []
    for p in range(-40, -28, 3):           # far below compression
        path = tmp_path / f"p1db_{p}"
        write_level(path, p)
        files.append(path)
    assert_refused(run_cli(MEASURE, "p1db", "--freq", F, *files))


def test_p1db_refuses_a_missing_level(tmp_path):
    path = tmp_path / "p1db_-40"
    write_level(path, -40)
    assert_refused(run_cli(MEASURE, "p1db", "--freq", F, path, tmp_path / "p1db_-37",
                           tmp_path / "p1db_-34", tmp_path / "p1db_-31"))


def write_noise(path, nf_db):
    f = np.linspace(2.4e9, 5e9, 27)
    k, t0 = 1.380649e-23, 290.0
    inoise = np.sqrt((10 ** (np.asarray(nf_db) / 10) - 1) * 4 * k * t0 * RS)
    with open(path, "w") as fh:
        fh.write(" frequency inoise_spectrum\n")
        for row in zip(f, inoise):
            fh.write(" ".join(f"{x: .12e}" for x in row) + "\n")


def test_nfrise_is_the_difference_of_the_two_nf(tmp_path):
    f = np.linspace(2.4e9, 5e9, 27)
    normal = 4.0 + 0.2 * (f - 2.4e9) / 2.6e9        # 4.0 to 4.2 dB
    cut = 8.0 - 0.5 * (f - 2.4e9) / 2.6e9           # 8.0 to 7.5 dB
    write_noise(tmp_path / "n.dat", normal)
    write_noise(tmp_path / "c.dat", cut)
    got = figures(run_cli(MEASURE, "nfrise", tmp_path / "n.dat", tmp_path / "c.dat"))
    assert got["nf_rise_2g4_db"] == pytest.approx(4.0, abs=1e-4)
    assert got["nf_rise_5g_db"] == pytest.approx(3.3, abs=1e-4)
    assert got["nf_rise_min_db"] == pytest.approx(3.3, abs=1e-4)


def test_nfrise_refuses_tables_on_other_grids(tmp_path):
    write_noise(tmp_path / "n.dat", np.full(27, 4.0))
    with open(tmp_path / "c.dat", "w") as fh:
        fh.write(" frequency inoise_spectrum\n 2.4e9 1e-9\n 5.0e9 1e-9\n")
    assert_refused(run_cli(MEASURE, "nfrise", tmp_path / "n.dat", tmp_path / "c.dat"))
