# ----------------------------------------------------------------------------
# render.py : generates the residue amplifier layout picture
# ----------------------------------------------------------------------------

"""Draws a GDS file to a PNG with the kit's KLayout layer colours.

Usage: $PYTHON_EXE layout/render.py build/layout/residue_amp.gds doc/residue_amp_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH_PX = 1400


def render(gds_path, png_path, width_px=WIDTH_PX):
    """Write a picture of the top cell, fitted to width_px."""
    if not os.path.isfile(gds_path):
        raise FileNotFoundError(f"no layout at {gds_path}; run make layout first")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds_path, True)
    view.load_layer_props(properties)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height_px = max(1, round(width_px * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png_path, width_px, height_px)


def main(argv):
    if len(argv) != 3:
        print("usage: render.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    try:
        render(argv[1], argv[2])
    except (OSError, KeyError) as error:
        print(f"render: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
