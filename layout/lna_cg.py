# lna_cg layout: the common-gate input stage of cinlna-sg13 (xschem/lna_cg.sch), drawn from the
# kit's PCells (library SG13_dev) one at a time, wired by hand. The west cell of the core.
#   klayout -zz -r layout/lna_cg.py -rd out=build/layout/lna_cg.gds
# Besides the GDS it writes the current-density route list, build/layout/lna_cg.routes.json (the
# architecture, Layout, "Current density"), from the coordinates drawn here.
# Floorplan (um, the outline's lower-left corner at 0,0; docs/layout.md):
#   y 0-3     vss rail (Metal2) along the south edge, over the ring's lower side
#   y 1-16.8  substrate-tap ring (ptap, Metal1) closed around M1, tied to the vss rail along its
#             lower side and to the vss strap (Metal2, x 0.5-2.5) along its west side
#   y 8-10.3  rfin on TopMetal1 from the pad (west edge) to the source bus's west end, and from
#             its east end to the east edge; none over the row
#   y 8.5-15  M1, 80 fingers in one row, a dummy finger at each end: source bus (rfin) and gate
#             bus (vbcg) below the row, drain bus (d, widening eastward) above, all Metal2
#   y 20-26   R1 upright (current along y) above the drain bus's east end: d head at y 20.3,
#             vdd head at y 25.9; the vdd riser (Metal4, x 49.8-53.2) east of it from the south
#             edge to the vdd strap (Metal2, y 26-29)
#   y 24-64   Cg, 40 x 40 um MIM: top plate (TopMetal1) vbcg, bottom plate (Metal5) vss
# Ports, each drawn to the outline and labelled on its shape at the edge:
#   west  rfin  TopMetal1 y 8.0-10.3 (toward the pad)
#   east, shared with lna_nc (docs/layout.md, The shared edge of the core): vss Metal2 y 0-3,
#         rfin TopMetal1 y 8-14, d Metal3 y 20-22, vdd Metal2 y 26-29
#   south (shared with the blocks to come): vss Metal2 x 0-54.3 (the rail, y 0-3);
#         vbcg Metal3 x 3.0-4.0; vdd Metal4 x 49.8-53.2
# DC currents (the architecture, Layout): M1's current comes from vdd (the south riser), through
# R1 to d and M1, and leaves by rfin at the west edge toward the off-core choke. The vdd riser and
# the vss rail are drawn for lna_nc's currents too (aux on vdd, mc and aux on vss), as an upper
# bound: lna_nc may draw them across the shared edge. vbcg, rfin's run east of M1 and d's run
# east of R1 carry no DC (gates and capacitor plates).
import json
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
    "Metal2.label": (10, 25), "Metal3.label": (30, 25), "Metal4.label": (50, 25),
    "TopMetal1.label": (126, 25)}.items()}
ROUTES = []


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(x1, y1, x2, y2))


def row(layer, x1, x2, y1, size, pitch):
    """Square cuts of one size, y1 to y1 + size, spread evenly between x1 and x2."""
    n = int((x2 - x1 - size) / pitch + 1e-9) + 1
    x = x1 + (x2 - x1 - (n - 1) * pitch - size) / 2
    for i in range(n):
        rect(layer, x + i * pitch, y1, x + i * pitch + size, y1 + size)


def column(layer, x1, y1, y2, size, pitch):
    """Square cuts of one size, x1 to x1 + size, spread evenly between y1 and y2."""
    n = int((y2 - y1 - size) / pitch + 1e-9) + 1
    y = y1 + (y2 - y1 - (n - 1) * pitch - size) / 2
    for i in range(n):
        rect(layer, x1, y + i * pitch, x1 + size, y + i * pitch + size)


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


def route(name, layer, current, share=1.0, cut=None, box=None):
    """One DC route for layout/rules.py: a cut segment across a metal, or a box around cuts."""
    r = {"name": name, "layer": layer}
    if cut is not None:
        r["cut"] = [round(v, 4) for v in cut]
    else:
        r["box"] = [round(v, 4) for v in box]
    r["current"] = current
    r["share"] = round(share, 6)
    ROUTES.append(r)


W, H = 54.3, 65.5          # outline: Cg (41.2 um with its plate margin), R1 and the vdd riser east

