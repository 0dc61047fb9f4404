import argparse

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (64, 20): 0xa0a0a0, (65, 20): 0x30b030, (65, 44): 0x207020, (66, 20): 0xd03030, (67, 20): 0x8080ff,
    (67, 44): 0x202060, (68, 20): 0x2060d0, (68, 44): 0x102040, (69, 20): 0xd0a020, (69, 44): 0x604000,
    (70, 20): 0x40c0c0,
}


def main():
    parser = argparse.ArgumentParser(description="Render the slice layout to a PNG.")
    parser.add_argument("--gds", default="build/gds/slice.gds")
    parser.add_argument("--out", default="doc/slice_layout.png")
    parser.add_argument("--height", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    layout = view.cellview(0).layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        colour = COLOURS.get((info.layer, info.datatype))
        if colour is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 1 if info.layer in (64, 70) else 2
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    width = int(args.height * box.width() / box.height()) + 20
    view.save_image(args.out, width, args.height)


if __name__ == "__main__":
    main()
