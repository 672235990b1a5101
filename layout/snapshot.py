"""Picture of the core layout"""

import argparse

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", required=True, help="the kit's .lyp layer properties")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    # Size the picture to the cell with a small border, so its aspect follows the layout
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = int(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"snapshot: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