# --- vss rail ------------------------------------------------------------------------------------
# Metal2 y 0-3 along the whole south edge: the vss port toward the blocks to come and, at the
# east end, the shared edge's vss row. 3 um carries 6 mA (2 mA/um): lna_nc's Mc and aux stack
# return to vss, and if they come this way the rail carries both.
rect("Metal2", 0, 0, W, 3)
route("vss rail to the shared edge", "Metal2", ["mc", "aux"], cut=[W - 0.5, -0.5, W - 0.5, 3.5])

# --- substrate-tap ring around M1 ----------------------------------------------------------------
# Four of the kit's ptap1 (Activ + pSD with contacts and Metal1) abutting into a closed ring,
# 0.6-1 um wide, 0.7 um and more from M1's Activ; its Metal1 drawn over as one closed ring (the
# PCells' own Metal1 stops short of their ends). Lower side under the vss rail, west side under
# the vss strap, each joined to it by Via1: every N+ point of M1 lies within 8 um of the ring.
RX0, RX1, RY0, RY1 = 0.9, 49.4, 1.0, 16.8      # the ring's outer edges
pcell("ptap1", {"w": f"{RX1 - RX0:.2f}u", "l": "1u"}, RX0, RY0)                 # south side
pcell("ptap1", {"w": f"{RX1 - RX0:.2f}u", "l": "0.6u"}, RX0, RY1 - 0.6)         # north side
pcell("ptap1", {"w": "0.6u", "l": f"{RY1 - 0.6 - RY0 - 1.0:.2f}u"}, RX0 + 0.3, RY0 + 1.0)  # west
pcell("ptap1", {"w": "0.6u", "l": f"{RY1 - 0.6 - RY0 - 1.0:.2f}u"}, RX1 - 0.6, RY0 + 1.0)  # east
rect("Metal1", RX0 + 0.08, RY0 + 0.18, RX1 - 0.08, RY0 + 0.82)
rect("Metal1", RX0 + 0.08, RY1 - 0.42, RX1 - 0.08, RY1 - 0.18)
rect("Metal1", RX0 + 0.38, RY0 + 0.18, RX0 + 0.82, RY1 - 0.18)
rect("Metal1", RX1 - 0.52, RY0 + 0.18, RX1 - 0.08, RY1 - 0.18)
row("Via1", RX0 + 0.2, RX1 - 0.2, RY0 + 0.405, 0.19, 0.5)                      # to the rail
column("Via1", RX0 + 0.505, RY0 + 1.3, 16.0, 0.19, 0.6)                         # to the strap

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
SB = (8.5, 10.2)           # source bus (rfin), Metal2, 1.7 um: all of M1's current at its west end
GB = (11.42, 11.80)        # gate bus (vbcg), Metal2, over the gate contacts, 1.2 um off the source bus
DB = (Y0 + 1.1, Y0 + 3.1)  # drain bus (d), Metal2, 2 um at its east end, where all of M1's current is
# The drain bus gathers current eastward: 0.8 um over the west 14 um of the row (at most 14/41 of
# M1's current: 0.9 mA at 2.6 mA), 1.35 um over the next 13 um (27/41: 1.7 mA), 2 um to the riser;
# each drain strip has two Via1 to it where it is 1.35 um or more, one where it is 0.8 um.
DSEC = [(X0 + 0.05, X0 + 14.0, DB[0] + 0.8), (X0 + 14.0, X0 + 27.0, DB[0] + 1.35),
        (X0 + 27.0, X0 + 41.05, DB[1])]

# Gate: the PCell brings no gate contact. Poly strap under the row (0.42 um, 0.18 um from Activ);
# a contact under every fourth drain column (4.08 um apart), where no source strip passes, with a
# Via1 on it up to the gate bus (a short Metal1 pad: the pads face the source strips); the source
# strips cross the strap on Metal1 between them. rfin to vbcg is C at the pad: 17 fF with a 0.5 um
# gate bus 0.25 um off the source bus and 0.64 um pads (docs/failures.md, The drawn core, 2);
# a pad at every drain column gave 8.2 fF, every other one 6.7 fF (signoff extract of this cell);
# the strap's 10 squares between two contacts, fed from both ends, add well under an ohm to the
# gate of the whole row.
rect("GatPoly", xg(0) - 0.15, Y0 - 0.60, xg(NG - 1) + 0.15, Y0 - 0.18)
for k in range(1, NG + 1, 8):
    rect("Cont", xs(k) - 0.08, Y0 - 0.47, xs(k) + 0.08, Y0 - 0.31)
    rect("Metal1", xs(k) - 0.135, Y0 - 0.56, xs(k) + 0.135, Y0 - 0.22)   # 0.092 um2 (M1.d)
    rect("Via1", xs(k) - 0.095, Y0 - 0.485, xs(k) + 0.095, Y0 - 0.295)
