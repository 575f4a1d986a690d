"""Renders a drawn cell to a PNG with the kit's layer colours.
Run: klayout -zz -r layout/png.py -rd gds=build/layout/trim_dac.gds -rd png=doc/layout_trim_dac.png"""

import os

import pya

SIZE = 900

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                   "sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821 (gds and png come from -rd)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).cell.dbbox()
margin = 0.02 * max(box.width(), box.height())
box = box.enlarged(margin, margin)
height = int(SIZE * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, SIZE, height)  # noqa: F821
