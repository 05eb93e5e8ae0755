"""Renders a layout to a small PNG for the datasheet (KLayout's Python module).

usage: $PYTHON_EXE doc/layout_png.py GDS PNG [WIDTH]

Writes the top cell of GDS, all levels, with the kit's layer colours from
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp. Exits non-zero when the
GDS, its top cell or the layer file is missing.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.stderr.write(__doc__)
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 900
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    for path in (gds, layers):
        if not os.path.isfile(path):
            sys.stderr.write("layout_png: no file %s\n" % path)
            return 1
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.stderr.write("layout_png: %s has %d top cells, not one\n" % (gds, len(tops)))
        return 1
    box = tops[0].dbbox()
    height = max(1, int(round(width * box.height() / box.width())))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, width, height)
    print("layout_png: %s, %.1f x %.1f um, %d x %d pixels" % (png, box.width(), box.height(), width, height))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
