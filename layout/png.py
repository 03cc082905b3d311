# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "pi_array.gds")
PNG = os.path.join(ROOT, "doc", "pi_array_layout.png")
COLOURS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(COLOURS)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox()
scale = 900 / max(box.width(), box.height())
view.save_image(PNG, round(box.width() * scale) + 20, round(box.height() * scale) + 20)
print(f"wrote {PNG}, {os.path.getsize(PNG)} bytes")
