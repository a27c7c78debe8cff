"""Ingmix layout picture

Renders a GDS file to a PNG with KLayout's layout view, for the datasheet.
"""

import argparse

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (64, 20): 0xc0c0ff, (65, 20): 0x00a000, (65, 44): 0x008080, (66, 20): 0xff0000,
    (67, 20): 0xa0a0a0, (68, 20): 0x0000ff, (69, 20): 0xff00ff, (70, 20): 0x00c0c0,
    (71, 20): 0xc08000, (72, 20): 0x8000ff, (89, 44): 0xffc000,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    layout = view.cellview(0).layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        colour = COLOURS.get((info.layer, info.datatype))
        if colour is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    if arguments.box:
        view.zoom_box(db.DBox(*arguments.box))
    else:
        view.zoom_fit()
    view.save_image(arguments.png, arguments.size, arguments.size)
    print(f"plot: wrote {arguments.png}")


if __name__ == "__main__":
    main()
