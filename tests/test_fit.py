"""Known-answer tests of fit.py (the behavioural model's fit, the architecture, Model; design
review F7, G1, G3), on block tables and sweeps the tests write themselves from a known model."""
import json
import math

import numpy as np
import pytest

from conftest import ROOT, assert_refused, figures, run_cli
from cinlna import fit

FIT = f"{ROOT}/python/cinlna/fit.py"
FREQ = np.linspace(1e9, 8e9, 141)

# A known model: the stages of the LNA at tt, rounded, with poles in the aux pair's and the
# combiner's transconductances (high-pass through the coupling caps, then a pole), M1's gm and the
# aux gates' input.
TRUE = {
    "gcg_in": 0.0208, "ccg_in": 8.5e-14, "tcg_in": 3.0e-12, "tcg_in2": 0.0,
    "gm1": 0.0208, "ccg_fwd": -6e-16, "t1": 4.0e-12, "t12": 0.0,
    "gcg_rev": -0.00136, "ccg_rev": -9e-15, "gd": 0.00467, "cd": 6.5e-14,
    "gna": 0.00105, "cna": 4.8e-13, "tna": 2.9e-12, "tna2": 0.0,
    "gnr": 1.5e-7, "cnr": -1.15e-15, "gnr2": 3e-6, "cnr2": -1.2e-15,
    "gnd": 7.4e-5, "cnd": 4.6e-14, "gfa": -6.5e-5, "cfa": -3.3e-14, "gfc": 2.7e-6, "cfc": -1.2e-14,
    "gma": 0.0, "cma": 1.47e-11, "tma": 6.0e-10, "tma2": 1.45e-11,
    "gmc": 0.0, "cmc": 3.24e-11, "tmc": 3.5e-9, "tmc2": 1.7e-12,
    "rl": 303.0, "col": 0.0, "go": 0.00247, "co": 2.37e-13, "clx": 2e-15,
    "gdi": 3.1e-5, "cdi": 1.4e-14, "gdo": 3.1e-5, "cdo": 1.4e-14,
}
MIX = (2e-4, 1.8e-14, 0.0, 0.0)
VN, IN = 0.78e-9, 10.4e-12
K3 = 33.5          # g3/g1 of the known cubic, 1/V^2


def write_table(path, columns, scale_name="frequency", scale=FREQ):
    """A wrdata table (wr_singlescale, wr_vecnames): complex columns take two cells."""
    head, cells = [scale_name], [scale]
    for name, v in columns.items():
        v = np.asarray(v)
        if np.iscomplexobj(v):
            head += [name, name]
            cells += [v.real, v.imag]
        else:
            head.append(name)
            cells.append(v)
    with open(path, "w") as fh:
        fh.write(" " + " ".join(head) + "\n")
        for row in zip(*cells):
            fh.write(" " + " ".join(f"{x: .12e}" for x in row) + "\n")


def block_tables(tmp_path, params=TRUE, gate_line=0.0):
    """The block benches' tables of a known model. The gate lines (g, n, p) are held by the bias at
    1 S, with gate_line S of coupling between each line and its stage's input node."""
    e = fit.entries_from_params(params)
    y = {k: fit.y_form(FREQ, *v) for k, v in e.items()}
    zero = np.zeros(len(FREQ), dtype=complex)
    cg = {}
    for i in "rdg":
        for j in "rdg":
            cg[f"cg_{i}{j}"] = y.get(f"cg_{i}{j}", zero)
    cg["cg_gg"] = zero + 1e-3
    cg["cg_gr"] = zero + gate_line
    cg["cg_rg"] = zero + gate_line
    nc = {}
    for i in "rdolnp":
        for j in "rdolnp":
            nc[f"nc_{i}{j}"] = y.get(f"nc_{i}{j}", zero)
    nc["nc_nn"] = nc["nc_pp"] = zero + 1e-3
    bias = {f"bs_{i}{j}": (zero + 1.0 if i == j else zero) for i in "gnp" for j in "gnp"}
    load = {"det_in": y["det_in"], "det_out": y["det_out"], "mix": fit.y_form(FREQ, *MIX)}
    paths = {}
    for name, cols in (("cg", cg), ("nc", nc), ("bias", bias), ("load", load)):
        paths[name] = tmp_path / f"model_{name}.dat"
        write_table(paths[name], cols)
    # noise at 50 and 200 ohm, and the shunt at rfin, on the noise bench's grid
    fn = np.linspace(2.4e9, 5e9, 27)
    ysh = 2j * np.pi * fn * (fit.C_PAD + fit.C_WIRE["rfin"]) + fit.ind_q_admittance(fn, fit.L_S, fit.Q_S)
    for rs in (50, 200):
        e2 = VN ** 2 * np.abs(1 + rs * ysh) ** 2 + IN ** 2 * rs ** 2
        paths[f"noise{rs}"] = tmp_path / f"model_noise_{rs}.dat"
        write_table(paths[f"noise{rs}"], {"inoise_spectrum": np.sqrt(e2)}, scale=fn)
    paths["ysh"] = tmp_path / "model_ysh.dat"
    write_table(paths["ysh"], {"ysh": ysh}, scale=fn)
    return paths


