#!/usr/bin/env python3
"""Fit of cinlna-sg13's behavioural model (model/lna_model.va) from its block benches.

the architecture, Model; design review F7, G1, G3. The model is composed of its stages, each
fitted from its own block bench at the corner (benches/model_blocks.sp, benches/model_noise.sp);
the whole LNA's response is never a fit input, so the model's 4 GHz gain is a prediction of the
composed stages and a wrong stage shows in gain_err_4g_db. The only whole-LNA table read for a
fit is the transistors' level sweep, and only for its compression against its own small-signal
gain (the cubic g3, fitted around the 1 dB point).

Stage fits (numpy least squares over FIT_BAND): each short-circuit admittance y_ij (current into
port i per volt on port j) is y = (g + s c) / ((1 + s tau)(1 + s tau2)) where the model has poles
there (the stages' main paths: lna_cg's input and gm1, the aux gates, gma and gmc), else y = g +
s c; the pole form is solved as a linear problem, y = g + s c - s b1 y - s^2 b2 y, reweighted by
the denominator (Sanathanan-Koerner), and its poles are kept only if real and stable. lna_cg and
lna_nc are taken with their gate lines (vbcg; vbnc, vbpc) closed by lna_bias's admittance on
them (benches/model_blocks.sp: the lines carry signal). Bound: over the band, no entry's fit misses by more than Y_BOUND of the
largest admittance in its row (the current at that port); entries the model leaves out (lx to
rfin and d) count as fitted to zero.

Noise: e^2 = vn^2 |1 + Rs Y_sh|^2 + in^2 Rs^2 at Rs = 50 and 200 ohm over NOISE_BAND (4 GHz
+- 0.3 GHz), least squares for vn^2, in^2 >= 0; bound NOISE_BOUND_DB on any point. White sources
hold around the tone only: solved point by point, the core's in^2 rises about as f^2 to f^3 over
2.4-5 GHz (at tt, 0.2e-22 to 1.7e-22 A^2/Hz) while vn^2 stays within 15 %.

Cubic: i = g1 vs - g3 vs^3 on the pad-referred drive vs, g1 the drive's magnitude per volt at the
pad at 4 GHz; the fundamental's gain falls as 1 - 3/4 (g3/g1) x^2 with x the pad amplitude. k3 =
g3/g1 by least squares on the linear gain ratio of the transistors' sweep points compressed by
CUBIC_WINDOW_DB[0] to CUBIC_WINDOW_DB[1] (the first point past the upper edge included), x from
the model's own small-signal input at each level; bound CUBIC_BOUND_DB on those points. g3 <= 0
fails (design review F7).

P1dB: the rule of measure.py p1db, on one staircase transient: gain = |v(out)|/|v(rfin)| at
4 GHz over the last CYCLES periods of each level, small-signal gain that of the lowest level
(-40 dBm), P1dB where the gain first falls 1 dB below it, interpolated linearly between levels;
no crossing fails (the top of a sweep is never a P1dB).

Commands (each prints `name = value` figures and exits non-zero on a refused table or a bound):
  staircase OUT.inc             the sweep's source amplitude (PWL) for the transistor and model decks
  stages --cg --nc --bias --load --noise50 --noise200 --ysh --out FIT.json
  sweep TABLE --out DAT         one staircase transient to (pin_dbm, gain_db) rows
  cubic --fit FIT.json --sweep DAT --card CARD.spice
  compare --fit FIT.json --model-ac --tr-ac --model-sweep --tr-sweep --out model_ac.dat
          [--model-noise --tr-noise --nf-out model_nf.dat]
  iip3 TABLE...                 the records' two-tone transients (make model-records)
"""

import json
import math
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from cinlna.measure import OneLineParser, TableError, noise_figure_db, read_table  # noqa: E402

F_TONE = 4e9
RS = 50.0
FIT_BAND = (2.2e9, 5.5e9)      # the band 2.4-5 GHz with margin on both sides
Y_BOUND = 0.05                 # stage fit: largest miss over the band / largest |y| in the row
NOISE_BAND = (3.7e9, 4.3e9)    # noise fit: white vn and in around the tone
NOISE_BOUND_DB = 1.0           # noise fit: largest miss of e^2, dB
CUBIC_WINDOW_DB = (0.5, 1.5)   # compression of the points the cubic is fitted on, dB
CUBIC_BOUND_DB = 0.3           # cubic fit: largest miss of the gain drop in the window, dB
CONSISTENCY_DB = 0.1           # model deck's AC against the composition computed here, dB
GAIN_ERR_LIMIT_DB = 1.0        # the model_gain row (signoff/cinlna.limits.toml), for the tests

# The staircase: one transient, the tone's available power stepped from -40 dBm to past the
# transistors' 1 dB point (-14.5 to -12.5 dBm over the corners, p1db_transistors), 1 dB apart
# near compression. The first level holds T_FIRST (the tone ramped in over T_RAMP), each next one
# T_STEP after a T_EDGE ramp; a level is read over the last CYCLES periods before its end.
LEVELS_DBM = [-40.0, -30.0, -25.0, -22.0] + [float(p) for p in range(-20, -7)]
# The fine sweep of the records (make model-records, not in CI): 0.25 dB apart from -16 to -10 dBm.
FINE_LEVELS_DBM = [-40.0, -30.0] + [-16.0 + 0.25 * k for k in range(25)]
T_RAMP = 2e-9
T_FIRST = 10e-9
T_EDGE = 0.5e-9
T_STEP = 7e-9
CYCLES = 10

