"""Known-answer tests of python/cinlna/touchstone.py: a known S-matrix comes back in the .s2p
file to the digit, in Touchstone 1.1's two-port order (S11 S21 S12 S22), with the header that
names the run, its commit, the ports and the corner; and each refusal (a missing table, deck or
column, a real column, a value that is not finite, a frequency that does not rise, no commit)
exits non-zero with one line and writes no file at all."""
import os

import pytest

from conftest import ROOT, assert_refused, run_cli

TOUCHSTONE = os.path.join(ROOT, "python", "cinlna", "touchstone.py")
NAMES = ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]

# Three frequencies; every entry distinct, so a swapped column or part shows.
FREQ = [1.0e9, 1.05e9, 4.0e9]
S = {
    "s_1_1": [complex(-3.9825335178e-01, 3.3658982726e-01), complex(-0.125, 0.5),
              complex(1.2345678901e-01, -9.8765432109e-01)],
    "s_2_1": [complex(-1.6867061437e+00, -6.4103333849e-01), complex(2.5, -0.75),
              complex(5.4321098765e+00, 1.1111111111e-01)],
    "s_1_2": [complex(-5.2574604417e-04, 3.0426600464e-03), complex(1e-3, -2e-3),
              complex(-7.7777777777e-05, 6.6666666666e-06)],
    "s_2_2": [complex(5.9445919619e-01, -1.1864117322e-01), complex(0.3, 0.4),
              complex(-4.4444444444e-01, 2.2222222222e-01)],
}

DECK = """* run at ss, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_bcs
.param vdd=1.08
.param ls_l=4n ls_q=8
.subckt lna_top rfin rfout vdd vss
xls rfin vss ind_q l={ls_l} q={ls_q}
xll vdd lx ind_q l=5n q=6
.ends lna_top
.param ls_l=4.4n
iref vdd iref 50u
"""


def write_table(path, freq, s, names=NAMES, complex_cols=True):
    head = ["frequency"]
    for n in names:
        head += [n, n] if complex_cols else [n]
    lines = [" ".join(f"{h:>17}" for h in head)]
    for i, f in enumerate(freq):
        cells = [f"{f: .10e}"]
        for n in names:
            v = s[n][i]
            cells += [f"{v.real: .10e}", f"{v.imag: .10e}"] if complex_cols else [f"{v.real: .10e}"]
        lines.append(" ".join(cells))
    path.write_text("\n".join(lines) + "\n")


def make_run(tmp_path, corners=("ss_bcs_hot",), freq=FREQ, s=S, deck=DECK, commit="5cd14a5",
             **table_kw):
    run = tmp_path / "run"
    for c in corners:
        folder = run / "spec" / "stab" / c
        folder.mkdir(parents=True)
        write_table(folder / "stab.dat", freq, s, **table_kw)
        (folder / "run.sp").write_text(deck)
    if commit is not None:
        (run / "run-commit.txt").write_text(commit)
    return run


def data_lines(path):
    lines = path.read_text().splitlines()
    return [l for l in lines if not l.startswith(("!", "#"))], lines


def test_known_matrix_to_the_digit(tmp_path):
    run = make_run(tmp_path)
    out = tmp_path / "sparams"
    proc = run_cli(TOUCHSTONE, run, out, "--corners", "ss_bcs_hot", "--run-name", "a named run")
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.strip() == f"wrote {out / 'cinlna_ss_bcs_hot.s2p'} (3 frequencies)"
    data, lines = data_lines(out / "cinlna_ss_bcs_hot.s2p")
    options = [l for l in lines if l.startswith("#")]
    assert options == ["# GHz S RI R 50"]
    # Comments first, then the option line, then the data.
    assert lines.index(options[0]) == len(lines) - len(data) - 1
    assert len(data) == 3
    for i, line in enumerate(data):
        cells = line.split()
        assert len(cells) == 9
        assert float(cells[0]) == pytest.approx(FREQ[i] / 1e9, rel=1e-15)
        expect = []
        for n in NAMES:
            expect += [f"{S[n][i].real:.10e}", f"{S[n][i].imag:.10e}"]
        assert cells[1:] == expect
    assert data[1].split()[0] == "1.05"
    text = "\n".join(lines)
    assert "python/cinlna/touchstone.py" in text and "'a named run', commit 5cd14a5" in text
    assert "Port 1: the pad rfin" in text and "Port 2: the output rfout" in text
    assert "Corner ss_bcs_hot: ss, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs;" in text
    assert "model sections mos_ss res_bcs." in text
    # The inductors as run: the last .param wins.
    assert "xls rfin vss ind_q l=4.4n q=8; xll vdd lx ind_q l=5n q=6; iref vdd iref 50u." in text


