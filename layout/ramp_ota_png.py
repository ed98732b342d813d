"""Picture of build/ramp_ota.gds in the kit's layer colours."""

import os

import klayout.db as db
import klayout.lay as lay

GDS = globals().get("gds", "build/ramp_ota.gds")
PNG = globals().get("png", "doc/ramp_ota_layout.png")
WIDTH = 400

properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
if not os.path.isfile(GDS) or not os.path.isfile(properties):
    raise RuntimeError(f"need {GDS} and {properties}")

view = lay.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# port labels overlap at this scale
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, db.DBox(), False)
print(f"wrote {PNG}: {WIDTH} x {height}")
