# A drawn cell's picture for the docs: the GDS under the kit's layer colours, headless.
#   klayout -zz -r layout/plot_layout.py -rd gds=build/layout/lna_cg.gds -rd png=docs/lna_cg_layout.png
# Fill patterns, the Vmim and via arrays and the text layers are left out so the wiring reads.
import os
import pya

GDS, PNG = globals()["gds"], globals()["png"]
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0),
         (14, 0), (128, 0), (189, 4)}
HOLLOW = {(67, 0), (126, 0), (36, 0), (189, 4), (14, 0)}   # plates, MIM, outline, implant

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    props = node.dup()
    props.visible = (node.source_layer, node.source_datatype) in SHOWN
    key = (node.source_layer, node.source_datatype)
    props.dither_pattern = 1 if key in HOLLOW else 2         # 1: outline only, 2: dotted fill
    props.width = 2 if key in HOLLOW else 1
    view.set_layer_properties(it, props)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
# 900 px across, the height following the cell's own proportions
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(PNG, 900, max(200, int(900 * box.height() / box.width()) + 40))
print(f"plot_layout.py: wrote {PNG}")
