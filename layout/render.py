# ---------------------------------------------------------------------------
# render.py  draws the OTA core layout as a PNG with KLayout
# ---------------------------------------------------------------------------
import os

import pya

SOURCE = os.environ.get("LAYOUT", "build/layout/ota_core.gds")
TARGET = os.environ.get("IMAGE", "doc/ota_core_layout.png")
PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# The core is a tall strip, so it is turned on its side, bottom to the left
view = pya.LayoutView()
index = view.load_layout(SOURCE, 0)
layout = view.cellview(index).layout()
core = layout.top_cell()
figure = layout.create_cell("figure")
figure.insert(pya.CellInstArray(core.cell_index(), pya.Trans(pya.Trans.R270)))
view.select_cell(figure.cell_index(), index)
view.load_layer_props(PROPERTIES)
for key, value in {"background-color": "#ffffff", "grid-visible": "false",
                   "text-visible": "false", "cell-box-visible": "false"}.items():
    view.set_config(key, value)
view.max_hier()
view.zoom_fit()
box = figure.dbbox()
width = 1600
view.save_image(TARGET, width, round(width * box.height() / box.width()) + 8)