def run_stages(tmp_path, paths, **override):
    args = dict(paths, out=tmp_path / "model_fit.json")
    args.update(override)
    return run_cli(FIT, "stages", *[x for k in ("cg", "nc", "bias", "load", "noise50",
                                                  "noise200", "ysh", "out")
                                     for x in (f"--{k}", args[k])])


def compressed_sweep(path, k3=K3, pad_per_emf=0.5, expand=None):
    """A sweep of the known cubic: gain ratio 1 - 3/4 k3 x^2 (x the pad amplitude); or, with
    expand = (e, x0, a), a soft limiter tanh(a x)/(a x) times an expansion 1 + e x^2
    exp(-(x/x0)^2) that fades out: a gain that first expands (moderate inversion at ff_cold) and
    then compresses, softer than a cubic."""
    pts = []
    for p in fit.LEVELS_DBM:
        x = pad_per_emf * fit.emf_amplitude(p)
        if expand is None:
            r = 1 - 0.75 * k3 * x * x
        else:
            e, x0, a = expand
            r = (1 + e * x * x * math.exp(-(x / x0) ** 2)) * math.tanh(a * x) / (a * x)
        pts.append((p, 16.0 + 20 * math.log10(abs(r))))
    fit.write_sweep(path, pts, "test")
    return pts


def test_stages_recover_known_poles_and_noise(tmp_path):
    paths = block_tables(tmp_path)
    got = figures(run_stages(tmp_path, paths))
    assert got["fit_y_resid"] < 1e-3
    assert got["fit_noise_resid_db"] < 1e-3
    p = json.load(open(tmp_path / "model_fit.json"))["params"]
    for k in ("gcg_in", "gm1", "gd", "cd", "rl", "go", "co"):
        assert p[k] == pytest.approx(TRUE[k], rel=1e-3), k
    # the transconductances' poles, at the fitted form's own accuracy
    for k in ("tma", "tma2", "tmc", "tmc2", "cma", "cmc"):
        assert p[k] == pytest.approx(TRUE[k], rel=0.02), k
    assert p["vn"] == pytest.approx(VN, rel=1e-3)
    assert p["in"] == pytest.approx(IN, rel=1e-3)
    # the composed gain at 4 GHz is the known model's
    g_true = fit.gain_db(TRUE, MIX, [4e9])[0]
    assert fit.gain_db(p, tuple(json.load(open(tmp_path / "model_fit.json"))["mix"]), [4e9])[0] \
        == pytest.approx(g_true, abs=0.01)


def test_gate_line_is_closed_by_the_bias(tmp_path):
    """A coupling between M1's gate line and rfin changes lna_cg at its signal ports by exactly
    the Kron reduction through the bias's admittance on the line."""
    paths = block_tables(tmp_path, gate_line=0.01)
    figures(run_stages(tmp_path, paths))
    p = json.load(open(tmp_path / "model_fit.json"))["params"]
    # y_rr' = y_rr - y_rg y_gr / (y_gg + y_bias) = y_rr - 1e-4 / 1.001
    assert p["gcg_in"] == pytest.approx(TRUE["gcg_in"] - 1e-4 / 1.001, rel=1e-3)


def test_cubic_recovered_around_compression(tmp_path):
    paths = block_tables(tmp_path)
    figures(run_stages(tmp_path, paths))
    fj = json.load(open(tmp_path / "model_fit.json"))
    pad = abs(fit.compose(fj["params"], tuple(fj["mix"]), [4e9])["rfin"][0])
    compressed_sweep(tmp_path / "tr_sweep.dat", pad_per_emf=pad)
    got = figures(run_cli(FIT, "cubic", "--fit", tmp_path / "model_fit.json", "--sweep",
                          tmp_path / "tr_sweep.dat", "--card", tmp_path / "card.spice"))
    assert got["cubic_resid_db"] < 0.005      # the table's 4 decimals
    fj = json.load(open(tmp_path / "model_fit.json"))
    assert fj["params"]["g3"] / fj["params"]["g1"] == pytest.approx(K3, rel=5e-3)
    assert "+ g3=" in (tmp_path / "card.spice").read_text()


def test_expansion_below_compression_still_fits_a_compressive_cubic(tmp_path):
    """ff_cold (design review F7, G3): a gain that first expands; the cubic, fitted around the
    1 dB point, comes out > 0."""
    paths = block_tables(tmp_path)
    figures(run_stages(tmp_path, paths))
    compressed_sweep(tmp_path / "tr_sweep.dat", expand=(60.0, 0.07, 6.0), pad_per_emf=1.0)
    pts = fit.read_sweep(tmp_path / "tr_sweep.dat")
    assert max(g for _, g in pts) > pts[0][1] + 0.45         # it does expand
    k3, miss, p1, used = fit.fit_cubic(pts, 1.0)
    assert k3 > 0
    assert miss <= fit.CUBIC_BOUND_DB
    # the cubic's own 1 dB point (ratio 1 - 3/4 k3 x^2 = -1 dB) within 1 dB of the sweep's
    x1 = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * k3))
    p1_cubic = 10 * math.log10(x1 ** 2 / (8 * fit.RS) / 1e-3)
    assert abs(p1_cubic - p1) < 1.0