# What lies around the model in its deck (benches/model_va.sp), as benches/dut.spice,
# spice/lna_top.spice, spice/lna_wires.spice and spice/ind_q.spice have it; used for the
# composition computed here (g1's reference, the consistency check, the noise referral).
C_PAD = 100e-15
C_WIRE = {"rfin": 15e-15, "out": 15e-15, "lx": 5e-15}
L_S, Q_S = 4e-9, 8.0
L_L, Q_L = 5e-9, 6.0
F0_Q = 3.5e9

# Block benches' columns (benches/model_blocks.sp): y_ij as <block>_<i><j>, port letters r rfin,
# d d, o out, l lx, g vbcg, n vbnc, p vbpc.
CG_PORTS, NC_PORTS, BIAS_PORTS = "rdg", "rdolnp", "gnp"
CG_COLS = tuple(f"cg_{i}{j}" for j in CG_PORTS for i in CG_PORTS)
NC_COLS = tuple(f"nc_{i}{j}" for j in NC_PORTS for i in NC_PORTS)
BIAS_COLS = tuple(f"bs_{i}{j}" for j in BIAS_PORTS for i in BIAS_PORTS)
LOAD_COLS = ("det_in", "det_out", "mix")
# The stages at the signal ports, their gate lines closed by lna_bias (fit_stages)
CG_SIG = tuple(f"cg_{i}{j}" for j in "rd" for i in "rd")
NC_SIG = tuple(f"nc_{i}{j}" for j in "rdol" for i in "rdol")
POLE_ENTRIES = ("cg_rr", "cg_dr", "nc_rr", "nc_or", "nc_od")
LEFT_OUT = ("nc_lr", "nc_ld", "nc_rl", "nc_dl")
# A whole-LNA response table names the pad and the output (benches/ac.sp, benches/model_lna.sp).
WHOLE_LNA_COLS = ("v(rfin)", "v(out)")


class FitError(Exception):
    """A fit input refused or a fit above its bound."""


# ---------------------------------------------------------------------------------------------
# tables
def stage_table(path, cols, what):
    """A block bench's table: exactly the stage's complex columns; a whole-LNA table is refused."""
    table = read_table(path, "frequency")
    names = set(table.vectors)
    if any(c in names for c in WHOLE_LNA_COLS):
        raise FitError(f"{path}: a whole-LNA response table (v(rfin), v(out)) is refused as a "
                       f"fit input; {what} is fitted from its own block bench (design review G1)")
    if names != set(cols):
        raise FitError(f"{path}: the {what} table must hold exactly {', '.join(cols)} "
                       f"(it holds {', '.join(sorted(names))})")
    for c in cols:
        table.complex(c)
    return table


def band_mask(f, band=FIT_BAND):
    m = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if f[0] > band[0] * (1 + 1e-6) or f[-1] < band[1] * (1 - 1e-6) or np.count_nonzero(m) < 5:
        raise FitError(f"the table ({f[0]:.4g}-{f[-1]:.4g} Hz) does not cover the fit band "
                       f"{band[0]:.4g}-{band[1]:.4g} Hz with 5 points or more")
    return m


# ---------------------------------------------------------------------------------------------
# admittance forms
def y_form(f, g, c, tau=0.0, tau2=0.0):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (g + s * c) / ((1.0 + s * tau) * (1.0 + s * tau2))


def _levy(f, y, poles):
    """(g, c, b1, b2) of y = (g + s c)/(1 + s b1 + s^2 b2), linear least squares reweighted by
    the denominator (Sanathanan-Koerner), with `poles` (1 or 2) terms in the denominator."""
    s = 2j * np.pi * f
    weight = np.ones(len(f))
    for _ in range(10):
        cols = [np.ones_like(s), s] + [-(s ** k) * y for k in range(1, poles + 1)]
        a = np.column_stack(cols) / weight[:, None]
        b = y / weight
        x, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]),
                                rcond=None)
        den = 1.0 + sum(x[1 + k] * s ** k for k in range(1, poles + 1))
        weight = np.abs(den)
    return list(x) + [0.0] * (2 - poles)


def fit_entry(f, y, pole):
    """(g, c, tau, tau2) of y = (g + s c)/((1 + s tau)(1 + s tau2)), least squares: without a pole
    (tau = tau2 = 0) for a plain entry; for a pole entry the best of no pole, one pole and two
    real poles, keeping only poles in the left half-plane (a pole in the right half-plane would
    make the model unstable in a transient)."""
    w = 2 * np.pi * f
    forms = [(float(np.mean(y.real)), float(np.sum(w * y.imag) / np.sum(w * w)), 0.0, 0.0)]
    if pole:
        g, c, b1, _ = _levy(f, y, 1)
        if b1 > 0:
            forms.append((g, c, b1, 0.0))
        g, c, b1, b2 = _levy(f, y, 2)
        disc = b1 * b1 - 4 * b2
        if b2 > 0 and b1 > 0 and disc >= 0:
            # 1 + b1 s + b2 s^2 = (1 + s ta)(1 + s tb), ta + tb = b1, ta tb = b2
            ta = (b1 + math.sqrt(disc)) / 2
            forms.append((g, c, ta, b2 / ta))
    miss = [float(np.max(np.abs(y_form(f, *e) - y))) for e in forms]
    return tuple(float(v) for v in forms[int(np.argmin(miss))])