rect("Metal2", 3.0, GB[0], xs(NG - 1) + 0.2, GB[1])

# Sources down to the source bus, drains up to the drain bus: each strip widened to 0.21 um for
# two Via1. Each strip but the two end sources carries 1/40 of M1's current; the narrowest piece
# of its route is the PCell's own 0.16 um Metal1 on the diffusion, with two contacts.
for k in range(NG + 1):
    if k % 2 == 0:                                  # source: down, under the gate bus
        rect("Metal1", xs(k) - 0.105, SB[1] - 0.8, xs(k) + 0.105, Y0 + 0.05)
        for yv in (SB[1] - 0.51, SB[1] - 0.10):
            rect("Via1", xs(k) - 0.095, yv - 0.19, xs(k) + 0.095, yv)
    else:                                           # drain: up
        two = xs(k) > DSEC[0][1]
        rect("Metal1", xs(k) - 0.105, Y0 + 0.75, xs(k) + 0.105, DB[0] + (1.4 if two else 0.9))
        for yv in (DB[0] + 0.5, DB[0] + 1.1)[:2 if two else 1]:
            rect("Via1", xs(k) - 0.095, yv, xs(k) + 0.095, yv + 0.19)
rect("Metal2", X0 + 0.05, SB[0], X0 + 41.05, SB[1])
for x1, x2, ytop in DSEC:
    rect("Metal2", x1, DB[0], x2, ytop)
for x1, x2, ytop in DSEC[:2]:
    route(f"drain bus, {ytop - DB[0]:.2f} um part, Metal2", "Metal2", "m1", (x2 - X0) / 41.1,
          cut=[x2 - 0.1, DB[0] - 0.2, x2 - 0.1, DB[1] + 0.2])
for k, net in ((40, "source"), (41, "drain")):
    route(f"M1 {net} strip (one of 40), Metal1 on the diffusion", "Metal1", "m1", 1 / 40,
          cut=[xs(k) - 0.2, Y0 + 0.4, xs(k) + 0.2, Y0 + 0.4])
    route(f"M1 {net} strip (one of 40), contacts", "Cont", "m1", 1 / 40,
          box=[xs(k) - 0.2, Y0 - 0.05, xs(k) + 0.2, Y0 + 0.85])
route("M1 source strip (one of 40) to the source bus, Via1", "Via1", "m1", 1 / 40,
      box=[xs(40) - 0.2, SB[0], xs(40) + 0.2, SB[1]])
route("M1 drain strip (one of 40) to the drain bus, Via1", "Via1", "m1", 1 / 40,
      box=[xs(1) - 0.2, DB[0], xs(1) + 0.2, DB[1]])          # one cut where the bus is narrow

# rfin: the source bus carries M1's current west (1.7 um: 3.4 mA) to three via stacks at its west
# end (12 cuts of Via2 to Via4, 3 of TopVia1), up to TopMetal1 2.3 um wide (15 mA/um) to the west
# edge (the pad's side). A fourth stack at the bus's east end takes rfin (no DC) up to TopMetal1
# to the east edge, 6 um (y 8-14) for its last 1.7 um at the shared edge. No TopMetal1 runs over
# the row: with it (and a stack every 5 um) rfin had 3.8 fF more (signoff extract of this cell).
STX = [X0 + 0.55, X0 + 2.55, X0 + 4.55]
STE = X0 + 40.55
for x in STX + [STE]:
    stack("Metal2", "TopMetal1", x, (SB[0] + SB[1]) / 2)
rect("TopMetal1", 0, 8.0, STX[-1] + 0.82, 10.3)
rect("TopMetal1", STE - 0.82, 8.0, W, 10.3)
rect("TopMetal1", W - 1.7, 8.0, W, 14.0)
route("source bus east of the stacks, Metal2", "Metal2", "m1",
      cut=[STX[-1] + 1.2, SB[0] - 0.3, STX[-1] + 1.2, SB[1] + 0.3])
