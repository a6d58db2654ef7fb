# lna_cg layout: the common-gate input stage of cinlna-sg13 (xschem/lna_cg.sch), drawn from the
# kit's PCells (library SG13_dev) one at a time, wired by hand. The west cell of the core.
#   klayout -zz -r layout/lna_cg.py -rd out=build/layout/lna_cg.gds
# Floorplan (um, the outline's lower-left corner at 0,0; docs/layout.md):
#   y 0-3     vss rail (Metal2) over a ptap row: the substrate tie, 10 um from M1 (LU.b: 20 um)
#   y 8-15    M1, 80 fingers in one row, a dummy finger at each end: source bus (rfin) and
#             gate bus (vbcg) below the row, drain bus (d) above, all Metal2
#   y 8-14    rfin on TopMetal1, from the pad (west edge) over M1's sources to the east edge
#   y 20-29   R1 upright (current along y): d head at y 20, vdd head at y 25 (east side)
#   y 24-64   Cg, 40 x 40 um MIM: top plate (TopMetal1) vbcg, bottom plate (Metal5) vss
# East edge, shared with lna_nc (docs/layout.md, The shared edge of the core): vss Metal2 y 0-3,
# rfin TopMetal1 y 8-14, d Metal3 y 20-22, vdd Metal2 y 26-29.
import os
import pya

OUT = globals().get("out", "build/layout/lna_cg.gds")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("lna_cg")

L = {name: ly.layer(n, d) for name, (n, d) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "prBoundary": (189, 4),
    "Metal2.label": (10, 25), "Metal3.label": (30, 25),
    "TopMetal1.label": (126, 25)}.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(x1, y1, x2, y2))


def row(layer, x1, x2, y1, size, pitch):
    """Square cuts of one size, y1 to y1 + size, spread evenly between x1 and x2."""
    n = int((x2 - x1 - size) / pitch + 1e-9) + 1
    x = x1 + (x2 - x1 - (n - 1) * pitch - size) / 2
    for i in range(n):
        rect(layer, x + i * pitch, y1, x + i * pitch + size, y1 + size)


def pcell(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"lna_cg.py: the kit has no PCell {name} (is KLAYOUT_PATH set?)")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def stack(bottom, top_layer, x, y, cols=2, rows=2):
    """The kit's via stack, centred on x, y."""
    return pcell("via_stack", {"b_layer": bottom, "t_layer": top_layer,
                               "vn_columns": cols, "vn_rows": rows}, x, y)


def label(layer, text, x, y):
    top.shapes(L[layer + ".label"]).insert(pya.DText(text, x, y))


W, H = 55.5, 65.5          # outline: Cg (41.2 um with its plate margin) plus R1 beside M1's row

# --- substrate tie and vss rail --------------------------------------------------------------
# ptap row along the bottom (the kit's ptap1: w across, l up); the vss rail (Metal2, y 0-3)
# joins it by a row of Via1 and runs to the east edge, where lna_nc's rail continues.
pcell("ptap1", {"w": "50u", "l": "1u"}, 0.5, 1.0)
row("Via1", 0.8, 50.2, 1.405, 0.19, 0.5)
rect("Metal2", 0, 0, W, 3)

# --- M1: sg13_lv_nmos w=64u l=0.13u ng=80 (0.8 um fingers), one row ----------------------------
# Finger pitch 0.51 um: sources (rfin) on even strips k = 0..80, drains (d) on odd strips.
# rfin and d leave the row on opposite sides (sources down, drains up), so the two nets face each
# other only along the 0.8 um fingers: drain strips under a source bus coupled d to rfin by 34 fF
# (docs/failures.md, The drawn core, 1).
X0, Y0 = 6.0, 12.0         # M1's PCell origin: its source bus lies under rfin's TopMetal1
NG, P = 80, 0.51
pcell("nmos", {"w": "64u", "l": "0.13u", "ng": str(NG)}, X0, Y0)
xs = lambda k: X0 + 0.15 + P * k                    # centre of source/drain strip k
xg = lambda k: X0 + 0.405 + P * k                   # centre of gate k
SB = (8.7, 10.2)           # source bus (rfin), Metal2, 1.5 um: a stack every 5 um takes its current up
GB = (11.42, 11.80)        # gate bus (vbcg), Metal2, over the gate contacts, 1.2 um off the source bus
DB = (Y0 + 1.1, Y0 + 3.1)  # drain bus (d), Metal2, 2 um: 2.1 mA at its east end