def matrix(table, block, ports, m):
    """The block's admittance matrix over the band: array (n_f, n, n), [k, i, j] = y_ij."""
    n = len(ports)
    y = np.zeros((np.count_nonzero(m), n, n), dtype=complex)
    for a, i in enumerate(ports):
        for b, j in enumerate(ports):
            y[:, a, b] = table.complex(f"{block}_{i}{j}")[m]
    return y


def close_lines(y, ports, lines, y_bias):
    """The block at its signal ports with its gate lines (lines) loaded by lna_bias (y_bias, on
    the same lines, same order): the lines eliminated, Y_ss - Y_sb (Y_bb + Y_bias)^-1 Y_bs."""
    sig = [k for k, c in enumerate(ports) if c not in lines]
    bl = [ports.index(c) for c in lines]
    yss = y[:, sig][:, :, sig]
    ysb = y[:, sig][:, :, bl]
    ybs = y[:, bl][:, :, sig]
    ybb = y[:, bl][:, :, bl] + y_bias
    return yss - ysb @ np.linalg.solve(ybb, ybs)


def fit_stages(cg, nc, bias, load):
    """Every stage's admittances over FIT_BAND -> (entries, out, residuals); entries[name] =
    (g, c, tau). lna_cg and lna_nc are taken at their signal ports with their gate lines (vbcg;
    vbnc, vbpc) closed by lna_bias's admittance on those lines; the bias's coupling between M1's
    line and the cascodes' lines is left out and counts in the residual."""
    f = cg.scale
    for t in (nc, bias, load):
        if t.scale.shape != f.shape or not np.allclose(t.scale, f, rtol=1e-9):
            raise FitError(f"{t.path} is not on the frequency grid of {cg.path}")
    m = band_mask(f)
    fb = f[m]
    yb = matrix(bias, "bs", BIAS_PORTS, m)
    ycg = close_lines(matrix(cg, "cg", CG_PORTS, m), CG_PORTS, "g", yb[:, :1, :1])
    ync = close_lines(matrix(nc, "nc", NC_PORTS, m), NC_PORTS, "np", yb[:, 1:, 1:])
    ys = {}
    for a, i in enumerate("rd"):
        for b, j in enumerate("rd"):
            ys[f"cg_{i}{j}"] = ycg[:, a, b]
    for a, i in enumerate("rdol"):
        for b, j in enumerate("rdol"):
            ys[f"nc_{i}{j}"] = ync[:, a, b]
    for c in LOAD_COLS:
        ys[c] = load.complex(c)[m]
    bias_scale = np.max(np.abs(yb[:, [0, 1, 2], [0, 1, 2]]), axis=0)
    bias_cross = max(float(np.max(np.abs(yb[:, a, b]))) / min(bias_scale[a], bias_scale[b])
                     for a, b in ((0, 1), (0, 2), (1, 0), (2, 0)))
    e = {}
    for c in CG_SIG + ("nc_rr", "nc_dr", "nc_or", "nc_rd", "nc_dd", "nc_od", "nc_ro", "nc_do") \
            + LOAD_COLS:
        e[c] = fit_entry(fb, ys[c], c in POLE_ENTRIES)
    # out and lx: RL between them (with its coupling col), go and co at out, clx at lx
    g_ol, c_ol, _, _ = fit_entry(fb, 0.5 * (ys["nc_ol"] + ys["nc_lo"]), False)
    g_oo, c_oo, _, _ = fit_entry(fb, ys["nc_oo"], False)
    _, c_ll, _, _ = fit_entry(fb, ys["nc_ll"], False)
    if not g_ol < 0:
        raise FitError("lna_nc: no conductance between out and lx (RL): the nc table is wrong")
    out = {"rl": -1.0 / g_ol, "col": -c_ol, "go": g_oo + g_ol, "co": c_oo + c_ol,
           "clx": c_ll + c_ol}
    e["nc_oo"] = (g_oo, c_oo, 0.0, 0.0)
    e["nc_ol"] = e["nc_lo"] = (g_ol, c_ol, 0.0, 0.0)
    e["nc_ll"] = (-g_ol, c_ll, 0.0, 0.0)
    for c in LEFT_OUT:
        e[c] = (0.0, 0.0, 0.0, 0.0)
    # residuals: each entry against the largest |y| in its row
    rows = {"cg_r": ("cg_rr", "cg_rd"), "cg_d": ("cg_dr", "cg_dd"),
            "nc_r": ("nc_rr", "nc_rd", "nc_ro", "nc_rl"), "nc_d": ("nc_dr", "nc_dd", "nc_do", "nc_dl"),
            "nc_o": ("nc_or", "nc_od", "nc_oo", "nc_ol"), "nc_l": ("nc_lr", "nc_ld", "nc_lo", "nc_ll"),
            "det_in": ("det_in",), "det_out": ("det_out",), "mix": ("mix",)}
    resid = {}
    for row, cols in rows.items():
        scale = max(float(np.max(np.abs(ys[c]))) for c in cols)
        for c in cols:
            resid[c] = float(np.max(np.abs(y_form(fb, *e[c]) - ys[c]))) / scale
    resid["bias_cross"] = bias_cross
    return e, out, resid