for via in ("Via2", "Via3", "Via4", "TopVia1"):
    route(f"source bus to rfin's TopMetal1, three stacks, {via}", via, "m1",
          box=[X0, SB[0] - 0.6, STX[-1] + 1.0, SB[1] + 0.6])
route("rfin to the west edge, TopMetal1", "TopMetal1", "m1", cut=[1.0, 7.5, 1.0, 10.8])

# Dummy fingers, one a side, with their own Activ 0.21 um off the row (a finger pitch and a half
# from the end gates): gate, source and drain on vss (shorted dummies, dropped by LVS), tied by
# Metal1 to the ring's nearest side.
for xd, xr in ((X0 - 1.02, RX0 + 0.38), (X0 + 41.10 + 0.21, RX1 - 0.08)):
    pcell("nmos", {"w": "0.8u", "l": "0.13u", "ng": "1"}, xd, Y0)
    rect("GatPoly", xd + 0.34, Y0 - 0.50, xd + 0.47, Y0 - 0.18)          # gate down to a pad
    rect("GatPoly", xd + 0.255, Y0 - 0.90, xd + 0.555, Y0 - 0.50)
    rect("Cont", xd + 0.325, Y0 - 0.78, xd + 0.485, Y0 - 0.62)
    rect("Metal1", xd + 0.07, Y0 - 0.90, xd + 0.74, Y0 + 0.05)         # strips and gate pad
    rect("Metal1", min(xr, xd + 0.07), Y0 - 0.90, max(xr, xd + 0.74), Y0 - 0.40)   # to the ring

# --- vbcg: the gate bus to Cg's top plate and the south edge -------------------------------------
# the gate bus runs west over the dummy's tie to Metal3 at x 3-4 (clear of the buses), which runs
# down over the ring and the vss rail to the south edge (the port) and up to a stack to
# TopMetal1 below Cg, TopMetal1 up into the top plate. No DC.
row("Via2", 3.05, 3.95, GB[0] + 0.13, 0.19, 0.41)
rect("Metal3", 3.0, 0, 4.0, 19.8)
stack("Metal3", "TopMetal1", 3.5, 19.3)
rect("TopMetal1", 2.68, 18.48, 4.32, 26.0)

# --- Cg: cap_cmim 40 x 40 um (2.4 pF) -----------------------------------------------------------
# Top plate (TopMetal1) vbcg; bottom plate (Metal5, 0.6 um beyond the MIM) vss: its ~40 fF to the
# substrate lands on an AC ground (docs/layout.md, Which node takes each MIM's bottom plate).
XC, YC = 3.0, 24.0
pcell("cmim", {"w": "40u", "l": "40u"}, XC, YC)
# bottom plate to vss: a Metal5 tab west to a stack on a Metal2 strap down the west edge, over the
# ring's west side, into the rail
rect("Metal5", 0.5, YC - 0.6, XC, YC + 2.0)
stack("Metal2", "Metal5", 1.5, YC + 0.7)
rect("Metal2", 0.5, 0, 2.5, YC + 1.2)

# --- R1: rppd w=4u l=5.0u b=0, upright (current along y, as RL in lna_nc) ----------------------
# Right above the drain bus's east end, so that d's DC path (R1's d head, the Metal3 riser, the
# drain bus) is 7 um long. d head (Metal1, y 20.17-20.47) to Metal2 by a Via1 row and to Metal3
# by a Via2 row; vdd head (y 25.73-26.03) to the vdd strap by a Via1 row (~9 cuts a row: 0.4 mA
# each takes 3.6 mA). 4 um of rppd takes 4.8 mA (1.2 mA/um of width). Each head's contact is the
# PCell's one 3.86 um bar, which the rule script counts as the 11 minimum contacts at the 0.34 um
# pitch that fit along it (0.3 mA a contact: 3.3 mA).
XR, YR = 44.3, 20.6
pcell("rppd", {"w": "4u", "l": "5.0u", "b": "0"}, XR, YR)
row("Via1", XR + 0.1, XR + 3.9, YR - 0.375, 0.19, 0.41)                # d head
row("Via1", XR + 0.1, XR + 3.9, YR + 5.185, 0.19, 0.41)                # vdd head
rect("Metal2", XR + 0.02, YR - 0.6, XR + 3.98, YR + 0.04)
row("Via2", XR + 0.1, XR + 3.9, YR - 0.375, 0.19, 0.41)
rect("Metal3", XR + 0.02, YR - 0.6, XR + 3.98, YR + 0.04)
rect("Metal2", XR + 0.02, YR + 4.96, XR + 3.98, 29.0)
for head, y in (("d", YR - 0.6), ("vdd", YR + 4.96)):
    route(f"R1 {head} head, Metal1", "Metal1", "m1", cut=[XR - 0.3, y + 0.32, XR + 4.3, y + 0.32])
    route(f"R1 {head} head, Via1 row", "Via1", "m1", box=[XR, y, XR + 4.0, y + 0.64])
    route(f"R1 {head} head, contact bar", "Cont", "m1", box=[XR, y, XR + 4.0, y + 0.64])
