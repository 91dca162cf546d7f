import sys

import klayout.lay as lay

# drawing layers only, in the usual colours
LAYERS = [
    ("nwell", 64, 20, 0x8080ff),
    ("diff", 65, 20, 0x00c000),
    ("tap", 65, 44, 0x60a060),
    ("poly", 66, 20, 0xff2020),
    ("li1", 67, 20, 0xa060ff),
    ("met1", 68, 20, 0x4040ff),
    ("met2", 69, 20, 0xff40ff),
    ("met3", 70, 20, 0x40c0c0),
    ("capm", 89, 44, 0xffa000),
    ("met4", 71, 20, 0xc0a000),
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, color in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = 1100
    width = max(300, int(height * box.width() / box.height()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
