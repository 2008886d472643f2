# =============================================================================
# plot_layout.py  PNG of the drawn final stage
# =============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                                "klayout", "tech", "sg13g2.lyp")
WIDTH, HEIGHT = 1400, 320

# drawn layers shown; implants, markers and pin purposes are hidden
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0),
         (128, 0)}


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py LAYOUT.gds OUTPUT.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(argv[1])
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(argv[2], WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
