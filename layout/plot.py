"""A picture of the drawn top cell for the documents: doc/layout.png.

    $PYTHON_EXE layout/plot.py build/layout/lasvor.gds doc/layout.png

Draws the flattened top cell lasvor with KLayout's layout view, a few layers in fixed colours
(wells, diffusion, poly, li, metal1 to metal5 and the MIM plates), so that the floorplan reads
at a glance: the mirror row and its channel at the bottom, the device region above it, the MIM
slots over it, the start-up in the corner that no MIM covers.
"""

import sys

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype, name, fill colour, dither pattern index)
LAYERS = [
    (64, 20, "nwell", 0x6b8e23, 9),
    (64, 18, "dnwell", 0x556b2f, 10),
    (65, 20, "diff", 0x2e8b57, 1),
    (65, 44, "tap", 0x8fbc8f, 1),
    (66, 20, "poly", 0xd62728, 1),
    (67, 20, "li1", 0x9467bd, 5),
    (68, 20, "met1", 0x1f77b4, 5),
    (69, 20, "met2", 0xff7f0e, 5),
    (70, 20, "met3", 0x17becf, 5),
    (89, 44, "capm", 0xe377c2, 3),
    (71, 20, "met4", 0x7f7f7f, 14),
    (72, 20, "met5", 0xbcbd22, 14),
]


def main(gds, png, width=1000, height=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, False)
    view.max_hier()
    for layer, datatype, name, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
