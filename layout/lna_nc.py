# lna_nc layout: the aux pair Mp-Mpc-Mnc-Mn, the combiner Mc, Cc_n Cc_p Cc_c Cx, Rf Rb_n Rb_c RL
# (xschem/lna_nc.sch). IHP SG13_dev PCells placed one at a time, wired with plain rectangles.
#   klayout -zz -r layout/lna_nc.py        (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)
# writes build/layout/lna_nc.gds. Coordinates in um; the outline's lower-left corner is (0, 0).
#
# Floorplan (docs/layout.md, "lna_nc as drawn"; the architecture, Layout):
#   west edge, shared with lna_cg: vss M2 y 0-3, rfin TM1 y 8-14, d M3 y 20-22, vdd M2 y 26-29.
#   west: the combiner block. Mc by the vss rail, RL beside it, Cc_c over them where d enters,
#     Cx beside Cc_c; out is one bus and one via stack up to Cx's top plate.
#   east: the current-reuse stack as four rows, bottom to top Mn, Mnc | xa | Mpc, Mp, one PCell
#     each (100 or 112 fingers in a row, 51-57 um); the drains of Mnc and Mpc meet on straps at
#     one Metal3 line (xa) between the rows, so both routes to xa are a strip length; n1 and p1
#     are buses right between their two rows. vss under the stack, vdd over it.
#   over the stack: Cc_p and Cc_n, their top plates fed by one TopMetal1 spine from the rfin
#     strip, in the gap between them; bottom plates (Metal5) on gp and gn. Under it: Rf and Rb_n.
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


