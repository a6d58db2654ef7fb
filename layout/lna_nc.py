# lna_nc layout: the aux pair Mp-Mpc-Mnc-Mn, the combiner Mc, Cc_n Cc_p Cc_c Cx, Rf Rb_n Rb_c RL
# (xschem/lna_nc.sch). IHP SG13_dev PCells placed one at a time, wired with plain rectangles.
#   klayout -zz -r layout/lna_nc.py [-rd out=build/layout/lna_nc.gds]
#   (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)
# writes the GDS and, beside it, lna_nc.routes.json: every route that carries DC, for the
# project's rule script (the architecture, Layout: "Current density"). Coordinates in um; the
# outline's (prBoundary 189/4) lower-left corner is (0, 0).
#
# Ports, each drawn to the outline with its label on the port shape at the edge (the architecture,
# Layout: "Placeable cells"):
#   west edge, shared with lna_cg (docs/layout.md, "The shared edge of the core"):
#     vss Metal2 y 0-3, rfin TopMetal1 y 8-14, d Metal3 y 20-22, vdd Metal2 y 26-29
#   east edge, toward the mixer:  out TopMetal1 y 6.6-8.4
#   south edge (y = 0), toward the bias block and the load choke, each on Metal3 over the vss rail:
#     lx x 22.6-24.6, vbc x 25.0-25.6, vbnc x 30.0-30.6, vbpc x 31.2-31.8, vbn x 81.84-82.44,
#     vdd x 104.2-107.2; vss is the Metal2 rail y 0-3 along the whole south edge (label at x 60)
#
# Floorplan (docs/layout.md, "lna_nc as drawn"):
#   south-west, the combiner: Mc (26 fingers of 0.5 um, a dummy at each end) in its own tap ring
#     by the vss rail, its gate bar below, its drains' straps rising over its vss bus to the out
#     bus; RL east of it (upper head on the out bus, lower head lx straight down to the south
#     edge); Rb_c lying over the out bus (gc head west, vbc head east and down to the south edge);
#     Cc_c above, where d enters (d meets it within 6 um of the shared edge); which plate takes d
#     follows the schematic's order of Cc_c's nodes (CC_C_TOP below).
#   along the west edge, rfin's TopMetal1 rises from the shared edge straight into Cc_p's top plate.
#   middle and east: the current-reuse stack as four rows, bottom to top Mn, Mnc | xa | Mpc, Mp,
#     one PCell each with a separate dummy finger at each end, all inside one tap ring; the drains
#     of Mnc and Mpc meet on straps at one Metal3 line (xa); n1 and p1 are buses between their
#     rows; vss (the ring's lower side) under the stack, vdd (with the nwell tie) over it.
#   under the stack: Rf and Rb_n as poly bars; over everything: out, one TopMetal1 line from the
#     combiner to the east edge, which rises there to Cx's top plate.
#   over the stack, west to east: Cc_p (bottom plate gp), Cc_n (gn, set high), Cx (xa) at the
#     east edge; rfin joins the two top plates with one short bridge.
import json
import os
import pya