def test_low_power_mode_from_its_own_folder(tmp_path):
    # signoff runs the lp rows (at = {lpmode = 1}) in CORNER_lpmode_1; the lp file says its mode
    s_lp = {n: [v * 0.5 for v in S[n]] for n in NAMES}
    run = make_run(tmp_path)
    make_run(tmp_path, corners=("ss_bcs_hot_lpmode_1",), s=s_lp,
             deck=DECK.replace("iref vdd iref 50u", "biref vdd iref i = 50u*v(iref_on)"))
    out = tmp_path / "sparams"
    proc = run_cli(TOUCHSTONE, run, out, "--corners", "ss_bcs_hot", "--modes", "full,lp",
                   "--run-name", "r")
    assert proc.returncode == 0, proc.stderr
    full, lp = out / "cinlna_ss_bcs_hot.s2p", out / "cinlna_lp_ss_bcs_hot.s2p"
    assert "Mode: full (lp low)." in full.read_text()
    text = lp.read_text()
    assert "Mode: low-power (lp high" in text and "biref vdd iref i = 50u*v(iref_on)." in text
    cells = data_lines(lp)[0][0].split()
    assert cells[1] == f"{s_lp['s_1_1'][0].real:.10e}" and cells[3] == f"{s_lp['s_2_1'][0].real:.10e}"
    # a missing lp folder refuses the run, and no file is written
    proc = run_cli(TOUCHSTONE, run, tmp_path / "o2", "--corners", "ss_bcs_hot,tt", "--modes", "lp",
                   "--run-name", "r")
    assert_refused(proc)
    assert not (tmp_path / "o2").exists()


def test_commit_file_and_default_run_name(tmp_path):
    run = make_run(tmp_path, commit=None)
    (tmp_path / "commit.txt").write_text("0123abc+changes\n")
    out = tmp_path / "sparams"
    proc = run_cli(TOUCHSTONE, run, out, "--corners", "ss_bcs_hot", "--run-name", "r",
                   "--commit-file", tmp_path / "commit.txt")
    assert proc.returncode == 0, proc.stderr
    assert "commit 0123abc+changes;" in (out / "cinlna_ss_bcs_hot.s2p").read_text()


def refused(tmp_path, run, corners="ss_bcs_hot", *extra):
    out = tmp_path / "sparams"
    proc = run_cli(TOUCHSTONE, run, out, "--corners", corners, "--run-name", "r", *extra)
    assert_refused(proc)
    assert not out.exists() or not os.listdir(out), "a refused run wrote files"
    return proc.stderr


def test_refuses_missing_table(tmp_path):
    run = make_run(tmp_path, corners=("tt",))
    msg = refused(tmp_path, run, "tt,ss_bcs_hot")
    assert "ss_bcs_hot" in msg and "no such file" in msg


def test_refuses_missing_deck(tmp_path):
    run = make_run(tmp_path)
    os.remove(run / "spec" / "stab" / "ss_bcs_hot" / "run.sp")
    assert "run.sp: no such file" in refused(tmp_path, run)


def test_refuses_missing_column(tmp_path):
    run = make_run(tmp_path, s={n: S[n] for n in NAMES[:3]}, names=NAMES[:3])
    assert "no column 's_2_2'" in refused(tmp_path, run)


def test_refuses_real_column(tmp_path):
    run = make_run(tmp_path, complex_cols=False)
    assert "is real" in refused(tmp_path, run)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_refuses_non_finite(tmp_path, bad):
    s = {n: list(v) for n, v in S.items()}
    s["s_1_2"][1] = complex(bad, 0.0)
    run = make_run(tmp_path, s=s)
    assert "NaN or inf" in refused(tmp_path, run)


@pytest.mark.parametrize("freq", [[1.0e9, 4.0e9, 4.0e9], [1.0e9, 4.0e9, 2.0e9]])
def test_refuses_non_increasing_frequency(tmp_path, freq):
    run = make_run(tmp_path, freq=freq)
    assert "not strictly increasing" in refused(tmp_path, run)


def test_refuses_a_bad_corner_among_good_ones(tmp_path):
    s = {n: list(v) for n, v in S.items()}
    s["s_2_1"][0] = complex(float("nan"), 0.0)
    run = make_run(tmp_path, corners=("tt",))
    make_run(tmp_path / "b", s=s)
    os.rename(tmp_path / "b" / "run" / "spec" / "stab" / "ss_bcs_hot",
              run / "spec" / "stab" / "ss_bcs_hot")
    refused(tmp_path, run, "tt,ss_bcs_hot")


def test_refuses_no_commit(tmp_path):
    run = make_run(tmp_path, commit=None)
    assert "no commit" in refused(tmp_path, run)


def test_refuses_a_deck_without_its_inductor(tmp_path):
    run = make_run(tmp_path, deck=DECK.replace("xll vdd lx ind_q l=5n q=6\n", ""))
    assert "xll" in refused(tmp_path, run)
