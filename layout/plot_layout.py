# ILFD23 core layout picture

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# drawing layers, bottom to top: name, GDS layer, colour, stipple
STYLE = [
    ("nwell", (64, 20), 0xb0b0b0, 1),
    ("diff", (65, 20), 0x2ca02c, 0),
    ("tap", (65, 44), 0x98df8a, 0),
    ("poly", (66, 20), 0xd62728, 0),
    ("res", (66, 13), 0xff9896, 0),
    ("li", (67, 20), 0x9467bd, 2),
    ("met1", (68, 20), 0x1f77b4, 3),
    ("met2", (69, 20), 0xff7f0e, 5),
    ("met3", (70, 20), 0x17becf, 9),
    ("capm", (89, 44), 0x8c564b, 12),
    ("met4", (71, 20), 0x7f7f7f, 13),
    ("met5", (72, 20), 0xbcbd22, 14),
]


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=520)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    view.clear_layers()
    layout = view.cellview(0).layout()
    for name, (layer, datatype), colour, stipple in STYLE:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = 0xff000000 | colour
        props.frame_color = 0xff000000 | colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).cell.dbbox()
    height = int(args.width * box.height() / box.width())
    print(f"plot_layout: {args.gds} to {args.png}, {args.width} x {height} px")
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    print(f"plot_layout: {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()
