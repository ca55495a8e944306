"""Render the drawn core to a small PNG: python3 layout/render.py GDS PNG"""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, fill pattern (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    ("64/20", 0xC0C0C0, 1),  # nwell
    ("65/20", 0x2E8B57, 0),  # diff
    ("65/44", 0x6B8E23, 0),  # tap
    ("66/20", 0xD03030, 0),  # poly
    ("67/20", 0x8A2BE2, 5),  # li
    ("68/20", 0x1E5AFF, 5),  # metal1
    ("69/20", 0xE040E0, 5),  # metal2
    ("70/20", 0x00B0B0, 5),  # metal3
    ("71/20", 0xF0A000, 5),  # metal4
    ("89/44", 0x804000, 1),  # capm
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.clear_layers()
    for source, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = source
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
