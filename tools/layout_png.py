"""Render a GDS layout to a small PNG with KLayout."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, drawing order from the substrate up
LAYERS = [
    (64, 20, 0x7f7f7f, "nwell"),
    (65, 20, 0x2ca02c, "diff"),
    (65, 44, 0x98df8a, "tap"),
    (66, 20, 0xd62728, "poly"),
    (67, 20, 0x9467bd, "li"),
    (68, 20, 0x1f77b4, "met1"),
    (69, 20, 0xe377c2, "met2"),
    (70, 20, 0x17becf, "met3"),
    (89, 44, 0x8c564b, "capm"),
    (71, 20, 0xbcbd22, "met4"),
    (72, 20, 0xff7f0e, "met5"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(os.path.abspath(args.gds), True)
    view.max_hier()

    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)

    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
