"""Known-answer tests of python/cinlna/measure.py: S11 and gain of an RC network, NF of a
matched pad, Rollett K/mu/delta of an RC two-port, and refusal of missing or garbled tables."""
import math
import os

import numpy as np
import pytest

from conftest import CASES, MEASURE, assert_refused, figures, run_cli
from cinlna import measure

K_B = 1.380649e-23
T0 = 290.0


def deck_has(deck, *lines):
    """Guard: the deck still holds the element values the closed form below uses."""
    text = open(os.path.join(CASES, deck)).read().splitlines()
    for line in lines:
        assert line in text, f"{deck} no longer holds '{line}'"


# --- 1. S11 and gain of an RC network against the closed form -------------------------------

RP, CP, R2, C2, RS = 100.0, 0.5e-12, 200.0, 0.2e-12, 50.0


def rc_s11_gain(f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z = 1.0 / (1.0 / RP + 1j * w * CP + 1.0 / (R2 + 1.0 / (1j * w * C2)))
    s11 = (z - RS) / (z + RS)
    gain = 1.0 / (1.0 + 1j * w * R2 * C2)
    return 20 * np.log10(np.abs(s11)), 20 * np.log10(np.abs(gain))


def test_ac_rc_network_closed_form(ngspice):
    deck_has("ac_rc.sp", "Rs src rfin 50", "Rp rfin 0 100", "Cp rfin 0 0.5p",
             "R2 rfin out 200", "C2 out 0 0.2p", "V1 src 0 dc 0 ac 1")
    fig = figures(run_cli(MEASURE, "ac", ngspice("ac_rc.sp", "ac.dat"), "--emf", 1, "--rs", 50))
    assert list(fig) == ["s11_max_db", "s11_2g4_db", "s11_5g_db", "gain_min_db", "gain_max_db",
                         "gain_2g4_db", "gain_4g_db", "gain_5g_db"]
    s11, gain = rc_s11_gain([2.4e9, 4e9, 5e9])
    dense = np.linspace(2.4e9, 5e9, 2601)
    s11_band, gain_band = rc_s11_gain(dense)
    expect = {
        "s11_2g4_db": s11[0], "s11_5g_db": s11[2], "s11_max_db": s11_band.max(),
        "gain_2g4_db": gain[0], "gain_4g_db": gain[1], "gain_5g_db": gain[2],
        "gain_min_db": gain_band.min(), "gain_max_db": gain_band.max(),
    }
    for name, value in expect.items():
        assert fig[name] == pytest.approx(value, abs=0.01), name
    # The network is not trivial: S11 differs by several dB across the band.
    assert s11[2] - s11[0] > 1.0


def test_ac_emf_scales_s11():
    # The same voltages read against an EMF of 2 V are a different reflection:
    # S11 = 2 v/emf - 1; with v(rfin) = 0.5 and emf 2 it is -0.5 (-6.0206 dB) at every point.
    f = np.linspace(1e9, 8e9, 8)
    vec = {"v(rfin)": 0.5 + 0j * f, "v(out)": 2.0 + 0j * f}
    t = measure.Table("synthetic", "frequency", f, vec)
    fig = {n: v for n, v, _ in measure.ac_figures(t, emf=2.0)}
    assert fig["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert fig["gain_4g_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-9)


# --- 2. NF of a matched resistive pad equals its loss --------------------------------------

def test_nf_of_matched_pad_equals_loss(ngspice):
    # How the expected value follows. The pi pad (150, 37.5, 150 ohm) is matched to 50 ohm
    # and divides the voltage by K = 2 (loss L = K^2 = 4, 6.0206 dB). With every resistor at
    # T0 the output port is a 50 ohm resistor in equilibrium: open-circuit noise 4kT0*50.
    # The source's share of that, seen through the pad, is 4kT0*50/K^2, so the pad adds
    # 4kT0*50*(1 - 1/K^2). Referred to the source EMF (times K^2; the noiseless load divides
    # signal and noise alike) the pad's input noise is inoise^2 = 4kT0*50*(K^2 - 1), and
    # F = 1 + inoise^2/(4kT0*50) = K^2 = L: NF = 20 log10(2) = 6.0206 dB.
    # The deck runs at .temp 16.85 (T0 = 290 K; ngspice's resistor noise uses the circuit
    # temperature) with the source and load resistors noisy=0.
    deck_has("noise_pad.sp", ".temp 16.85", "Rs src rfin 50 noisy=0", "Ra rfin 0 150",
             "Rb rfin out 37.5", "Rc out 0 150", "RL out 0 50 noisy=0")
    path = ngspice("noise_pad.sp", "noise.dat")
    fig = figures(run_cli(MEASURE, "noise", path, "--rs", 50))
    assert list(fig) == ["nf_2g4_db", "nf_4g_db", "nf_5g_db", "nf_max_db"]
    loss_db = 20 * math.log10(2.0)
    for name, value in fig.items():
        assert value == pytest.approx(loss_db, abs=0.02), name
    # And the density itself: inoise^2 = 4 k T0 50 (K^2 - 1).
    table = measure.read_table(str(path))
    assert table.real("inoise_spectrum") ** 2 == pytest.approx(4 * K_B * T0 * 50 * 3, rel=1e-4)


def test_nf_formula():
    # F = 1 + in^2/(4kT0Rs): in^2 equal to the source's own 4kT0Rs is F = 2 (3.0103 dB).
    rs = 50.0
    inoise = np.array([math.sqrt(4 * K_B * T0 * rs)])
    assert measure.noise_figure_db(inoise, rs)[0] == pytest.approx(10 * math.log10(2), abs=1e-9)


# --- Rollett K, |D|, mu of an RC two-port -------------------------------------------------

def abcd_to_s(a, b, c, d, z0=50.0):
    den = a + b / z0 + c * z0 + d
    return ((a + b / z0 - c * z0 - d) / den, 2.0 / den,
            2.0 * (a * d - b * c) / den, (-a + b / z0 - c * z0 + d) / den)


def test_sp_rollett_of_rc_two_port(ngspice):
    deck_has("sp_rc.sp", "R1 p1 a 30", "C1 a 0 1p", "R2 a p2 10", "sp lin 71 1e9 8e9")
    fig = figures(run_cli(MEASURE, "sp", ngspice("sp_rc.sp", "sp.dat")))
    assert list(fig) == ["k_min", "delta_max", "mu_min"]
    f = np.linspace(1e9, 8e9, 71)
    y = 1j * 2 * np.pi * f * 1e-12
    one = np.ones_like(y)
    # series 30 ohm, shunt 1 pF, series 10 ohm: ABCD = [1 30; 0 1][1 0; y 1][1 10; 0 1]
    a, b, c, d = one + 30 * y, 30 + 10 * (one + 30 * y), y, 1 + 10 * y
    s11, s21, s12, s22 = abcd_to_s(a, b, c, d)
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    assert fig["k_min"] == pytest.approx(k.min(), rel=1e-4)
    assert fig["delta_max"] == pytest.approx(abs(delta).max(), rel=1e-4)
    assert fig["mu_min"] == pytest.approx(mu.min(), rel=1e-4)
    assert k.min() > 1  # a passive lossy two-port is unconditionally stable


# --- the table format and the band ----------------------------------------------------------

NGSPICE_TABLE = (
    " frequency       v(rfin)         v(rfin)         mag(v(a))       v(out)          v(out)         \n"
    " 1.00000000e+09  6.56858031e-01 -1.41871150e-01  5.27698836e-01  5.97143665e-01 -1.28973773e-01 \n"
    " 2.00000000e+09  5.79387846e-01 -2.50277582e-01  4.98911763e-01  5.26716223e-01 -2.27525075e-01 \n"
)


def test_columns_found_by_name(tmp_path):
    # ngspice 45 wrdata with wr_singlescale and wr_vecnames: a complex vector is two columns
    # under one name (re, im), a real vector one column.
    p = tmp_path / "t.dat"
    p.write_text(NGSPICE_TABLE)
    t = measure.read_table(str(p))
    assert list(t.vectors) == ["v(rfin)", "mag(v(a))", "v(out)"]
    assert t.complex("v(out)")[1] == pytest.approx(5.26716223e-01 - 2.27525075e-01j)
    assert t.real("mag(v(a))")[0] == pytest.approx(5.27698836e-01)
    with pytest.raises(measure.TableError):
        t.complex("mag(v(a))")
    with pytest.raises(measure.TableError):
        t.real("v(rfin)")


def test_value_between_grid_points_is_interpolated():
    # dB linear in frequency on a grid without 2.4 GHz: the interpolated value is exact.
    f = np.linspace(1e9, 8e9, 8)
    y = 0.5e-9 * f
    t = measure.Table("synthetic", "frequency", f, {})
    assert measure.value_at(t, y, 2.4e9) == pytest.approx(1.2, abs=1e-12)
    vals = measure.band_values(t, y, (2.4e9, 5.5e9))
    assert vals.min() == pytest.approx(1.2) and vals.max() == pytest.approx(2.75)


def test_band_option_must_be_covered(ngspice):
    path = ngspice("ac_rc.sp", "ac.dat")
    fig = figures(run_cli(MEASURE, "ac", path, "--band", 3e9, 4e9))
    s11, gain = rc_s11_gain(np.linspace(3e9, 4e9, 1001))
    assert fig["gain_min_db"] == pytest.approx(gain.min(), abs=0.01)
    assert fig["gain_max_db"] == pytest.approx(gain.max(), abs=0.01)
    assert_refused(run_cli(MEASURE, "ac", path, "--band", 2e9, 9e9))
    assert_refused(run_cli(MEASURE, "ac", path, "--band", 5e9, 3e9))


# --- 4. missing and garbled tables fail, printing no figure --------------------------------

GARBLED = ["garbled_ac_truncated.dat", "garbled_ac_textcell.dat", "garbled_ac_nocolumn.dat",
           "garbled_ac_nan.dat", "garbled_ac_scale.dat", "garbled_ac_narrow.dat",
           "garbled_ac_noheader.dat", "empty.dat"]


@pytest.mark.parametrize("kind", ["ac", "noise", "sp"])
def test_missing_file_fails(kind, tmp_path):
    assert_refused(run_cli(MEASURE, kind, tmp_path / "no_such.dat"))


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_ac_table_fails(case):
    path = os.path.join(CASES, case)
    assert os.path.isfile(path), f"missing case file {case}"
    assert_refused(run_cli(MEASURE, "ac", path))


@pytest.mark.parametrize("kind", ["noise", "sp"])
@pytest.mark.parametrize("case", ["garbled_ac_truncated.dat", "garbled_ac_textcell.dat",
                                  "garbled_ac_nan.dat", "empty.dat", "garbled_ac_rc_wrong_kind"])
def test_garbled_tables_fail_noise_and_sp(kind, case, ngspice):
    if case == "garbled_ac_rc_wrong_kind":
        path = ngspice("ac_rc.sp", "ac.dat")  # a good table without the columns this kind needs
    else:
        path = os.path.join(CASES, case)
    assert_refused(run_cli(MEASURE, kind, path))


def test_garbled_cases_differ_from_a_good_table_by_their_fault_only(tmp_path):
    # The truncated, text-cell and NaN cases parse once their one bad line is dropped, so each
    # fails for its fault and not for another.
    for case in ["garbled_ac_truncated.dat", "garbled_ac_textcell.dat", "garbled_ac_nan.dat"]:
        lines = open(os.path.join(CASES, case)).read().splitlines()
        good = [lines[0]] + [l for l in lines[1:]
                             if len(l.split()) == 5 and "abc" not in l and "nan" not in l]
        assert len(good) == len(lines) - 1, case
        p = tmp_path / case
        p.write_text("\n".join(good) + "\n")
        fig = {n: v for n, v, _ in measure.ac_figures(measure.read_table(str(p)))}
        assert math.isfinite(fig["gain_4g_db"])


def test_inf_and_bad_usage_fail(tmp_path):
    p = tmp_path / "inf.dat"
    p.write_text(" frequency inoise_spectrum\n 1e9 1e-9\n 3e9 inf\n 6e9 1e-9\n")
    assert_refused(run_cli(MEASURE, "noise", p))
    assert_refused(run_cli(MEASURE, "bogus", p))
    assert_refused(run_cli(MEASURE, "noise", p, "--rs", "fifty"))


# --- Suppression of an injected current (feedcut, design review G5) ---------------------------

def test_suppression_of_a_known_ratio_error(tmp_path):
    # H_feed = e(f) H_cut with e falling linearly from 0.5 at 2.4 GHz to 0.25 at 5 GHz:
    # suppression -20 log10 e is 6.0206 dB at 2.4 GHz, 12.0412 dB at 5 GHz, least at 2.4 GHz.
    f = np.linspace(2.4e9, 5e9, 27)
    e = 0.5 - 0.25 * (f - 2.4e9) / 2.6e9
    h_cut = 120.0 * np.exp(-1j * f / 1e9)
    path = tmp_path / "inj.dat"
    with open(path, "w") as fh:
        fh.write("frequency v(out) v(out) v(outc) v(outc)\n")
        for fi, hc, ei in zip(f, h_cut, e):
            hf = ei * hc
            fh.write(f"{fi:.8e} {hf.real:.10e} {hf.imag:.10e} {hc.real:.10e} {hc.imag:.10e}\n")
    fig = figures(run_cli(MEASURE, "suppress", path))
    assert fig["supp_2g4_db"] == pytest.approx(6.0206, abs=1e-3)
    assert fig["supp_5g_db"] == pytest.approx(12.0412, abs=1e-3)
    e4 = 0.5 - 0.25 * 1.6 / 2.6
    assert fig["supp_4g_db"] == pytest.approx(-20 * math.log10(e4), abs=0.02)
    assert fig["supp_min_db"] == pytest.approx(6.0206, abs=1e-3)


def test_suppression_refuses_a_missing_column(tmp_path):
    path = tmp_path / "inj.dat"
    path.write_text("frequency v(out) v(out)\n2.4e9 1 0\n5e9 1 0\n")
    assert_refused(run_cli(MEASURE, "suppress", path))