# Gate: the PCell brings no gate contact. Poly strap under the row (0.42 um, 0.18 um from Activ);
# a contact under every drain column, where no source strip passes, with a Via1 on it up to the
# gate bus (a short Metal1 pad: the pads face the source strips); the source strips cross the
# strap on Metal1 between them. rfin to vbcg is C at the pad: 17 fF with a 0.5 um gate bus 0.25 um
# off the source bus and 0.64 um pads, 7 fF now (docs/failures.md, The drawn core, 2).
rect("GatPoly", xg(0) - 0.15, Y0 - 0.60, xg(NG - 1) + 0.15, Y0 - 0.18)
for k in range(1, NG + 1, 2):
    rect("Cont", xs(k) - 0.08, Y0 - 0.47, xs(k) + 0.08, Y0 - 0.31)
    rect("Metal1", xs(k) - 0.135, Y0 - 0.56, xs(k) + 0.135, Y0 - 0.22)   # 0.092 um2 (M1.d)
    rect("Via1", xs(k) - 0.095, Y0 - 0.485, xs(k) + 0.095, Y0 - 0.295)
rect("Metal2", 3.0, GB[0], xs(NG - 1) + 0.2, GB[1])

# Sources down to the source bus, drains up to the drain bus: each strip widened to 0.21 um for
# two Via1 and carrying ~26 uA.
for k in range(NG + 1):
    if k % 2 == 0:                                  # source: down, under the gate bus
        rect("Metal1", xs(k) - 0.105, SB[1] - 0.8, xs(k) + 0.105, Y0 + 0.05)
        for yv in (SB[1] - 0.51, SB[1] - 0.10):
            rect("Via1", xs(k) - 0.095, yv - 0.19, xs(k) + 0.095, yv)
    else:                                           # drain: up
        rect("Metal1", xs(k) - 0.105, Y0 + 0.75, xs(k) + 0.105, DB[0] + 1.4)
        for yv in (DB[0] + 0.5, DB[0] + 1.1):
            rect("Via1", xs(k) - 0.095, yv, xs(k) + 0.095, yv + 0.19)
rect("Metal2", X0 + 0.05, SB[0], X0 + 41.05, SB[1])
rect("Metal2", X0 + 0.05, DB[0], X0 + 41.05, DB[1])

# rfin: the source bus up to TopMetal1 by nine via stacks, 5 um apart; TopMetal1 from the west
# edge (the pad's side) to the east edge, 3.5 um wide over the row, 6 um (y 8-14) for its last
# 3 um at each edge (the pad's wire; the shared edge).
for i in range(9):
    stack("Metal2", "TopMetal1", X0 + 0.55 + 5.0 * i, (SB[0] + SB[1]) / 2)
rect("TopMetal1", 0, 8, W, 11.5)
rect("TopMetal1", 0, 8, 3.0, 14)
rect("TopMetal1", W - 3.0, 8, W, 14)

# Dummy fingers, one a side, with their own Activ 0.21 um off the row (a finger pitch and a half
# from the end gates): gate, source and drain on vss (shorted dummies, dropped by LVS).
for xd in (X0 - 1.02, X0 + 41.10 + 0.21):
    pcell("nmos", {"w": "0.8u", "l": "0.13u", "ng": "1"}, xd, Y0)
    rect("GatPoly", xd + 0.34, Y0 - 0.50, xd + 0.47, Y0 - 0.18)          # gate down to a pad
    rect("GatPoly", xd + 0.255, Y0 - 0.90, xd + 0.555, Y0 - 0.50)
    rect("Cont", xd + 0.325, Y0 - 0.78, xd + 0.485, Y0 - 0.62)
    rect("Metal1", xd + 0.07, 1.5, xd + 0.74, Y0 + 0.05)               # strips, gate, ptap row

