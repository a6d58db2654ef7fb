# lna_core: the drawn core of cinlna-sg13, lna_cg and lna_nc abutted (the architecture, Layout;
# design review G2). lna_cg sits west, lna_nc east; their outlines (prBoundary 189/4) share one
# edge, at which rfin, d, vdd and vss meet on the layers and y spans that docs/layout.md fixes
# ("The shared edge of the core"). Nothing is drawn here but the two placements, the core's
# outline and the core's port labels, copied from the leaves' own labels.
#
#   klayout -zz -r layout/lna_core.py -rd cg=build/layout/lna_cg.gds \
#           -rd nc=build/layout/lna_nc.gds -rd out=build/layout/lna_core.gds
import pya

PORTS = ["rfin", "out", "lx", "vbcg", "vbn", "vbnc", "vbpc", "vbc", "vdd", "vss"]
BOUNDARY = (189, 4)

ly = pya.Layout()
ly.technology_name = "sg13g2"
# The leaves' PCell variants may share names ("nmos$1") with other contents: a name met twice
# is renamed, never merged.
opt = pya.LoadLayoutOptions()
opt.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell
for path in (cg, nc):  # noqa: F821 (given with -rd)
    ly.read(path, opt)
top = ly.create_cell("lna_core")
leaf_cg, leaf_nc = ly.cell("lna_cg"), ly.cell("lna_nc")
if leaf_cg is None or leaf_nc is None:
    raise SystemExit("lna_core.py: the leaves' GDS must hold the cells lna_cg and lna_nc")
bnd = ly.layer(*BOUNDARY)


def outline(cell):
    box = pya.Region(cell.begin_shapes_rec(bnd)).bbox()
    if box.empty():
        raise SystemExit(f"lna_core.py: {cell.name} has no outline on prBoundary 189/4")
    return box


bcg, bnc = outline(leaf_cg), outline(leaf_nc)
if bcg.bottom != 0 or bnc.bottom != 0:
    raise SystemExit("lna_core.py: each leaf's outline must have its lower edge at y = 0")
# lna_cg at its own place; lna_nc moved so that its west edge lies on lna_cg's east edge.
top.insert(pya.CellInstArray(leaf_cg.cell_index(), pya.Trans(0, 0)))
dx = bcg.right - bnc.left
top.insert(pya.CellInstArray(leaf_nc.cell_index(), pya.Trans(dx, 0)))
core = pya.Box(bcg.left, 0, bnc.right + dx, max(bcg.top, bnc.top))
top.shapes(bnd).insert(core)

# The core's ports: one label a port, on the metal where a leaf labels it (the first found,
# lna_cg first). Text layers are datatype 25 of each metal.
placed = set()
for leaf, t in ((leaf_cg, pya.Trans(0, 0)), (leaf_nc, pya.Trans(dx, 0))):
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != 25:
            continue
        for shape in leaf.shapes(li).each():
            if not shape.is_text() or shape.text_string not in PORTS:
                continue
            name = shape.text_string
            if name in placed:
                continue
            top.shapes(li).insert(shape.text.transformed(t))
            placed.add(name)
missing = [p for p in PORTS if p not in placed]
if missing:
    raise SystemExit(f"lna_core.py: no leaf labels {', '.join(missing)}")
ly.write(out)  # noqa: F821
print(f"lna_core: {core.width() * ly.dbu:.2f} x {core.height() * ly.dbu:.2f} um, "
      f"{core.width() * core.height() * ly.dbu ** 2:.0f} um2")