def va_params(e, out):
    """The Verilog-A model's parameters (model/lna_model.va) from the fitted entries."""
    p = {}
    p["gcg_in"], p["ccg_in"], p["tcg_in"], p["tcg_in2"] = e["cg_rr"]
    g, c, t, t2 = e["cg_dr"]
    p["gm1"], p["ccg_fwd"], p["t1"], p["t12"] = -g, c, t, t2
    p["gcg_rev"], p["ccg_rev"] = e["cg_rd"][:2]
    p["gd"], p["cd"] = e["cg_dd"][:2]
    p["gna"], p["cna"], p["tna"], p["tna2"] = e["nc_rr"]
    p["gnr"], p["cnr"] = e["nc_rd"][:2]
    p["gnr2"], p["cnr2"] = e["nc_dr"][:2]
    p["gnd"], p["cnd"] = e["nc_dd"][:2]
    p["gfa"], p["cfa"] = e["nc_ro"][:2]
    p["gfc"], p["cfc"] = e["nc_do"][:2]
    p["gma"], p["cma"], p["tma"], p["tma2"] = e["nc_or"]
    p["gmc"], p["cmc"], p["tmc"], p["tmc2"] = e["nc_od"]
    p.update(out)
    p["gdi"], p["cdi"] = e["det_in"][:2]
    p["gdo"], p["cdo"] = e["det_out"][:2]
    return p


def entries_from_params(p):
    """The model's admittance entries (g, c, tau, tau2) as the Verilog-A file implies them."""
    g_rl = 1.0 / p["rl"]
    z = (0.0, 0.0)
    return {
        "cg_rr": (p["gcg_in"], p["ccg_in"], p["tcg_in"], p["tcg_in2"]),
        "cg_dr": (-p["gm1"], p["ccg_fwd"], p["t1"], p["t12"]),
        "cg_rd": (p["gcg_rev"], p["ccg_rev"]) + z,
        "cg_dd": (p["gd"], p["cd"]) + z,
        "nc_rr": (p["gna"], p["cna"], p["tna"], p["tna2"]),
        "nc_rd": (p["gnr"], p["cnr"]) + z,
        "nc_dr": (p["gnr2"], p["cnr2"]) + z,
        "nc_dd": (p["gnd"], p["cnd"]) + z,
        "nc_ro": (p["gfa"], p["cfa"]) + z,
        "nc_do": (p["gfc"], p["cfc"]) + z,
        "nc_or": (p["gma"], p["cma"], p["tma"], p["tma2"]),
        "nc_od": (p["gmc"], p["cmc"], p["tmc"], p["tmc2"]),
        "nc_oo": (p["go"] + g_rl, p["co"] + p["col"]) + z,
        "nc_ol": (-g_rl, -p["col"]) + z,
        "nc_lo": (-g_rl, -p["col"]) + z,
        "nc_ll": (g_rl, p["col"] + p["clx"]) + z,
        "det_in": (p["gdi"], p["cdi"]) + z,
        "det_out": (p["gdo"], p["cdo"]) + z,
    }


def ind_q_admittance(f, l, q):
    """spice/ind_q.spice: L in series with 2 pi f0 L / Q."""
    return 1.0 / (2 * np.pi * F0_Q * l / q + 2j * np.pi * f * l)


def compose(p, mix, f):
    """The model in its deck, small signal, EMF 1 V behind RS: node voltages rfin, d, out, lx.
    mix is the mixer load's (g, c) (its block bench)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    e = entries_from_params(p)
    idx = {"r": 0, "d": 1, "o": 2, "l": 3}
    v = np.zeros((len(f), 4), dtype=complex)
    for k, fk in enumerate(f):
        s = 2j * np.pi * fk
        y = np.zeros((4, 4), dtype=complex)
        for name, ent in e.items():
            if name.startswith("det_"):
                continue
            y[idx[name[3]], idx[name[4]]] += y_form(fk, *ent)
        y[0, 0] += 1 / RS + s * (C_PAD + C_WIRE["rfin"]) + ind_q_admittance(fk, L_S, Q_S) \
            + y_form(fk, *e["det_in"])
        y[2, 2] += s * C_WIRE["out"] + y_form(fk, *e["det_out"]) + y_form(fk, *mix)
        y[3, 3] += s * C_WIRE["lx"] + ind_q_admittance(fk, L_L, Q_L)
        v[k] = np.linalg.solve(y, np.array([1 / RS, 0, 0, 0], dtype=complex))
    return {"rfin": v[:, 0], "d": v[:, 1], "out": v[:, 2], "lx": v[:, 3]}


def drive_per_pad(p, mix, f=F_TONE):
    """|y_or + y_od v(d)/v(rfin)| at f: the drive's magnitude per volt at the pad (g1)."""
    e = entries_from_params(p)
    v = compose(p, mix, [f])
    ratio = v["d"][0] / v["rfin"][0]
    return float(abs(y_form(f, *e["nc_or"]) + y_form(f, *e["nc_od"]) * ratio))


