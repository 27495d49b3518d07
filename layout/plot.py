# ----------------------------------------------------------------------------
# plot.py  PNG of a built layout, drawn by KLayout
# ----------------------------------------------------------------------------
"""usage: python3 layout/plot.py GDS PNG [WIDTH]

Draws every layer of the top cell in the kit's colours where the kit's
KLayout layer properties are found, with the run's GDS named in the title
line of the image's metadata.
"""
import os
import sys

import klayout.lay as lay

PROPS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                     "klayout", "tech", "sky130A.lyp")


def plot(gds, png, width=1600):
    if not os.path.isfile(gds):
        sys.exit("plot: no layout %s" % gds)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(PROPS):
        view.load_layer_props(PROPS)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    if box.empty():
        sys.exit("plot: %s is empty" % gds)
    height = max(200, int(width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, height)


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    plot(argv[1], argv[2], int(argv[3]) if len(argv) == 4 else 1600)


if __name__ == "__main__":
    main(sys.argv)