route("R1 d head, Via2 row", "Via2", "m1", box=[XR, YR - 0.6, XR + 4.0, YR + 0.04])

# d: Metal3 (2 um) from the drain bus's east end up to R1's d head (all of M1's current), then a
# 0.5 um line (no DC: lna_nc's side of d is Cc_c's top plate) to the east edge, 2 um (y 20-22)
# for its last 1 um.
DX = (X0 + 39.05, X0 + 41.05)
rect("Metal3", DX[0], DB[0], DX[1], YR + 0.04)
for yv in (DB[0] + 0.3, DB[0] + 0.9, DB[0] + 1.5):
    row("Via2", DX[0] + 0.1, DX[1] - 0.1, yv, 0.19, 0.41)
rect("Metal3", XR + 3.98, YR - 0.6, W, YR - 0.1)
rect("Metal3", W - 1.0, 20.0, W, 22.0)
route("drain bus west of the d riser, Metal2", "Metal2", "m1",
      cut=[DX[0] - 0.15, DB[0] - 0.2, DX[0] - 0.15, DB[1] + 0.2])
route("drain bus to the d riser, Via2", "Via2", "m1", box=[DX[0], DB[0], DX[1], DB[1]])
route("d riser to R1's d head, Metal3", "Metal3", "m1",
      cut=[DX[0] - 0.25, 17.5, DX[1] + 0.25, 17.5])

# vdd: Metal4 (3.4 um, 6.8 mA) from the south edge over the vss rail and rfin's TopMetal1, beside
# R1, up to a stack onto the Metal2 strap y 26-29, which runs west to R1's vdd head and east to
# the shared edge (the aux stack's supply, if lna_nc takes it from this side).
VX = (49.8, 53.2)
rect("Metal4", VX[0], 0, VX[1], 29.0)
stack("Metal2", "Metal4", (VX[0] + VX[1]) / 2, 27.5, cols=6, rows=6)
rect("Metal2", XR + 0.02, 26.0, W, 29.0)
route("vdd riser from the south edge, Metal4", "Metal4", ["m1", "aux"],
      cut=[VX[0] - 0.3, 5.0, VX[1] + 0.3, 5.0])
for via in ("Via2", "Via3"):
    route(f"vdd riser to the vdd strap, {via}", via, ["m1", "aux"],
          box=[VX[0], 26.0, VX[1], 29.0])
route("vdd strap to R1's vdd head, Metal2", "Metal2", "m1",
      cut=[XR + 4.3, 25.0, XR + 4.3, 29.5])
route("vdd strap to the shared edge, Metal2", "Metal2", "aux", cut=[W - 0.5, 25.0, W - 0.5, 29.5])

# --- ports and outline ---------------------------------------------------------------------------
label("TopMetal1", "rfin", 0.3, 9.15)             # west: toward the pad
label("Metal3", "d", W - 0.3, 21.0)               # east (shared edge)
label("Metal4", "vdd", (VX[0] + VX[1]) / 2, 0.3)  # south
label("Metal3", "vbcg", 3.5, 0.3)                 # south
label("Metal2", "vss", W / 2, 0.3)                # south (the rail)
rect("prBoundary", 0, 0, W, H)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
ROUTES_OUT = os.path.splitext(OUT)[0] + ".routes.json"
with open(ROUTES_OUT, "w") as f:
    json.dump({"cell": "lna_cg", "routes": ROUTES}, f, indent=1)
print(f"lna_cg.py: wrote {OUT} and {ROUTES_OUT}, outline {W} x {H} um")
