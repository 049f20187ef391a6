#------------------------------------------------------------------------------
# gallery_png.py  Picture of one gallery cell
#------------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kitgds import fail, load

WIDTH_PX      = 1000
MAX_HEIGHT_PX = 2000   # a taller cell is cut to this height, still zoomed to fit


def main(argv):
    if len(argv) != 3:
        fail("usage: gallery_png.py IN.gds OUT.png")
    gds, png = argv[1], argv[2]

    # PDK layer properties
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set, so the PDK's layer colours cannot be found")
    layer_properties = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(layer_properties):
        fail(f"the PDK's layer properties are missing: {layer_properties}")

    # The GDS is read once with klayout.db first, because LayoutView.load_layout reports a bad
    # file less plainly.
    layout, top = load(gds)
    box = top.dbbox()
    if box.empty():
        fail(f"top cell {top.name} of {gds} is empty")

    # height from the aspect ratio
    height_px = max(1, min(MAX_HEIGHT_PX, round(WIDTH_PX * box.height() / max(box.width(), 1e-9))))

    # headless view, white, all levels
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    # picture file
    folder = os.path.dirname(png)
    if folder:
        os.makedirs(folder, exist_ok=True)
    view.save_image(png, WIDTH_PX, height_px)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail(f"no picture written to {png}")
    print(f"gallery_png: {top.name} -> {png} ({WIDTH_PX} x {height_px} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
