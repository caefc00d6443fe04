# ----------------------------------------------------------------------
# render.py   PNG of the drawn amplifier core
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/amp_core.gds"
PNG = "doc/plots/amp_core_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 700


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"{GDS} is missing; run make layout first")
    layout = db.Layout()
    layout.read(GDS)
    box = layout.top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(PNG, WIDTH, height)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