def gain_db(p, mix, f):
    v = compose(p, mix, f)
    return 20 * np.log10(np.abs(v["out"] / v["rfin"]))


# ---------------------------------------------------------------------------------------------
# noise
def fit_noise(n50, n200, ysh):
    f = n50.scale
    for t in (n200, ysh):
        if t.scale.shape != f.shape or not np.allclose(t.scale, f, rtol=1e-9):
            raise FitError(f"{t.path} is not on the frequency grid of {n50.path}")
    m = band_mask(f, NOISE_BAND)
    y = ysh.complex("ysh")[m]
    rows, rhs = [], []
    for rs, t in ((50.0, n50), (200.0, n200)):
        e2 = t.real("inoise_spectrum")[m] ** 2
        rows.append(np.column_stack([np.abs(1 + rs * y) ** 2, np.full(len(y), rs * rs)]))
        rhs.append(e2)
    a = np.vstack(rows)
    b = np.concatenate(rhs)
    # least squares on the relative error, vn^2 and in^2 kept >= 0
    a_w, b_w = a / b[:, None], np.ones_like(b)
    x, *_ = np.linalg.lstsq(a_w, b_w, rcond=None)
    if x[0] < 0 or x[1] < 0:
        k = 1 if x[0] < 0 else 0
        xk = float(np.sum(a_w[:, k]) / np.sum(a_w[:, k] ** 2))
        x = np.zeros(2)
        x[k] = max(xk, 0.0)
    miss = np.max(np.abs(10 * np.log10(np.maximum(a @ x, 1e-60) / b)))
    return math.sqrt(x[0]), math.sqrt(x[1]), float(miss)


# ---------------------------------------------------------------------------------------------
# level sweep
def emf_amplitude(pav_dbm):
    return 2.0 * math.sqrt(2.0 * RS * 1e-3 * 10 ** (pav_dbm / 10))


def level_ends(levels=None):
    levels = LEVELS_DBM if levels is None else levels
    return [T_FIRST + k * T_STEP for k in range(len(levels))]


def staircase_pwl(levels=None):
    """The tone's EMF amplitude against time, as an ngspice PWL source on node am."""
    levels = LEVELS_DBM if levels is None else levels
    ends = level_ends(levels)
    pts = [(0.0, 0.0), (T_RAMP, emf_amplitude(levels[0])), (ends[0], emf_amplitude(levels[0]))]
    for k in range(1, len(levels)):
        a = emf_amplitude(levels[k])
        pts += [(ends[k - 1] + T_EDGE, a), (ends[k], a)]
    body = " ".join(f"{t:.6g} {a:.6g}" for t, a in pts)
    return ("* generated by python/cinlna/fit.py staircase: the tone's EMF amplitude, "
            f"{len(levels)} levels from {levels[0]:g} to {levels[-1]:g} dBm, "
            f"end {ends[-1] * 1e9:g} ns\nvam am 0 pwl({body})\n")


def fundamental_window(t, v, t_end, freq=F_TONE, cycles=CYCLES):
    span = cycles / freq
    if t[0] > t_end - span or t[-1] < t_end - 1e-12:
        raise FitError(f"the transient ({t[0]:.4g}-{t[-1]:.4g} s) does not cover the window "
                       f"ending at {t_end:.4g} s")
    n = 64 * cycles
    grid = t_end - span + span * np.arange(n) / n
    vv = np.interp(grid, t, v)
    return 2.0 * np.sum(vv * np.exp(-2j * np.pi * freq * (grid - grid[0]))) / n


def sweep_points(table, levels=None):
    """(pin_dbm, gain_db) at each level of the staircase transient."""
    t = table.scale
    n1, vin, vout = table.real("v(n1)"), table.real("v(rfin)"), table.real("v(out)")
    pts = []
    for t_end in level_ends(levels):
        emf = fundamental_window(t, n1, t_end)
        a_in = fundamental_window(t, vin, t_end)
        a_out = fundamental_window(t, vout, t_end)
        if abs(emf) == 0 or abs(a_in) == 0:
            raise FitError(f"{table.path}: no tone at {F_TONE:g} Hz before {t_end:.4g} s")
        pav = 10 * math.log10(abs(emf) ** 2 / (8 * RS) / 1e-3)
        pts.append((pav, 20 * math.log10(abs(a_out) / abs(a_in))))
    levels = [p for p, _ in pts]
    if any(b - a < 0.1 for a, b in zip(levels, levels[1:])):
        raise FitError(f"{table.path}: the levels do not rise")
    return pts