L = {  # (layer, datatype) in sg13g2 (the kit's sg13g2.lyp)
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "prBoundary": (189, 4),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {  # cut between METALS[i] and METALS[i+1]: layer, size, space (0.29 in arrays of more
    # than 3 x 3, V1.b1 / Vn.b1), lower and upper enclosure
    0: ("Via1", 0.19, 0.29, 0.05, 0.05), 1: ("Via2", 0.19, 0.29, 0.05, 0.05),
    2: ("Via3", 0.19, 0.29, 0.05, 0.05), 3: ("Via4", 0.19, 0.29, 0.05, 0.05),
    4: ("TopVia1", 0.42, 0.42, 0.10, 0.42),
}

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("lna_nc")
lid = {k: ly.layer(*v) for k, v in L.items()}
ROUTES = []   # the DC routes, written beside the GDS (format: the architecture, Layout)


def box(layer, x1, y1, x2, y2):
    top.shapes(lid[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def route(name, layer, seg, current, share=1.0):
    """One DC route: a metal's cut segment across it, or a cut layer's box around its cuts."""
    key = "box" if layer in ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1") else "cut"
    ROUTES.append({"name": name, "layer": layer, key: [round(v, 3) for v in seg],
                   "current": current, "share": round(share, 5)})


def pcell(name, params, trans):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def cuts(layer, x1, y1, x2, y2, size, space):
    """An array of square cuts centred in the box."""
    pitch = size + space
    nx, ny = max(1, int((x2 - x1 - size) / pitch + 1e-9) + 1), max(1, int((y2 - y1 - size) / pitch + 1e-9) + 1)
    x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
    y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def straps(xs, y1, y2):
    """Metal2 straps 0.29 wide, one over each drain strip: they cross the gate bars with a fraction
    of a plate's overlap (a full plate doubled the wiring of xa, n1 and p1)."""
    for x in xs:
        box("Metal2", x - 0.145, y1, x + 0.145, y2)


def via1(xs, y):
    for x in xs:
        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(x1, y1, x2, y2, lo, hi):
    """Metal from layer lo to hi over the box, joined by cut arrays (lo, hi: names in METALS)."""
    a, b = METALS.index(lo), METALS.index(hi)
    for i in range(a, b + 1):
        box(METALS[i], x1, y1, x2, y2)
    for i in range(a, b):
        layer, size, space, e1, e2 = CUTS[i]
        e = max(e1, e2)
        cuts(layer, x1 + e, y1 + e, x2 - e, y2 - e, size, space)


def ptap_ring(x1, y1, x2, y2, w_act=0.6, w_m1=1.0):
    """A closed substrate-tap ring (Activ under pSD, one row of contacts, Metal1 over it) whose
    outer edge is the box; LU.b and the guard between the RF devices and the blocks to come."""
    m = (w_m1 - w_act) / 2
    sides = [(x1, y1, x2, y1 + w_m1), (x1, y2 - w_m1, x2, y2),
             (x1, y1, x1 + w_m1, y2), (x2 - w_m1, y1, x2, y2)]
    for a, b, c, d in sides:
        box("Metal1", a, b, c, d)
        box("Activ", a + m if c - a < d - b else a + m, b + m, c - m, d - m)
        box("pSD", a + m - 0.1, b + m - 0.1, c - m + 0.1, d - m + 0.1)
    # contacts: rows along each side, clear of the corners' overlap
    for a, b, c, d in sides[:2]:
        cuts("Cont", a + m + 0.07, b + m + 0.07, c - m - 0.07, d - m - 0.07, 0.16, 0.20)
    for a, b, c, d in sides[2:]:
        cuts("Cont", a + m + 0.07, b + w_m1 + m + 0.07, c - m - 0.07, d - w_m1 - m - 0.07, 0.16, 0.20)


# ---- MOS rows ---------------------------------------------------------------------------------
P = 0.51  # finger pitch of the SG13_dev nmos/pmos PCells at L = 0.13 um


def row(kind, x0, y0, wf, ng, flip=False, s_ext=0.7, d_via=None):
    """One multi-finger PCell with its gate strap (poly, a contact on every finger, Metal1 bar on
    the far side from the sources' bus), sources (even strips) run out to a bus in Metal1, drains
    (odd strips) each with a Via1 to a Metal2 plate drawn by the caller. Local y: the active is
    0..wf, the strap above it; flip mirrors it so that the strap is below and the sources run up.
    Returns global y of the gate bar (lo, hi), the drain vias' y and x, the x span of the strips,
    the sources' x and the transform."""
    t = pya.DTrans(pya.DTrans.M0, pya.DVector(x0, y0 + wf)) if flip else pya.DTrans(pya.DVector(x0, y0))
    pcell(kind, {"w": "%gu" % (wf * ng), "l": "0.13u", "ng": str(ng)}, t)

    def put(layer, x1, y1, x2, y2):
        b = pya.DBox(x1, y1, x2, y2).transformed(t)
        box(layer, b.left, b.bottom, b.right, b.top)

    g0, g1 = 0.34, 0.34 + P * (ng - 1) + 0.13          # first gate's left, last gate's right edge
    put("GatPoly", g0 - 0.10, wf + 0.18, g1 + 0.10, wf + 0.54)   # strap: Cont enclosed by 0.07+
    for j in range(ng):
        c = 0.405 + P * j
        put("Cont", c - 0.08, wf + 0.28, c + 0.08, wf + 0.44)
    put("Metal1", g0 - 0.10, wf + 0.23, g1 + 0.10, wf + 0.73)     # gate bar, 0.23 off the strips
    dv = wf / 2 if d_via is None else d_via
    for k in range(ng + 1):
        s = 0.07 + P * k
        if k % 2 == 0:
            put("Metal1", s, -s_ext, s + 0.16, 0)                  # source strip to its bus
        else:
            put("Metal1", s + 0.08 - 0.145, dv - 0.145, s + 0.08 + 0.145, dv + 0.145)
            put("Via1", s + 0.08 - 0.095, dv - 0.095, s + 0.08 + 0.095, dv + 0.095)
    bar = pya.DBox(0, wf + 0.23, 1, wf + 0.73).transformed(t)
    dvy = t.trans(pya.DPoint(0, dv)).y
    dx = [x0 + 0.15 + P * k for k in range(1, ng + 1, 2)]
    sx = [x0 + 0.07 + P * k for k in range(0, ng + 1, 2)]
    ya, yb = sorted((t.trans(pya.DPoint(0, 0)).y, t.trans(pya.DPoint(0, wf)).y))
    return {"bar": (bar.bottom, bar.top), "dvy": dvy, "dx": dx, "sx": sx, "x": (x0 + 0.07, x0 + 0.23 + P * ng),
            "g": (x0 + g0 - 0.10, x0 + g1 + 0.10), "t": t, "act": (ya, yb),
            "src": sorted((t.trans(pya.DPoint(0, -s_ext)).y, t.trans(pya.DPoint(0, 0)).y))}


def dummy(kind, xd, r, wf, flip, s_ext, outer):
    """One dummy finger (a 1-finger PCell, its own active 0.21 um from the row's) at a row's end,
    gate, source and drain joined on the bus side (LVS drops it as shorted); its outer strip is
    returned for the tie to the rail. r: the row's dict (for its y frame)."""
    y0 = r["t"].disp.y - (wf if flip else 0)
    t = pya.DTrans(pya.DTrans.M0, pya.DVector(xd, y0 + wf)) if flip else pya.DTrans(pya.DVector(xd, y0))
    pcell(kind, {"w": "%gu" % wf, "l": "0.13u", "ng": "1"}, t)

    def put(layer, x1, y1, x2, y2):
        b = pya.DBox(x1, y1, x2, y2).transformed(t)
        box(layer, b.left, b.bottom, b.right, b.top)

    put("Metal1", 0.07, -s_ext, 0.23, 0)
    put("Metal1", 0.58, -s_ext, 0.74, 0)
    put("GatPoly", 0.255, -0.54, 0.555, -0.18)
    put("Cont", 0.325, -0.44, 0.485, -0.28)
    put("Metal1", 0.07, -s_ext, 0.74, -0.23)    # one plate from the bus to the gate contact: no notch
    if kind == "pmos":
        put("pSD", 0.155, -0.64, 0.655, 0)
    return xd + (0.07 if outer == "w" else 0.58)


# ---- the combiner, south-west ------------------------------------------------------------------
# Mc mirrored (gate bar below the row, sources up to its vss bus, drains' Metal2 straps rising over
# that bus to the out bus), so that no out wire crosses gc (drawn the other way up, gc-out coupling
# was 3.1 fF, which Mc's own gain multiplies: docs/failures.md, 32). Its gate leaves west, inside
# its ring, on a stack up to Metal4 and on to Cc_c's top plate: nothing of gc faces out.
XE = 5.0            # Mc's row origin
Y_MC = 4.0          # Mc's active, y 4.0-4.5; its gate bar 3.27-3.77 clears the rail (Metal2 y 0-3)
NG_C = 26
mc = row("nmos", XE, Y_MC, 0.5, NG_C, flip=True, s_ext=0.8)
for xd in (XE - P, XE + P * NG_C):  # dummies share Mc's end sources; gate, source, drain on vss
    pcell("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, pya.DTrans(pya.DTrans.M0, pya.DVector(xd, Y_MC + 0.5)))
    yt = Y_MC + 0.5
    box("Metal1", xd + 0.07, yt, xd + 0.23, yt + 0.8)
    box("Metal1", xd + 0.58, yt, xd + 0.74, yt + 0.8)
    box("GatPoly", xd + 0.255, yt + 0.18, xd + 0.555, yt + 0.54)
    box("Cont", xd + 0.325, yt + 0.28, xd + 0.485, yt + 0.44)
    box("Metal1", xd + 0.07, yt + 0.23, xd + 0.74, yt + 0.49)
VSS_MC = (Y_MC + 1.2, Y_MC + 2.7)                 # Mc's vss bus, 1.5 um: the ring's upper side
RC = (XE - 3.8, 0.5, XE + P * NG_C + 2.34, VSS_MC[1])   # Mc's ring, x 1.2-20.6, lower side under the rail
ptap_ring(*RC)
box("Metal1", RC[0], VSS_MC[0], RC[2], VSS_MC[1])    # the bus: the ring's upper side, widened
cuts("Via1", RC[0] + 0.3, RC[1] + 0.05, RC[2] - 0.3, RC[1] + 0.95, 0.19, 0.29)   # lower side to the rail
# Mc's vss bus to the rail at both ends: Metal2 drops over the ring's sides (Mc's 1.4 mA, half each)
for xa_ in (RC[0], RC[2] - 1.0):
    box("Metal2", xa_, 0.0, xa_ + 1.0, VSS_MC[1])
    cuts("Via1", xa_ + 0.05, VSS_MC[0] + 0.05, xa_ + 0.95, VSS_MC[1] - 0.05, 0.19, 0.29)
route("Mc vss bus, Metal1 (fed from both ends)", "Metal1", [XE - 0.8, VSS_MC[0] - 0.3, XE - 0.8, VSS_MC[1] + 0.2], "mc", 0.5)
route("Mc vss drop west, Metal2", "Metal2", [RC[0] - 0.2, 3.5, RC[0] + 1.3, 3.5], "mc", 0.5)
route("Mc vss drop east, Metal2", "Metal2", [RC[2] - 1.3, 3.5, RC[2] + 0.5, 3.5], "mc", 0.5)
route("Mc vss bus to west drop, Via1", "Via1", [RC[0], VSS_MC[0], RC[0] + 1.0, VSS_MC[1]], "mc", 0.5)
route("Mc vss bus to east drop, Via1", "Via1", [RC[2] - 1.0, VSS_MC[0], RC[2], VSS_MC[1]], "mc", 0.5)
# Mc's strips: 14 source strips (the end ones half) and 13 drain strips, 1/13 of Mc's current each
s = mc["sx"][1]
route("Mc source strip (one of 13), Metal1", "Metal1", [s - 0.1, Y_MC + 0.65, s + 0.26, Y_MC + 0.65], "mc", 1 / 13)
route("Mc source strip (one of 13), Cont", "Cont", [s - 0.01, Y_MC, s + 0.17, Y_MC + 0.5], "mc", 1 / 13)
xd0 = mc["dx"][0]
route("Mc drain strip (one of 13), Cont", "Cont", [xd0 - 0.09, Y_MC, xd0 + 0.09, Y_MC + 0.5], "mc", 1 / 13)
route("Mc drain strip (one of 13), Via1", "Via1", [xd0 - 0.15, mc["dvy"] - 0.15, xd0 + 0.15, mc["dvy"] + 0.15], "mc", 1 / 13)

# out: the drains' straps over the vss bus to the out bus (Mc's whole current at its east end)
OUT_BUS = (VSS_MC[1] + 0.3, VSS_MC[1] + 1.5)      # y 7.0-8.2, 1.2 um of Metal2
straps(mc["dx"], mc["dvy"] - 0.145, OUT_BUS[0] + 0.6)
route("Mc drain strap (one of 13), Metal2", "Metal2", [xd0 - 0.3, VSS_MC[0] + 0.7, xd0 + 0.3, VSS_MC[0] + 0.7], "mc", 1 / 13)
XRL = RC[2] + 1.0   # RL 4 x 1.8 um (133 ohm), x 21.6-25.6, current along y
box("Metal2", XE - 0.5 + 1.0, OUT_BUS[0], XRL + 4.0 + 3.6, OUT_BUS[1])
route("out bus, Metal2", "Metal2", [RC[2] - 1.6, OUT_BUS[0] - 0.2, RC[2] - 1.6, OUT_BUS[1] + 0.2], "mc", 1.0)
YRL = (OUT_BUS[0] + OUT_BUS[1]) / 2 - 1.8 - 0.28     # upper head's contacts on the out bus's centre
pcell("rppd", {"w": "4u", "l": "1.8u", "b": "0"}, pya.DTrans(pya.DVector(XRL, YRL)))
hu, hl = YRL + 1.8 + 0.28, YRL - 0.28               # heads' centres (out, lx)
cuts("Via1", XRL + 0.1, hu - 0.15, XRL + 3.9, hu + 0.15, 0.19, 0.29)
route("RL upper head (out), Via1", "Via1", [XRL, hu - 0.3, XRL + 4.0, hu + 0.3], "mc", 1.0)
route("RL upper head (out), Cont", "Cont", [XRL, hu - 0.3, XRL + 4.0, hu + 0.3], "mc", 1.0)
route("RL lower head (lx), Cont", "Cont", [XRL, hl - 0.3, XRL + 4.0, hl + 0.3], "mc", 1.0)
# lx: the lower head down to the south edge on Metal3, 2 um (Mc's 1.4 mA at 2 mA/um)
box("Metal2", XRL, hl - 0.4, XRL + 4.0, hl + 0.4)
cuts("Via1", XRL + 0.1, hl - 0.15, XRL + 3.9, hl + 0.15, 0.19, 0.29)
box("Metal2", XRL + 1.0, hl - 0.4, XRL + 3.0, hl + 0.4)
cuts("Via2", XRL + 1.05, hl - 0.35, XRL + 2.95, hl + 0.35, 0.19, 0.29)
X_LX = (XRL + 1.0, XRL + 3.0)
box("Metal3", X_LX[0], 0.0, X_LX[1], hl + 0.4)
route("RL lower head (lx), Via1", "Via1", [XRL, hl - 0.3, XRL + 4.0, hl + 0.3], "mc", 1.0)
route("lx pad, Metal2", "Metal2", [XRL + 0.5, hl - 0.7, XRL + 0.5, hl + 0.7], "mc", 0.5)
route("lx pad to riser, Via2", "Via2", [X_LX[0], hl - 0.4, X_LX[1], hl + 0.4], "mc", 1.0)
route("lx to the south edge, Metal3", "Metal3", [X_LX[0] - 0.3, 1.5, X_LX[1] + 0.2, 1.5], "mc", 1.0)

# out up to TopMetal1 east of RL, one line (1.8 um, far above the substrate) to the east edge
XOS = XRL + 5.0     # x 26.6-29.2
stack(XOS, OUT_BUS[0] - 0.4, XOS + 2.6, OUT_BUS[1] + 0.2, "Metal2", "TopMetal1")
OUT_Y = (OUT_BUS[0] - 0.4, OUT_BUS[0] + 1.4)        # y 6.6-8.4

# Rb_c (0.5 x 20 um) lying over the out bus: gc head west at the gc riser, vbc head east and
# straight down to the south edge (Metal3 over the out bus, the rail)
Y_RBC = OUT_BUS[1] + 1.0


def rppd_x(l, x_east, y):
    """A straight rppd (w 0.5, b 0) lying along x, its east head's inner edge at x_east.
    Returns the heads' centres (west, east)."""
    pcell("rppd", {"w": "0.5u", "l": "%gu" % l, "b": "0"}, pya.DTrans(pya.DTrans.R90, pya.DVector(x_east, y)))
    return (x_east - l - 0.28, y + 0.25), (x_east + 0.28, y + 0.25)


rbc_w, rbc_e = rppd_x(20.0, 25.0, Y_RBC)            # Rb_c ~10.4 kohm, heads at x 4.72 and 25.28
X_VBC = (rbc_e[0] - 0.28, rbc_e[0] + 0.32)
stack(X_VBC[0], rbc_e[1] - 0.3, X_VBC[1], rbc_e[1] + 0.3, "Metal1", "Metal3")
box("Metal3", X_VBC[0], 0.0, X_VBC[1], rbc_e[1] + 0.3)

# Cc_c's plates. Its bottom plate (Metal5, ~3 fF to the substrate) belongs on d: per fF d costs
# 0.013 dB of gain, gc 0.025 (docs/layout.md, lna_nc as drawn). LVS takes a MIM's first node as
# its top plate, so the drawing follows the schematic's order of Cc_c's nodes: the schematic lists
# gc first (xschem/lna_nc.sch), so the top plate is gc and the bottom plate d. ("d" draws the
# other way round, for a schematic that lists d first; both drawings pass DRC.)
CC_C_TOP = "gc"
# gc: gate bar west (inside the ring) to a stack, Metal4 north; Rb_c's gc head joins the Metal4
GC_X = (XE - 2.2, XE - 1.0)                         # x 2.8-4.0
box("Metal1", GC_X[0], mc["bar"][0], mc["g"][0], mc["bar"][1])
box("Metal1", GC_X[0], mc["bar"][0], GC_X[1], mc["bar"][0] + 1.2)
stack(GC_X[0], mc["bar"][0] - 0.02, GC_X[1], mc["bar"][0] + 1.2, "Metal1", "Metal4")
XCC, YCC = 7.5, 11.4                                 # Cc_c 14 um: bottom plate x 6.9-22.1, y 10.8-26.0
stack(rbc_w[0] - 0.27, rbc_w[1] - 0.3, rbc_w[0] + 0.28, rbc_w[1] + 0.3, "Metal1", "Metal4")
box("Metal4", GC_X[0], rbc_w[1] - 0.3, rbc_w[0] + 0.28, rbc_w[1] + 0.3)
if CC_C_TOP == "gc":
    # gc's Metal4 to an island of Metal5 and TopVia1 0.6 under the bottom plate (d), TopMetal1 onto
    # the top plate's corner, 1.64 from rfin (TM1.b)
    ISL = (3.28, YCC - 0.6 - 0.6 - 1.64, 4.92, YCC - 0.6 - 0.6)
    box("Metal4", GC_X[0], mc["bar"][0], GC_X[1], ISL[3])
    stack(ISL[0], ISL[1], ISL[2], ISL[3], "Metal4", "TopMetal1")
    box("TopMetal1", ISL[0], ISL[1], XCC + 2.0, YCC + 2.0)
else:
    # gc's Metal4 up into a Metal5 tab of the bottom plate's west edge
    box("Metal4", GC_X[0], mc["bar"][0], GC_X[1], YCC + 0.6)
    stack(GC_X[0], YCC - 0.6, GC_X[1], YCC + 0.6, "Metal4", "Metal5")
    box("Metal5", GC_X[0], YCC - 0.6, XCC, YCC + 0.6)


# ---- MIM capacitors ---------------------------------------------------------------------------
def cmim(side, x, y):
    pcell("cmim", {"w": "%gu" % side, "l": "%gu" % side}, pya.DTrans(pya.DVector(x, y)))


# Cc_c 0.29 pF where d enters: d meets its plate within 6 um of the shared edge
cmim(14.0, XCC, YCC)
if CC_C_TOP == "gc":
    box("Metal3", 0.0, 20.0, XCC - 0.6, 22.0)                    # d from the shared edge
    stack(3.3, 19.8, XCC - 0.4, 22.2, "Metal3", "Metal5")          # up to the bottom plate's west edge
else:
    box("Metal3", 0.0, 20.0, XCC - 1.2, 22.0)                    # d from the shared edge, up to an
    stack(XCC - 2.7, 19.6, XCC - 1.2, 22.4, "Metal3", "TopMetal1")   # island 0.6 off the bottom plate
    box("TopMetal1", XCC - 2.7, 19.6, XCC + 0.8, 22.4)           # (gc), onto the top plate, 3.2 from rfin

CY = 32.0
XCP = 1.0
cmim(39.0, XCP, CY)          # Cc_p 2.3 pF, top plate rfin, bottom plate gp (x 0.4-40.6, y 31.4-71.6)
XCN, CYN = 42.6, 45.0
cmim(26.0, XCN, CYN)         # Cc_n 1.0 pF, bottom plate gn; set high, so that its plate faces Cx's
#                              (out) over 13 um only, 8.4 um away (rfin-out counts ~7 times at the pad)
XCX = 77.0
cmim(26.0, XCX, CY)          # Cx 1.0 pF, top plate out, bottom plate xa (x 76.4-103.6)

# rfin: TopMetal1 from the shared edge (y 8-14) straight up the west edge into Cc_p's top plate,
# a bridge to Cc_n's; 1.64 um (TM1.b) or more from the TopMetal1 of d and gc
box("TopMetal1", 0.0, 8.0, 1.64, 14.0)
box("TopMetal1", 0.0, 8.0, 1.64, CY + 2.0)
box("TopMetal1", XCP + 38.0, CYN + 14.0, XCN + 1.0, CYN + 17.0)

# ---- the current-reuse stack -------------------------------------------------------------------
B = 10.7            # bottom of the stack's vss bus; puts the vdd bus on the edge's vdd span (26-29)
XP = 39.0           # the PMOS rows' left end; the NMOS rows are centred under them
W_P = P * 112 + 0.3
W_N = P * 100 + 0.3
XN = XP + (W_P - W_N) / 2       # = XP + 6 P: Mnc's drains line up with Mpc's
XR = XP + W_P       # right end of the PMOS rows
RS = (XP - 3.6, B, XR + 3.45, 30.2)   # the stack's tap ring, x 35.4-99.87; its lower side is the vss bus
ptap_ring(RS[0], RS[1], RS[2], RS[3], w_act=0.6, w_m1=1.0)
box("Metal1", RS[0], B, RS[2], B + 2.0)                        # vss bus, 2 um (aux 3 mA, half each end)
for xa_ in (RS[0], RS[2] - 1.0):    # the vss bus down to the rail at both ends, Metal2 over the sides
    box("Metal2", xa_, 0.0, xa_ + 1.0, B + 2.0)
    cuts("Via1", xa_ + 0.05, B + 0.05, xa_ + 0.95, B + 1.95, 0.19, 0.29)
route("stack vss bus, Metal1 (fed from both ends)", "Metal1", [RS[0] + 1.6, B - 0.3, RS[0] + 1.6, B + 2.3], "aux", 0.5)
route("stack vss drop west, Metal2", "Metal2", [RS[0] - 0.4, 8.4, RS[0] + 1.4, 8.4], "aux", 0.5)
route("stack vss drop east, Metal2", "Metal2", [RS[2] - 1.4, 8.4, RS[2] + 0.4, 8.4], "aux", 0.5)
route("stack vss bus to west drop, Via1", "Via1", [RS[0], B, RS[0] + 1.0, B + 2.0], "aux", 0.5)
route("stack vss bus to east drop, Via1", "Via1", [RS[2] - 1.0, B, RS[2], B + 2.0], "aux", 0.5)

# Mn: 100 fingers of 0.9 um (its replica's finger), sources down into the vss bus
mn = row("nmos", XN, B + 2.6, 0.9, 100, s_ext=0.7)
# n1: Metal1 bus over Mn's gate bar, where Mnc's sources land; Mn's drains reach it on Metal2
n1_lo, n1_hi = mn["bar"][1] + 0.25, mn["bar"][1] + 1.05
box("Metal1", XN, n1_lo, XN + W_N, n1_hi)
n1_mid = (n1_lo + n1_hi) / 2
straps(mn["dx"], mn["dvy"] - 0.145, n1_mid + 0.145)
via1(mn["dx"], n1_mid)
mnc = row("nmos", XN, n1_hi + 0.6, 0.9, 100, s_ext=0.7)
# Mpc, Mp: 112 fingers of 2 um, mirrored (strap below, sources up); drain vias near the xa side
y_mpc = mnc["bar"][1] + 0.3 + 0.73
mpc = row("pmos", XP, y_mpc, 2.0, 112, flip=True, s_ext=0.6, d_via=1.7)
# xa: Metal2 straps from Mnc's drain vias and Mpc's (the rows are offset by 6 fingers, so the
# drains line up: the aux current passes on Metal2) to a Metal3 line over the gap between the two
# gate bars, which carries only the six unpaired Mpc drains' share
xa_mid = (mnc["bar"][1] + mpc["bar"][0]) / 2
xa_lo, xa_hi = xa_mid - 0.5, xa_mid + 0.5
straps(mnc["dx"], mnc["dvy"] - 0.145, xa_mid + 0.145)
straps(mpc["dx"], xa_mid - 0.145, mpc["dvy"] + 0.145)
for x in sorted(set(round(x, 3) for x in mnc["dx"] + mpc["dx"])):
    box("Via2", x - 0.095, xa_mid - 0.095, x + 0.095, xa_mid + 0.095)
# p1: Metal1 bus over Mpc, Mp's drains reach it on Metal2
p1_lo = y_mpc + 2.0 + 0.5
p1_hi = p1_lo + 0.8
box("Metal1", XP, p1_lo, XR, p1_hi)
y_mp = p1_hi + 0.25 + 0.73
mp = row("pmos", XP, y_mp, 2.0, 112, flip=True, s_ext=0.6, d_via=1.7)
p1_mid = (p1_lo + p1_hi) / 2
straps(mp["dx"], p1_mid - 0.145, mp["dvy"] + 0.145)
via1(mp["dx"], p1_mid)
# vdd: Metal1 bus over Mp with an ntap strip (1 um wide, NBL.a) that ties the NWell, Metal2 rail
# 26-29 over it from the west edge, widened east of the stack where the south port feeds it
VDD_LO, VDD_HI = 26.0, 29.0
assert y_mp + 2.0 + 0.6 > VDD_LO + 0.05, "Mp's sources must reach the vdd bus"
box("Metal1", XP - 1.2, VDD_LO + 0.02, XR + 1.2, VDD_HI - 0.2)
pcell("ntap1", {"w": "1u", "l": "50u"}, pya.DTrans(pya.DTrans.R90, pya.DVector(XP + 53.0, VDD_LO + 0.8)))
X_VDD = (104.2, 107.2)      # vdd to the south edge, Metal3 3 um (aux and, through the shared edge, M1)
box("Metal2", 0.0, VDD_LO, X_VDD[1], VDD_HI)
box("Metal2", RS[2] + 0.5, 24.5, X_VDD[1], VDD_HI)
cuts("Via1", XP, VDD_LO + 0.1, XR, VDD_HI - 0.3, 0.19, 0.29)
box("Metal3", X_VDD[0], 0.0, X_VDD[1], VDD_HI)
cuts("Via2", X_VDD[0] + 0.05, 24.55, X_VDD[1] - 0.05, VDD_HI - 0.05, 0.19, 0.29)
# one NWell over both PMOS rows, their dummies, straps and the tap; pSD over the straps
box("NWell", XP - 1.45, mpc["bar"][0] - 0.06, XR + 1.45, VDD_HI - 0.6)
for r, y in ((mpc, y_mpc), (mp, y_mp)):
    box("pSD", r["g"][0] - 0.3, y - 0.64, r["g"][1] + 0.3, y)

# dummies at both ends of every row, gate, source and drain on the rail (vss for Mn and Mnc,
# vdd for Mpc and Mp), each end's pair tied to its rail by one Metal1 strip on the outer side
XDW_N, XDE_N = XN - 1.02, XN + W_N + 0.21
XDW_P, XDE_P = XP - 1.02, XR + 0.21
for xd, o in ((XDW_N, "w"), (XDE_N, "e")):
    dummy("nmos", xd, mn, 0.9, False, 0.7, o)
    xo = dummy("nmos", xd, mnc, 0.9, False, 0.7, o)
    box("Metal1", xo, B + 1.0, xo + 0.16, mnc["act"][1])          # Mnc's dummy down to the vss bus
for xd, o in ((XDW_P, "w"), (XDE_P, "e")):
    xo = dummy("pmos", xd, mpc, 2.0, True, 0.6, o)
    dummy("pmos", xd, mp, 2.0, True, 0.6, o)
    box("Metal1", xo, mpc["act"][0], xo + 0.16, VDD_LO + 0.5)      # Mpc's dummy up to the vdd bus

# the stack's routes (aux: vdd, Mp, p1, Mpc, xa, Mnc, n1, Mn, vss); each row's strips share it
# evenly: Mp and Mpc 56 drain strips, Mn and Mnc 50
def strip_routes(nm, r, n):
    s = r["sx"][1]
    a0, a1 = r["act"]
    sy = r["src"][0] + 0.15 if r["src"][0] < a0 else r["src"][1] - 0.15
    route("%s source strip (one of %d), Metal1" % (nm, n), "Metal1", [s - 0.1, sy, s + 0.26, sy], "aux", 1 / n)
    route("%s source strip (one of %d), Cont" % (nm, n), "Cont", [s - 0.01, a0, s + 0.17, a1], "aux", 1 / n)
    x = r["dx"][0]
    route("%s drain strip (one of %d), Cont" % (nm, n), "Cont", [x - 0.09, a0, x + 0.09, a1], "aux", 1 / n)
    route("%s drain strip (one of %d), Via1" % (nm, n), "Via1", [x - 0.15, r["dvy"] - 0.15, x + 0.15, r["dvy"] + 0.15], "aux", 1 / n)


strip_routes("Mn", mn, 50)
strip_routes("Mnc", mnc, 50)
strip_routes("Mpc", mpc, 56)
strip_routes("Mp", mp, 56)
x = mn["dx"][0]
route("Mn drain strap to n1 (one of 50), Metal2", "Metal2", [x - 0.3, mn["bar"][0] + 0.25, x + 0.3, mn["bar"][0] + 0.25], "aux", 1 / 50)
route("Mn drain strap to n1 (one of 50), Via1", "Via1", [x - 0.15, n1_mid - 0.15, x + 0.15, n1_mid + 0.15], "aux", 1 / 50)
xm = mn["dx"][0]
route("n1 bus, Metal1 (between offset strips)", "Metal1", [xm, n1_lo - 0.2, xm, n1_hi + 0.2], "aux", 1 / 50)
x = mnc["dx"][0]
route("xa strap, Mnc side (one of 50), Metal2", "Metal2", [x - 0.3, mnc["bar"][0] + 0.25, x + 0.3, mnc["bar"][0] + 0.25], "aux", 1 / 50)
x = mpc["dx"][0]
route("xa strap, Mpc side (one of 56), Metal2", "Metal2", [x - 0.3, mpc["bar"][0] + 0.25, x + 0.3, mpc["bar"][0] + 0.25], "aux", 1 / 56)
route("xa line, Metal3 (the six unpaired Mpc drains)", "Metal3", [(XP + XR) / 2 + 0.255, xa_lo - 0.3, (XP + XR) / 2 + 0.255, xa_hi + 0.3], "aux", 6 / 56)
route("xa, an unpaired Mpc drain to the line, Via2", "Via2", [mpc["dx"][0] - 0.2, xa_lo, mpc["dx"][0] + 0.2, xa_hi], "aux", 1 / 56)
x = mp["dx"][0]
route("Mp drain strap to p1 (one of 56), Metal2", "Metal2", [x - 0.3, mp["bar"][0] + 0.25, x + 0.3, mp["bar"][0] + 0.25], "aux", 1 / 56)
route("Mp drain strap to p1 (one of 56), Via1", "Via1", [x - 0.15, p1_mid - 0.15, x + 0.15, p1_mid + 0.15], "aux", 1 / 56)
x = mpc["dx"][1]
route("p1 bus, Metal1 (between offset strips)", "Metal1", [x, p1_lo - 0.2, x, p1_hi + 0.2], "aux", 1 / 56)
route("vdd bus to rail, Via1 array", "Via1", [XP, VDD_LO, XR, VDD_HI], "aux", 1.0)
route("vdd rail east of the stack, Metal2", "Metal2", [X_VDD[0] - 1.0, 24.0, X_VDD[0] - 1.0, VDD_HI + 0.5], ["aux", "m1"], 1.0)
route("vdd rail at the stack's east end, Metal2", "Metal2", [XR + 2.0, 25.0, XR + 2.0, VDD_HI + 0.5], ["aux", "m1"], 1.0)
route("vdd rail to the west edge (R1 in lna_cg), Metal2", "Metal2", [28.0, 25.0, 28.0, VDD_HI + 0.5], "m1", 1.0)
route("vdd riser onto the rail, Via2", "Via2", [X_VDD[0], 24.5, X_VDD[1], VDD_HI], ["aux", "m1"], 1.0)
route("vdd to the south edge, Metal3", "Metal3", [X_VDD[0] - 0.4, 1.5, X_VDD[1] + 0.4, 1.5], ["aux", "m1"], 1.0)
route("vss rail, Metal2 (south edge)", "Metal2", [33.0, -0.2, 33.0, 3.4], ["mc", "aux"], 1.0)

# ---- resistors under the stack: Rf (xa-gp) and Rb_n (vbn-gn), poly bars along x ---------------
Y_R = 5.8
XGP = (32.6, 34.4)                                   # gp's riser, west of the ring
rf_w, rf_e = rppd_x(40.0, (XGP[0] + XGP[1]) / 2 + 40.28, Y_R)  # Rf 0.5 x 40 um: ~20.7 kohm
XGN = (102.0, 103.4)                                 # gn's stack, east of the ring
rbn_w, rbn_e = rppd_x(20.0, (XGN[0] + XGN[1]) / 2 - 0.28, Y_R)  # Rb_n 0.5 x 20 um: ~10.4 kohm

# gp: Mp's gate bar west (Via1 on its end, Metal2 over the dummies and the ring) to the riser,
# Metal4 from Rf's west head up to Cc_p's bottom plate
box("Metal1", XP - 0.15, mp["bar"][0], mp["g"][0] + 0.2, mp["bar"][1])
box("Via1", XP - 0.095, sum(mp["bar"]) / 2 - 0.095, XP + 0.095, sum(mp["bar"]) / 2 + 0.095)
box("Metal2", XGP[0], mp["bar"][0] - 0.05, XP + 0.145, mp["bar"][1] + 0.05)
stack(XGP[0], mp["bar"][0] - 0.5, XGP[1], mp["bar"][1] + 0.5, "Metal2", "Metal4")
stack(XGP[0], rf_w[1] - 0.45, XGP[1], rf_w[1] + 0.45, "Metal1", "Metal4")
box("Metal4", XGP[0], rf_w[1] - 0.45, XGP[1], CY)
stack(XGP[0], CY - 1.0, XGP[1], CY + 0.8, "Metal4", "Metal5")

# vbpc: Mpc's gate bar west the same way, then Metal3 down to the south edge
X_VBNC, X_VBPC = (30.0, 30.6), (31.2, 31.8)
yb = sum(mpc["bar"]) / 2
box("Metal1", XP - 0.15, mpc["bar"][0], mpc["g"][0] + 0.2, mpc["bar"][1])
box("Via1", XP - 0.095, yb - 0.095, XP + 0.095, yb + 0.095)
box("Metal2", X_VBPC[0], mpc["bar"][0] - 0.05, XP + 0.145, mpc["bar"][1] + 0.05)
stack(X_VBPC[0], yb - 0.3, X_VBPC[1], yb + 0.3, "Metal2", "Metal3")
box("Metal3", X_VBPC[0], 0.0, X_VBPC[1], yb + 0.3)
# vbnc: Mnc's gate bar west over its dummy to a via between two of Mpc's unpaired xa straps, Metal2
# down under them and west, then Metal3 down to the south edge
xv = XP + 1.17                                       # midway between Mpc's first two drain straps
yb = sum(mnc["bar"]) / 2
Y_VBNC = mnc["act"][0] + 0.2                          # under the straps' lower ends (xa_mid)
box("Metal1", xv - 0.17, mnc["bar"][0], mnc["g"][0] + 0.2, mnc["bar"][1])
box("Via1", xv - 0.095, yb - 0.095, xv + 0.095, yb + 0.095)
box("Metal2", xv - 0.145, Y_VBNC, xv + 0.145, yb + 0.145)
box("Metal2", X_VBNC[0], Y_VBNC, xv + 0.145, Y_VBNC + 0.3)
stack(X_VBNC[0], Y_VBNC - 0.15, X_VBNC[1], Y_VBNC + 0.45, "Metal2", "Metal3")
box("Metal3", X_VBNC[0], 0.0, X_VBNC[1], Y_VBNC + 0.45)

# gn: Mn's gate bar east (Via1 on its end, Metal2 over the dummies and the ring) to a stack by
# Rb_n's east head; Metal4 up, then west along the ring's upper side to Cc_n's bottom plate
xg = mn["g"][1] + 0.3
box("Metal1", mn["g"][1] - 0.2, mn["bar"][0], xg + 0.15, mn["bar"][1])
box("Via1", xg - 0.095, sum(mn["bar"]) / 2 - 0.095, xg + 0.095, sum(mn["bar"]) / 2 + 0.095)
box("Metal2", xg - 0.145, mn["bar"][0] - 0.05, XGN[1], mn["bar"][1] + 0.05)
stack(XGN[0], mn["bar"][0] - 0.5, XGN[1], mn["bar"][1] + 0.5, "Metal2", "Metal4")
stack(XGN[0], rbn_e[1] - 0.45, XGN[1], rbn_e[1] + 0.45, "Metal1", "Metal4")
GN_Y = (RS[3] - 0.9, RS[3] - 0.1)
box("Metal4", XGN[0], rbn_e[1] - 0.45, XGN[1], GN_Y[1])
box("Metal4", XCN + 23.0, GN_Y[0], XGN[1], GN_Y[1])
box("Metal4", XCN + 23.0, GN_Y[0], XCN + 24.6, CYN)
stack(XCN + 23.0, CYN - 1.4, XCN + 24.6, CYN + 0.6, "Metal4", "Metal5")

# xa: Rf's east head up to the Metal3 line; the line east past the ring to a riser onto Cx's
# bottom plate (Cx sits over the stack's east end)
stack(rf_e[0] - 0.25, rf_e[1] - 0.45, rf_e[0] + 0.25, rf_e[1] + 0.45, "Metal1", "Metal3")
box("Metal3", rf_e[0] - 0.45, rf_e[1] - 0.45, rf_e[0] + 0.45, xa_mid)
X_XA = (100.5, 101.3)
box("Metal3", XP, xa_lo, X_XA[1], xa_hi)
box("Metal3", X_XA[0], xa_lo, X_XA[1], CY)
stack(X_XA[0] - 0.2, CY - 1.0, X_XA[1] + 0.2, CY + 0.8, "Metal3", "Metal5")

# vbn: Rb_n's west head straight down to the south edge
X_VBN = (rbn_w[0] - 0.3, rbn_w[0] + 0.3)
stack(X_VBN[0], rbn_w[1] - 0.3, X_VBN[1], rbn_w[1] + 0.3, "Metal1", "Metal3")
box("Metal3", X_VBN[0], 0.0, X_VBN[1], rbn_w[1] + 0.3)

# ---- out: the TopMetal1 line from the combiner to the east edge, and up to Cx's top plate ------
WIDTH = 108.0
X_OR = (105.6, WIDTH)
box("TopMetal1", XOS, OUT_Y[0], WIDTH, OUT_Y[1])
box("TopMetal1", X_OR[0], OUT_Y[0], X_OR[1], CY + 3.0)
box("TopMetal1", XCX + 24.0, CY + 1.0, X_OR[1], CY + 3.0)

# ---- vss rail and the outline ---------------------------------------------------------------------
HEIGHT = CY + 39.0 + 1.6
box("Metal2", 0.0, 0.0, WIDTH, 3.0)     # vss rail along the whole south edge
box("prBoundary", 0.0, 0.0, WIDTH, HEIGHT)

# ---- labels: ports at the edges, and the inner nets that benches probe (design review G4) -------
label("Metal2", "vss", 0.5, 1.5)
label("TopMetal1", "rfin", 0.5, 11.0)
label("Metal3", "d", 0.5, 21.0)
label("Metal2", "vdd", 0.5, 27.5)
label("TopMetal1", "out", WIDTH - 0.5, sum(OUT_Y) / 2)
label("Metal3", "lx", sum(X_LX) / 2, 0.3)
label("Metal3", "vbc", sum(X_VBC) / 2, 0.3)
label("Metal3", "vbnc", sum(X_VBNC) / 2, 0.3)
label("Metal3", "vbpc", sum(X_VBPC) / 2, 0.3)
label("Metal3", "vbn", sum(X_VBN) / 2, 0.3)
label("Metal3", "vdd", sum(X_VDD) / 2, 0.3)
label("Metal2", "vss", 60.0, 0.3)
label("Metal3", "xa", (XP + XR) / 2, xa_mid)
label("Metal1", "n1", (XN + XN + W_N) / 2, (n1_lo + n1_hi) / 2)
label("Metal1", "p1", (XP + XR) / 2, (p1_lo + p1_hi) / 2)
label("Metal1", "gn", mn["g"][1] - 1.0, sum(mn["bar"]) / 2)
label("Metal1", "gp", XP + 2.0, sum(mp["bar"]) / 2)
label("Metal1", "gc", XE + 2.0, sum(mc["bar"]) / 2)

gds = globals().get("out") or os.path.join(os.environ.get("OUT_DIR", "build/layout"), "lna_nc.gds")
os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
ly.write(gds)
rpath = os.path.join(os.path.dirname(gds) or ".", "lna_nc.routes.json")
with open(rpath, "w") as f:
    json.dump({"cell": "lna_nc", "routes": ROUTES}, f, indent=1)
print("wrote %s: %.2f x %.2f um = %.0f um2; %s: %d routes" % (gds, WIDTH, HEIGHT, WIDTH * HEIGHT, rpath, len(ROUTES)))