def box(layer, x1, y1, x2, y2):
    top.shapes(lid[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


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


# ---- MOS rows ---------------------------------------------------------------------------------
P = 0.51  # finger pitch of the SG13_dev nmos/pmos PCells at L = 0.13 um


def row(kind, x0, y0, wf, ng, flip=False, s_ext=0.7, d_via=None):
    """One multi-finger PCell with its gate strap (poly, a contact on every finger, Metal1 bar on
    the far side from the sources' bus), sources (even strips) run out to a bus in Metal1, drains
    (odd strips) each with a Via1 to a Metal2 plate drawn by the caller. Local y: the active is
    0..wf, the strap above it; flip mirrors it so that the strap is below and the sources run up.
    Returns global y of the gate bar (lo, hi), the drain vias' y and x, the x span of the strips."""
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
    return {"bar": (bar.bottom, bar.top), "dvy": dvy, "dx": dx, "x": (x0 + 0.07, x0 + 0.23 + P * ng),
            "g": (x0 + g0 - 0.10, x0 + g1 + 0.10)}


# ---- the current-reuse stack -------------------------------------------------------------------
B = 10.7            # bottom of the stack's vss bus; puts the vdd bus on the edge's vdd span (26-29)
XP = 66.9           # the PMOS rows' left end (east of the combiner block); the NMOS rows are centred under them
W_P = P * 112 + 0.3
W_N = P * 100 + 0.3
XN = XP + (W_P - W_N) / 2
XR = XP + W_P       # right end of the stack

# vss bus under the stack, a ptap strip in it, joined to the rail (Metal2, y 0-3) at both ends
box("Metal1", XP - 4.0, B, XR + 3.6, B + 2.0)
pcell("ptap1", {"w": "50u", "l": "1u"}, pya.DTrans(pya.DVector(XN + 0.5, B + 0.5)))  # LU.b
for xa_, xb_ in ((XP - 4.0, XP - 1.5), (XR + 1.1, XR + 3.6)):
    box("Metal2", xa_, 0.0, xb_, B + 2.0)
    cuts("Via1", xa_ + 0.05, B + 0.05, xb_ - 0.05, B + 1.95, 0.19, 0.29)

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
# drains line up) to a Metal3 line over the gap between the two gate bars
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
# vdd: Metal1 bus over Mp with an ntap strip (1 um wide, NBL.a), Metal2 rail 26-29 over it
VDD_LO, VDD_HI = 26.0, 29.0
assert y_mp + 2.0 + 0.6 > VDD_LO + 0.05, "Mp's sources must reach the vdd bus"
box("Metal1", XP - 0.5, VDD_LO + 0.02, XR + 0.5, VDD_HI - 0.2)
pcell("ntap1", {"w": "1u", "l": "50u"}, pya.DTrans(pya.DTrans.R90, pya.DVector(XP + 53.0, VDD_LO + 0.8)))
box("Metal2", 0.0, VDD_LO, XR + 0.5, VDD_HI)     # from the west edge, under Cc_c and Cx
cuts("Via1", XP, VDD_LO + 0.1, XR, VDD_HI - 0.3, 0.19, 0.29)
# one NWell over both PMOS rows, their straps and the tap; pSD over the straps
box("NWell", XP - 0.7, mpc["bar"][0] - 0.06, XR + 0.7, VDD_HI - 0.6)
for r, y in ((mpc, y_mpc), (mp, y_mp)):
    box("pSD", r["g"][0] - 0.3, y - 0.64, r["g"][1] + 0.3, y)

# ---- resistors under the stack: Rf (xa-gp) and Rb_n (vbn-gn), poly bars along x ---------------
Y_R = 5.8


def rppd_x(l, x_east):
    """A straight rppd (w 0.5, b 0) lying along x, its east head's inner edge at x_east.
    Returns the heads' centres (west, east)."""
    pcell("rppd", {"w": "0.5u", "l": "%gu" % l, "b": "0"}, pya.DTrans(pya.DTrans.R90, pya.DVector(x_east, Y_R)))
    return (x_east - l - 0.28, Y_R + 0.25), (x_east + 0.28, Y_R + 0.25)


rf_w, rf_e = rppd_x(40.0, XP + 0.4 + 40.43)          # Rf 0.5 x 40 um: ~20.7 kohm
rbn_w, rbn_e = rppd_x(20.0, rf_e[0] + 1.3 + 20.61)   # Rb_n 0.5 x 20 um: ~10.4 kohm

# ---- combiner block, west: Mc by the vss rail, RL, Cc_c and Cx over them --------------------
# d enters at the west edge and meets Cc_c's top plate within a few um; out (Mc's drains, RL's
# lower head, Cx's top plate) is one via stack between Cc_c and Cx; Cx's bottom plate reaches the
# stack's xa line from its east side. (With this block east of the stack d ran 125 um and carried
# 20 fF; per fF d costs 0.015 dB of gain, python/cinlna/wiring_cost.py.)
# Mc mirrored: its gate bar lies below the row and its drains' straps rise over the vss bus to the
# out bus, so no out wire crosses gc (drawn the other way up, gc-out coupling was 3.1 fF, which
# Mc's own gain multiplies: 0.28 dB of gain at 4 GHz).
XE = 8.0
Y_MC = 4.6
mc = row("nmos", XE, Y_MC, 0.5, 48, flip=True, s_ext=0.8)
VSS_MC = (Y_MC + 0.5 + 0.7, Y_MC + 0.5 + 1.7)                    # vss bus over Mc, a ptap strip in it
for xd in (XE - P, XE + P * 48):  # dummies share Mc's end sources; gate, source, drain on vss
    pcell("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, pya.DTrans(pya.DTrans.M0, pya.DVector(xd, Y_MC + 0.5)))
    yt = Y_MC + 0.5
    box("Metal1", xd + 0.07, yt, xd + 0.23, yt + 0.8)
    box("Metal1", xd + 0.58, yt, xd + 0.74, yt + 0.8)
    box("GatPoly", xd + 0.255, yt + 0.18, xd + 0.555, yt + 0.54)
    box("Cont", xd + 0.325, yt + 0.28, xd + 0.485, yt + 0.44)
    box("Metal1", xd + 0.07, yt + 0.23, xd + 0.74, yt + 0.49)
box("Metal1", XE - 2.0, VSS_MC[0], XE + P * 48 + 1.5, VSS_MC[1])
pcell("ptap1", {"w": "24u", "l": "1u"}, pya.DTrans(pya.DVector(XE, VSS_MC[0])))
for xa_, xb_ in ((XE - 2.0, XE - 0.8), (XE + P * 48 + 0.4, XE + P * 48 + 1.5)):   # down to the rail
    box("Metal2", xa_, 0.0, xb_, VSS_MC[1])
    cuts("Via1", xa_ + 0.05, VSS_MC[0] + 0.05, xb_ - 0.05, VSS_MC[1] - 0.05, 0.19, 0.29)
# out: Mc's drains on Metal2 straps up to a narrow bus, which RL's lower head and Cx's top plate reach
OUT_LO, OUT_TOP = VSS_MC[1] + 0.3, 9.7
straps(mc["dx"], mc["dvy"] - 0.145, OUT_LO + 0.5)
box("Metal2", XE - 0.5, OUT_LO, XE + P * 48 + 0.1, OUT_LO + 1.0)   # a narrow bus: out's C costs gain

# RL (4 x 4.4 um, ~300 ohm), current along y, east of Mc and under the rfin strip's level: its
# upper head on the out bus, its lower head lx (under rfin it coupled rfin to out, which the gain
# multiplies at the pad)
XRL, YRL = XE + P * 48 + 2.7, 3.4
pcell("rppd", {"w": "4u", "l": "4.4u", "b": "0"}, pya.DTrans(pya.DVector(XRL, YRL)))
box("Metal2", XE + P * 48, OUT_LO, XRL + 4.0, OUT_LO + 1.0)
cuts("Via1", XRL + 0.1, YRL + 4.4 + 0.13, XRL + 3.9, YRL + 4.4 + 0.43, 0.19, 0.29)
box("Metal2", XRL, YRL + 4.4 + 0.03, XRL + 4.0, YRL + 4.4 + 0.53)
lx_y = YRL - 0.28


# ---- MIM capacitors: top plate (TopMetal1) first, bottom plate (Metal5) on the gate side ------
def cmim(side, x, y):
    pcell("cmim", {"w": "%gu" % side, "l": "%gu" % side}, pya.DTrans(pya.DVector(x, y)))


XCC, YCC = 6.5, 16.0
cmim(14.0, XCC, YCC)                 # Cc_c 0.29 pF, top plate d, bottom plate gc
XCX, YCX = 26.4, 16.0
cmim(26.0, XCX, YCX)                 # Cx 1.0 pF, top plate out, bottom plate xa
CY = 32.0
XCP = XP - 12.5
cmim(39.0, XCP, CY)                  # Cc_p 2.3 pF, bottom plate gp
XCN = XP + 30.4
cmim(26.0, XCN, CY)                  # Cc_n 1.0 pF, bottom plate gn

# d: Metal3 from the west edge (y 20-22) up to TopMetal1 and onto Cc_c's top plate
box("Metal3", 0.0, 20.0, 5.1, 22.0)
stack(2.5, 19.7, 5.1, 22.3, "Metal3", "TopMetal1")
box("TopMetal1", 2.5, 19.7, XCC + 0.5, 22.3)

# gc: Mc's gate bar west to a stack, Metal4 up to Cc_c's bottom plate; Rb_c over Cc_c
box("Metal1", 2.4, mc["bar"][0], mc["g"][0], mc["bar"][1])
stack(2.4, mc["bar"][0] - 0.3, 4.4, mc["bar"][1] + 0.4, "Metal1", "Metal4")
box("Metal4", 2.4, mc["bar"][0] - 0.3, 4.4, YCC)
stack(2.4, YCC - 0.8, 4.4, YCC + 0.8, "Metal4", "Metal5")
box("Metal5", 2.4, YCC - 0.8, XCC, YCC + 0.8)
XRBC, YRBC = XCC + 1.5, YCC + 14.0 + 2.0
pcell("rppd", {"w": "0.5u", "l": "20u", "b": "0"}, pya.DTrans(pya.DVector(XRBC, YRBC)))
stack(XRBC - 0.2, YCC + 14.0, XRBC + 0.7, YRBC - 0.13, "Metal1", "Metal5")
box("Metal5", XRBC - 0.2, YCC + 13.0, XRBC + 0.7, YRBC - 0.13)
box("Metal1", XRBC + 0.02, YCC + 14.0, XRBC + 0.48, YRBC - 0.13)
vbc_y = YRBC + 20.0 + 0.28

# out: one via stack from Mc's drain bus up to TopMetal1, where Cx's top plate comes down; it
# keeps 1.64 um of TopMetal1 space to Cc_c's top plate and to rfin
XOR = XCC + 14.0 + 2.0
box("Metal2", XOR + 1.0, OUT_LO, XOR + 2.0, YCX + 0.5)          # narrow, and low, under rfin
stack(XOR, YCX + 0.07, XOR + 3.0, YCX + 2.67, "Metal2", "TopMetal1")
box("TopMetal1", XOR, YCX + 0.07, XCX + 3.0, YCX + 2.67)   # level with, and well into, Cx's top plate

# rfin: TopMetal1 from the west edge (y 8-14) to a spine between Cc_p and Cc_n, over both top plates
box("TopMetal1", 0.0, 8.0, 2.0, 14.0)
box("TopMetal1", 2.0, 8.6, XP + 31.5, 12.0)     # clear of the out bus below and 4 um from Cx's top plate (out) above
box("TopMetal1", XP + 25.0, 8.0, XP + 31.5, CY + 20.0)

# gp: Mp's gate bar west to a stack, Metal4 up to Cc_p's bottom plate and down to Rf
XGP = XP - 13.4
box("Metal1", XGP, mp["bar"][0], mp["g"][0], mp["bar"][1])
stack(XGP, mp["bar"][0] - 0.2, XGP + 1.8, mp["bar"][1] + 0.2, "Metal1", "Metal4")
box("Metal4", XGP, rf_w[1] - 0.45, XGP + 1.8, CY - 0.6)
stack(XGP, CY - 2.2, XGP + 2.4, CY - 0.5, "Metal4", "Metal5")
box("Metal5", XGP, CY - 2.2, XGP + 2.4, CY - 0.4)
stack(rf_w[0] - 0.25, rf_w[1] - 0.45, rf_w[0] + 0.25, rf_w[1] + 0.45, "Metal1", "Metal4")
box("Metal4", XGP, rf_w[1] - 0.45, rf_w[0] + 0.3, rf_w[1] + 0.45)

# gn: Mn's gate bar east to a stack, Metal4 up to Cc_n's bottom plate and down to Rb_n
XGN = rbn_e[0]
box("Metal1", mn["g"][1], mn["bar"][0], XGN + 0.9, mn["bar"][1])
stack(XGN - 0.9, mn["bar"][0] - 0.25, XGN + 0.9, mn["bar"][1] + 0.25, "Metal1", "Metal4")
stack(XGN - 0.25, rbn_e[1] - 0.45, XGN + 0.25, rbn_e[1] + 0.45, "Metal1", "Metal4")
box("Metal4", XGN - 0.9, rbn_e[1] - 0.45, XGN + 0.9, CY - 0.6)
stack(XGN - 0.9, CY - 2.2, XGN + 0.9, CY - 0.5, "Metal4", "Metal5")
box("Metal5", XCN + 25.0, CY - 2.2, XGN + 0.9, CY - 0.4)   # from the plate's east end only

# xa: Rf's east head up to the Metal3 line; the line west under Cx to a stack onto its bottom plate
stack(rf_e[0] - 0.25, rf_e[1] - 0.45, rf_e[0] + 0.25, rf_e[1] + 0.45, "Metal1", "Metal3")
box("Metal3", rf_e[0] - 0.45, rf_e[1] - 0.45, rf_e[0] + 0.45, xa_mid)
box("Metal3", XCX + 22.5, xa_lo, mpc["dx"][-1] + 0.3, xa_hi)
stack(XCX + 22.5, xa_mid - 1.3, XCX + 25.5, xa_mid + 1.3, "Metal3", "Metal5")

# ---- vss rail and the outline ---------------------------------------------------------------------
WIDTH = XGN + 0.9 + 1.5
HEIGHT = CY + 39.0 + 1.6
box("Metal2", 0.0, 0.0, WIDTH - 0.5, 3.0)     # vss rail
box("prBoundary", 0.0, 0.0, WIDTH, HEIGHT)

# ---- labels: ports, and the inner nets that benches probe (design review G4) -------------------
label("Metal2", "vss", 1.0, 1.5)
label("TopMetal1", "rfin", 1.0, 11.0)
label("Metal3", "d", 1.0, 21.0)
label("Metal2", "vdd", 1.0, 27.5)
label("Metal2", "out", XOR + 1.5, OUT_LO + 0.5)  # on the out bus, at the stack up to Cx
label("Metal1", "lx", XRL + 2.0, lx_y)
label("Metal1", "vbn", rbn_w[0], rbn_w[1])
label("Metal1", "vbnc", mnc["g"][0] + 0.2, sum(mnc["bar"]) / 2)
label("Metal1", "vbpc", mpc["g"][0] + 0.2, sum(mpc["bar"]) / 2)
label("Metal1", "vbc", XRBC + 0.25, vbc_y)
label("Metal3", "xa", (XP + XR) / 2, xa_mid)
label("Metal1", "n1", (XN + XN + W_N) / 2, (n1_lo + n1_hi) / 2)
label("Metal1", "p1", (XP + XR) / 2, (p1_lo + p1_hi) / 2)
label("Metal1", "gn", mn["g"][1] + 1.0, sum(mn["bar"]) / 2)
label("Metal1", "gp", XGP + 4.0, sum(mp["bar"]) / 2)
label("Metal1", "gc", 5.5, sum(mc["bar"]) / 2)
# vbnc and vbpc enter from the west on their gate bars
box("Metal1", XP - 7.0, mnc["bar"][0], mnc["g"][0], mnc["bar"][1])
box("Metal1", XP - 7.0, mpc["bar"][0], mpc["g"][0], mpc["bar"][1])

out = os.path.join(os.environ.get("OUT_DIR", "build/layout"), "lna_nc.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print("wrote %s: %.2f x %.2f um = %.0f um2" % (out, WIDTH, HEIGHT, WIDTH * HEIGHT))
