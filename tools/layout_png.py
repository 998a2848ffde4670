"""Layout picture of a drawn block."""

# Run as: klayout -zz -r tools/layout_png.py -rd gds=build/layout/lna.gds -rd png=doc/images/lna.png

import os
import sys

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                                "sky130A.lyp")
WIDTH = 800


def main():
    gds, png = globals().get("gds"), globals().get("png")
    if not gds or not png:
        print("error: pass -rd gds=FILE -rd png=FILE", file=sys.stderr)
        sys.exit(2)
    if not os.path.isfile(gds):
        print(f"error: no layout {gds}", file=sys.stderr)
        sys.exit(1)

    # load the top cell with the kit's colours
    view = pya.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # keep the block's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, WIDTH, height)
    print(f"{gds}: wrote {png} ({WIDTH} x {height}, {box.width():.1f} x {box.height():.1f} um)")


main()