def p1db(points):
    """measure.py p1db's rule: first fall 1 dB below the lowest level's gain, linear between levels."""
    if len(points) < 4:
        raise FitError(f"{len(points)} levels: a compression sweep needs at least 4")
    if points[0][0] > -30.0:
        raise FitError(f"lowest level {points[0][0]:.1f} dBm is above -30 dBm: no small-signal gain")
    g0 = points[0][1]
    for (pa, ga), (pb, gb) in zip(points, points[1:]):
        if gb <= g0 - 1.0:
            return pa + (g0 - 1.0 - ga) * (pb - pa) / (gb - ga)
    raise FitError(f"no 1 dB compression up to {points[-1][0]:.1f} dBm (gain {points[-1][1]:.2f} dB "
                   f"against {g0:.2f} dB): the top of a sweep is never a P1dB (design review F7)")


def read_sweep(path):
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as exc:
        raise FitError(f"{path}: cannot be read ({exc})") from None
    if data.shape[1] != 2 or data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: not a sweep table (pin_dbm, gain_db) of 4 levels or more")
    return [(float(a), float(b)) for a, b in data]


def write_sweep(path, points, what):
    with open(path, "w") as fh:
        fh.write(f"# {what}: input level (available power, dBm) and gain v(out)/v(rfin) at 4 GHz (dB)\n")
        fh.write("# pin_dbm gain_db\n")
        for p, g in points:
            fh.write(f"{p:.4f} {g:.4f}\n")


def fit_cubic(points, pad_per_emf):
    """k3 = g3/g1 from the compressed points; x = pad amplitude of the model at each level."""
    p1 = p1db(points)
    g0 = points[0][1]
    drop = np.array([g - g0 for _, g in points])
    lo, hi = CUBIC_WINDOW_DB
    idx = []
    for k, d in enumerate(drop):
        if d <= -lo:
            idx.append(k)
            if d <= -hi:
                break
    if len(idx) < 3 or not any(drop[k] > -1.0 for k in idx) or not any(drop[k] <= -1.0 for k in idx):
        raise FitError(f"{len(idx)} sweep points compressed by {lo:g} to {hi:g} dB, not on both "
                       "sides of the 1 dB point: levels too sparse near compression")
    x = np.array([pad_per_emf * emf_amplitude(points[k][0]) for k in idx])
    r = 10 ** (drop[idx] / 20)
    k3 = float(np.sum((1 - r) * x ** 2) / (0.75 * np.sum(x ** 4)))
    with np.errstate(divide="ignore", invalid="ignore"):
        model = 20 * np.log10(np.abs(1 - 0.75 * k3 * x ** 2))
    miss = float(np.max(np.abs(model - drop[idx])))
    return k3, miss, p1, [points[k][0] for k in idx]


# ---------------------------------------------------------------------------------------------
def model_card(params):
    keys = ["vn", "in", "gcg_in", "ccg_in", "tcg_in", "tcg_in2", "gm1", "ccg_fwd", "t1", "t12",
            "gcg_rev", "ccg_rev", "gd", "cd", "gna", "cna", "tna", "tna2", "gnd", "cnd", "gnr", "cnr",
            "gnr2", "cnr2", "gfa", "cfa", "gfc", "cfc", "gma", "cma", "tma", "tma2", "gmc", "cmc",
            "tmc", "tmc2", "go", "co", "rl", "col", "clx", "gdi", "cdi", "gdo", "cdo", "g1", "g3"]
    lines = ["* generated by python/cinlna/fit.py cubic: the model's parameters at this corner",
             ".model lna_fit cinlna_model"]
    for k in keys:
        lines.append(f"+ {k}={params[k]:.10g}")
    return "\n".join(lines) + "\n"


def figure(name, value, fmt="%.6g"):
    print(f"{name} = {fmt % value}")


def cmd_stages(a):
    cg = stage_table(a.cg, CG_COLS, "lna_cg")
    nc = stage_table(a.nc, NC_COLS, "lna_nc")
    bias = stage_table(a.bias, BIAS_COLS, "lna_bias")
    load = stage_table(a.load, LOAD_COLS, "detectors' and mixer load")
    e, out, resid = fit_stages(cg, nc, bias, load)
    p = va_params(e, out)
    n50 = read_table(a.noise50, "frequency")
    n200 = read_table(a.noise200, "frequency")
    ysh = read_table(a.ysh, "frequency")
    for t in (n50, n200):
        if set(t.vectors) != {"inoise_spectrum"}:
            raise FitError(f"{t.path}: a noise table holds inoise_spectrum alone")
    vn, i_n, noise_miss = fit_noise(n50, n200, ysh)
    p["vn"], p["in"] = vn, i_n
    mix = e["mix"]
    worst = max(resid, key=resid.get)
    figure("fit_y_resid", resid[worst], "%.4f")
    figure("fit_noise_resid_db", noise_miss, "%.4f")
    # the stages in their own words
    figure("cg_rin_ohm", 1 / p["gcg_in"], "%.4g")
    figure("cg_a1", p["gm1"] / p["gd"], "%.4g")
    figure("cg_pole_d_ghz", p["gd"] / (2 * np.pi * p["cd"]) / 1e9 if p["cd"] > 0 else float("inf"), "%.4g")
    figure("gma_4g_ms", 1e3 * abs(y_form(F_TONE, *e["nc_or"])), "%.4g")
    figure("gmc_4g_ms", 1e3 * abs(y_form(F_TONE, *e["nc_od"])), "%.4g")
    figure("rl_ohm", p["rl"], "%.4g")
    figure("vn_nv", 1e9 * vn, "%.4g")
    figure("in_pa", 1e12 * i_n, "%.4g")
    with open(a.out, "w") as fh:
        json.dump({"params": p, "mix": list(mix), "resid": resid, "noise_resid_db": noise_miss},
                  fh, indent=1)
    if resid[worst] > Y_BOUND:
        raise FitError(f"stage fit: {worst} misses by {resid[worst]:.3f} of its row's largest "
                       f"admittance over {FIT_BAND[0]:.3g}-{FIT_BAND[1]:.3g} Hz, bound {Y_BOUND}")
    if noise_miss > NOISE_BOUND_DB:
        raise FitError(f"noise fit misses by {noise_miss:.2f} dB, bound {NOISE_BOUND_DB} dB")
    return 0