@pytest.mark.parametrize("k3", [0.0, -20.0])
def test_no_compression_fails(tmp_path, k3):
    """A response that never compresses (flat, or expanding): no 1 dB point, exit non-zero."""
    paths = block_tables(tmp_path)
    figures(run_stages(tmp_path, paths))
    compressed_sweep(tmp_path / "tr_sweep.dat", k3=k3)
    assert_refused(run_cli(FIT, "cubic", "--fit", tmp_path / "model_fit.json", "--sweep",
                           tmp_path / "tr_sweep.dat", "--card", tmp_path / "card.spice"))


def test_whole_lna_table_is_refused(tmp_path):
    """Design review G1: the whole LNA's response (v(rfin), v(out)) is never a fit input."""
    paths = block_tables(tmp_path)
    v = fit.compose(TRUE, MIX, FREQ)
    whole = tmp_path / "ac.dat"
    write_table(whole, {"v(rfin)": v["rfin"], "v(out)": v["out"]})
    for stage in ("cg", "nc", "bias", "load"):
        proc = run_stages(tmp_path, paths, **{stage: whole})
        assert_refused(proc)
        assert "whole-LNA" in proc.stderr


def test_missing_table_fails(tmp_path):
    paths = block_tables(tmp_path)
    for stage in ("cg", "nc", "noise200"):
        assert_refused(run_stages(tmp_path, paths, **{stage: tmp_path / "absent.dat"}))
    assert_refused(run_cli(FIT, "cubic", "--fit", tmp_path / "absent.json", "--sweep",
                           tmp_path / "absent.dat", "--card", tmp_path / "card.spice"))


def compare(tmp_path, model_params, true_params=TRUE):
    """fit.py compare on AC tables of the two models composed in the LNA's surroundings."""
    vm = fit.compose(model_params, MIX, FREQ)
    vt = fit.compose(true_params, MIX, FREQ)
    write_table(tmp_path / "model_va_ac.dat", {"v(rfin)": vm["rfin"], "v(out)": vm["out"]})
    write_table(tmp_path / "model_lna_ac.dat", {"v(rfin)": vt["rfin"], "v(out)": vt["out"]})
    compressed_sweep(tmp_path / "tr_sweep.dat")
    compressed_sweep(tmp_path / "model_sweep.dat")
    return run_cli(FIT, "compare", "--fit", tmp_path / "model_fit.json",
                   "--model-ac", tmp_path / "model_va_ac.dat", "--tr-ac", tmp_path / "model_lna_ac.dat",
                   "--model-sweep", tmp_path / "model_sweep.dat", "--tr-sweep", tmp_path / "tr_sweep.dat",
                   "--out", tmp_path / "model_ac.dat")


def test_right_stages_meet_the_gain_row(tmp_path):
    paths = block_tables(tmp_path)
    figures(run_stages(tmp_path, paths))
    p = json.load(open(tmp_path / "model_fit.json"))["params"]
    got = figures(compare(tmp_path, p))
    assert got["gain_err_4g_db"] < 0.01
    assert got["p1db_diff_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("column,scale", [("nc_od", 0.6), ("cg_dr", 0.7)])
def test_wrong_stage_moves_gain_err_past_the_row(tmp_path, column, scale):
    """Design review G1: one stage's block table wrong (the combiner's gmc, or M1's gm, scaled),
    the others right: the model's 4 GHz gain moves more than 1 dB from the transistors'."""
    paths = block_tables(tmp_path)
    t = fit.read_table(paths["nc" if column.startswith("nc") else "cg"])
    cols = {k: (v * scale if k == column else v) for k, v in t.vectors.items()}
    write_table(paths["nc" if column.startswith("nc") else "cg"], cols)
    figures(run_stages(tmp_path, paths))
    p = json.load(open(tmp_path / "model_fit.json"))["params"]
    got = figures(compare(tmp_path, p))
    assert got["gain_err_4g_db"] > fit.GAIN_ERR_LIMIT_DB


def test_sweep_table_short_of_the_staircase_fails(tmp_path):
    t = np.linspace(0, fit.level_ends()[-2], 20000)
    write_table(tmp_path / "tr.dat", {"v(n1)": np.sin(t), "v(rfin)": np.sin(t), "v(out)": np.sin(t)},
                scale_name="time", scale=t)
    assert_refused(run_cli(FIT, "sweep", tmp_path / "tr.dat", "--out", tmp_path / "s.dat"))


def test_decks_stop_at_the_staircase_end():
    """The sweep decks' tran stop is the end of fit.py's last level."""
    end_ns = fit.level_ends()[-1] * 1e9
    for deck in ("benches/model_sweep.sp", "benches/model_va.sp"):
        lines = [l.split() for l in open(f"{ROOT}/{deck}") if l.startswith("tran ")]
        assert len(lines) == 1, deck
        assert lines[0][2] == f"{end_ns:g}n", deck
