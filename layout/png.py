# Picture of a drawn cell for docs/: klayout -zz -r layout/png.py, with GDS and PNG in the
# environment (make docs/CELL_layout.png). The kit's layer colours (sg13g2.lyp), white ground.
import os
import pya

view = pya.LayoutView()
view.load_layout(os.environ["GDS"], True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(os.environ["PNG"], 1400, 760)