def load_fit(path):
    try:
        with open(path) as fh:
            fit = json.load(fh)
    except (OSError, ValueError) as exc:
        raise FitError(f"{path}: cannot be read ({exc})") from None
    for k in ("params", "mix"):
        if k not in fit:
            raise FitError(f"{path}: no '{k}' (run fit.py stages first)")
    return fit


def cmd_sweep(a):
    pts = sweep_points(read_table(a.table, "time"), FINE_LEVELS_DBM if a.fine else None)
    write_sweep(a.out, pts, a.what)
    if a.fine:
        figure(f"{a.prefix}p1db_fine_dbm", p1db(pts), "%.4f")
    return 0


def iip3_figures(tables, f1=4.0e9, f2=4.1e9, span=10e-9):
    """IIP3 (dBm of available power per tone) from two-tone transients, one table a level: the
    fundamental at f1 and the product at 2 f1 - f2 in v(out) over the last `span` seconds (a whole
    number of periods of f1, f2 and 2 f1 - f2), the tone's level from v(n1) at f1."""
    fim = 2 * f1 - f2
    out = []
    for table in tables:
        t = table.scale
        res = {}
        for name, f in (("emf", f1), ("out1", f1), ("out3", fim)):
            cyc = f * span
            if abs(cyc - round(cyc)) > 1e-6:
                raise FitError(f"{span:g} s is not a whole number of periods at {f:g} Hz")
            v = table.real("v(n1)" if name == "emf" else "v(out)")
            res[name] = abs(fundamental_window(t, v, t[-1], f, int(round(cyc))))
        if res["out3"] == 0 or res["emf"] == 0:
            raise FitError(f"{table.path}: no tone or no product")
        pin = 10 * math.log10((res["emf"] / 2) ** 2 / (2 * RS) / 1e-3)
        out.append((pin, pin + 20 * math.log10(res["out1"] / res["out3"]) / 2,
                    20 * math.log10(res["out1"]), 20 * math.log10(res["out3"])))
    out.sort()
    return out


def cmd_iip3(a):
    pts = iip3_figures([read_table(f, "time") for f in a.tables])
    for k, (pin, iip3, p1, p3) in enumerate(pts):
        figure(f"{a.prefix}iip3_{k}_pin_dbm", pin, "%.3f")
        figure(f"{a.prefix}iip3_{k}_dbm", iip3, "%.3f")
    if len(pts) >= 2:
        (pa, _, f1a, f3a), (pb, _, f1b, f3b) = pts[0], pts[-1]
        figure(f"{a.prefix}im3_slope", (f3b - f3a) / (pb - pa), "%.3f")
    return 0


def cmd_cubic(a):
    fit = load_fit(a.fit)
    p, mix = fit["params"], tuple(fit["mix"])
    pts = read_sweep(a.sweep)
    v = compose(p, mix, [F_TONE])
    pad_per_emf = float(abs(v["rfin"][0]))
    g1 = drive_per_pad(p, mix)
    k3, miss, p1_tr, used = fit_cubic(pts, pad_per_emf)
    p["g1"], p["g3"] = g1, k3 * g1
    fit["cubic"] = {"k3": k3, "resid_db": miss, "levels_dbm": used, "p1db_tr_dbm": p1_tr}
    with open(a.fit, "w") as fh:
        json.dump(fit, fh, indent=1)
    figure("g1_ms", 1e3 * g1, "%.5g")
    figure("g3_ma_per_v3", 1e3 * p["g3"], "%.5g")
    figure("cubic_resid_db", miss, "%.4f")
    figure("cubic_points", len(used), "%d")
    if not p["g3"] > 0:
        raise FitError(f"g3 = {p['g3']:.4g} A/V^3 <= 0: the model would never compress (design review F7)")
    if miss > CUBIC_BOUND_DB:
        raise FitError(f"cubic fit misses by {miss:.3f} dB around compression, bound {CUBIC_BOUND_DB} dB")
    with open(a.card, "w") as fh:
        fh.write(model_card(p))
    return 0


def ac_gain(table):
    vin, vout = table.complex("v(rfin)"), table.complex("v(out)")
    return 20 * np.log10(np.abs(vout / vin))


