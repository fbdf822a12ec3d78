import argparse

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers shown, bottom to top, with fill colours
LAYERS = [
    ((64, 20), 0x9fc5e8, "nwell"),
    ((65, 20), 0x93c47d, "diffusion"),
    ((66, 20), 0xe06666, "poly"),
    ((67, 20), 0x8e7cc3, "li"),
    ((68, 20), 0x6fa8dc, "met1"),
    ((69, 20), 0xf6b26b, "met2"),
    ((70, 20), 0x76a5af, "met3"),
    ((71, 20), 0xc27ba0, "met4"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/hs_ring.gds")
    parser.add_argument("--out", default="doc/ring_layout.png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if name in ("nwell", "met3", "met4") else 0
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    top = layout.top_cell().bbox()
    height = int(args.width * top.height() / top.width()) + 20
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
