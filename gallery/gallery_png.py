# Picture of one gallery cell for the README and the primitives manual.
#
# Usage: $PYTHON_EXE gallery/gallery_png.py build/gds/CELL.gds build/png/CELL.png
#
# Draws the GDS with the kit's layer properties (sg13g2.lyp), on white, every hierarchy level
# shown, zoomed to fit, WIDTH_PX wide with the height following the cell's aspect ratio.
# Runs headless: klayout.lay.LayoutView needs no display.

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1000
MAX_HEIGHT_PX = 2000   # a tall, narrow cell is cut to this height, still zoomed to fit


def fail(message):
    print(f"gallery_png: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv):
    if len(argv) != 3:
        fail("usage: gallery_png.py IN.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        fail(f"no such GDS file: {gds}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set; the layer colours come from the kit")
    lyp = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        fail(f"the kit's layer properties are missing: {lyp}")

    # Read once with klayout.db first: LayoutView.load_layout reports a bad file less plainly.
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as e:
        fail(f"cannot read {gds} as a layout: {e}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells; one is needed")
    box = tops[0].dbbox()
    if box.empty():
        fail(f"top cell {tops[0].name} of {gds} is empty")

    height_px = max(1, min(MAX_HEIGHT_PX, round(WIDTH_PX * box.height() / max(box.width(), 1e-9))))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()                 # every hierarchy level
    view.zoom_fit()
    out_dir = os.path.dirname(png)
    if out_dir:
        os.makedirs(out_dir, exist_ok=True)
    view.save_image(png, WIDTH_PX, height_px)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail(f"no picture written to {png}")
    print(f"gallery_png: {tops[0].name} -> {png} ({WIDTH_PX} x {height_px} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