def cmd_compare(a):
    fit = load_fit(a.fit)
    p, mix = fit["params"], tuple(fit["mix"])
    tm, tt = read_table(a.model_ac, "frequency"), read_table(a.tr_ac, "frequency")
    f = tm.scale
    if tt.scale.shape != f.shape or not np.allclose(tt.scale, f, rtol=1e-9):
        raise FitError(f"{a.model_ac} and {a.tr_ac} are not on one frequency grid")
    if not (f[0] <= F_TONE <= f[-1]):
        raise FitError(f"{a.model_ac}: does not cover {F_TONE:g} Hz")
    gm, gt = ac_gain(tm), ac_gain(tt)
    g_model = float(np.interp(F_TONE, f, gm))
    g_tr = float(np.interp(F_TONE, f, gt))
    g_comp = gain_db(p, mix, f)
    consistency = float(np.max(np.abs(g_comp - gm)))
    with open(a.out, "w") as fh:
        fh.write("# model (Verilog-A, fitted from the block benches) and transistors' gain "
                 "v(out)/v(rfin), dB\n# freq_hz model_gain_db tr_gain_db\n")
        for row in zip(f, gm, gt):
            fh.write(f"{row[0]:.6e} {row[1]:.4f} {row[2]:.4f}\n")
    p1_m = p1db(read_sweep(a.model_sweep))
    p1_t = p1db(read_sweep(a.tr_sweep))
    figure("gain_model_4g_db", g_model, "%.4f")
    figure("gain_tr_4g_db", g_tr, "%.4f")
    figure("gain_err_4g_db", abs(g_model - g_tr), "%.4f")
    figure("model_consistency_db", consistency, "%.4f")
    figure("p1db_dbm", p1_m, "%.4f")
    figure("p1db_tr_dbm", p1_t, "%.4f")
    figure("p1db_diff_db", abs(p1_m - p1_t), "%.4f")
    if a.model_noise or a.tr_noise or a.nf_out:
        if not (a.model_noise and a.tr_noise and a.nf_out):
            raise FitError("--model-noise, --tr-noise and --nf-out go together")
        nm, nt = read_table(a.model_noise, "frequency"), read_table(a.tr_noise, "frequency")
        if nm.scale.shape != nt.scale.shape or not np.allclose(nm.scale, nt.scale, rtol=1e-9):
            raise FitError(f"{a.model_noise} and {a.tr_noise} are not on one frequency grid")
        nfm = noise_figure_db(nm.real("inoise_spectrum"), RS)
        nft = noise_figure_db(nt.real("inoise_spectrum"), RS)
        with open(a.nf_out, "w") as fh:
            fh.write("# NF of the model (white vn, in fitted at 4 GHz) and of the transistors, dB\n"
                     "# freq_hz model_nf_db tr_nf_db\n")
            for row in zip(nm.scale, nfm, nft):
                fh.write(f"{row[0]:.6e} {row[1]:.4f} {row[2]:.4f}\n")
        figure("nf_model_4g_db", float(np.interp(F_TONE, nm.scale, nfm)), "%.4f")
        figure("nf_tr_4g_db", float(np.interp(F_TONE, nt.scale, nft)), "%.4f")
    if consistency > CONSISTENCY_DB:
        raise FitError(f"the model deck's gain differs from the fitted composition by {consistency:.3f} dB "
                       f"(bound {CONSISTENCY_DB} dB): model/lna_model.va and fit.py disagree")
    return 0


def main(argv=None):
    ap = OneLineParser(prog="fit.py", description="Fit of cinlna-sg13's behavioural model.")
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=OneLineParser)
    p = sub.add_parser("staircase")
    p.add_argument("out")
    p.add_argument("--fine", action="store_true", help="the records' fine staircase (FINE_LEVELS_DBM)")
    p = sub.add_parser("stages")
    for k in ("cg", "nc", "bias", "load", "noise50", "noise200", "ysh", "out"):
        p.add_argument("--" + k, required=True)
    p = sub.add_parser("sweep")
    p.add_argument("table")
    p.add_argument("--out", required=True)
    p.add_argument("--what", default="level sweep")
    p.add_argument("--fine", action="store_true", help="the records' fine staircase (FINE_LEVELS_DBM)")
    p.add_argument("--prefix", default="")
    p = sub.add_parser("iip3")
    p.add_argument("tables", nargs="+")
    p.add_argument("--prefix", default="")
    p = sub.add_parser("cubic")
    for k in ("fit", "sweep", "card"):
        p.add_argument("--" + k, required=True)
    p = sub.add_parser("compare")
    for k in ("fit", "model-ac", "tr-ac", "model-sweep", "tr-sweep", "out"):
        p.add_argument("--" + k, required=True)
    p.add_argument("--model-noise", help="the model's .noise table (inoise_spectrum)")
    p.add_argument("--tr-noise", help="the transistors' .noise table (inoise_spectrum)")
    p.add_argument("--nf-out", help="table of both NFs against frequency")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "staircase":
            with open(a.out, "w") as fh:
                fh.write(staircase_pwl(FINE_LEVELS_DBM if a.fine else None))
            return 0
        return {"stages": cmd_stages, "sweep": cmd_sweep, "cubic": cmd_cubic,
                "compare": cmd_compare, "iip3": cmd_iip3}[a.cmd](a)
    except (FitError, TableError) as exc:
        sys.stderr.write(f"fit.py {a.cmd}: {exc}\n")
        return 1


if __name__ == "__main__":
    sys.exit(main())