# --- vbcg: the gate bus to Cg's top plate --------------------------------------------------------
# the gate bus runs west over the dummy's tie to Metal3 at x 3-4 (clear of the buses), up to a
# stack to TopMetal1 below Cg, TopMetal1 up into the top plate.
row("Via2", 3.05, 3.95, GB[0] + 0.13, 0.19, 0.41)
rect("Metal3", 3.0, GB[0], 4.0, 19.8)
stack("Metal3", "TopMetal1", 3.5, 19.3)
rect("TopMetal1", 2.68, 18.48, 4.32, 26.0)

# --- Cg: cap_cmim 40 x 40 um (2.4 pF) -----------------------------------------------------------
# Top plate (TopMetal1) vbcg; bottom plate (Metal5, 0.6 um beyond the MIM) vss: its ~40 fF to the
# substrate lands on an AC ground (docs/layout.md, Which node takes each MIM's bottom plate).
XC, YC = 3.0, 24.0
pcell("cmim", {"w": "40u", "l": "40u"}, XC, YC)
# bottom plate to vss: a Metal5 tab west to a stack on a Metal2 strap down the west edge
rect("Metal5", 0.5, YC - 0.6, XC, YC + 2.0)
stack("Metal2", "Metal5", 1.5, YC + 0.7)
rect("Metal2", 0.5, 0, 2.5, YC + 1.2)

# --- R1: rppd w=4u l=4.4u b=0, upright (current along y, as RL in lna_nc) ----------------------
# d head (Metal1, y 20.17-20.47) on the d row of the shared edge, vdd head (y 25.13-25.43)
# under the vdd strap; each head to Metal2 by a Via1 row (2.1 mA over ~9 cuts).
XR, YR = 50.0, 20.6
pcell("rppd", {"w": "4u", "l": "4.4u", "b": "0"}, XR, YR)
row("Via1", XR + 0.1, XR + 3.9, YR - 0.375, 0.19, 0.41)                # d head
row("Via1", XR + 0.1, XR + 3.9, YR + 4.585, 0.19, 0.41)                # vdd head
rect("Metal2", XR + 0.02, YR - 0.6, XR + 3.98, YR + 0.04)
row("Via2", XR + 0.1, XR + 3.9, YR - 0.375, 0.19, 0.41)
rect("Metal2", XR + 0.02, YR + 4.36, XR + 3.98, 29.0)

# d: Metal3 (2.5 um) from the drain bus's east end up to y 20-22, over R1's d head, to the east edge
rect("Metal3", X0 + 38.55, DB[0], X0 + 41.05, 22.0)
for yv in (DB[0] + 0.5, DB[0] + 1.3):
    row("Via2", X0 + 38.65, X0 + 40.95, yv, 0.19, 0.41)
rect("Metal3", X0 + 38.55, 20.0, W, 22.0)
# vdd: Metal2 y 26-29 from R1 to the east edge
rect("Metal2", XR + 0.02, 26.0, W, 29.0)

# --- ports and outline ---------------------------------------------------------------------------
label("TopMetal1", "rfin", 1.0, 11.0)             # west: toward the pad
label("Metal3", "d", W - 1.0, 21.0)
label("Metal2", "vdd", W - 1.0, 27.5)
label("Metal2", "vss", W - 1.0, 1.5)
label("TopMetal1", "vbcg", XC + 20.0, YC + 20.0)  # on Cg's top plate
rect("prBoundary", 0, 0, W, H)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"lna_cg.py: wrote {OUT}, outline {W} x {H} um")
