# Renders the drawn core to a small PNG for the documents.
# Python, because the klayout module is the only GDS renderer on this machine.
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour
SHOWN = [
    ((31, 0), 0xd0d0ff), ((1, 0), 0x40c040), ((5, 0), 0xff4040), ((128, 0), 0xff8080),
    ((8, 0), 0x4060ff), ((10, 0), 0xc060ff), ((30, 0), 0x40c0c0), ((50, 0), 0xc0c040),
    ((67, 0), 0xe09040), ((126, 0), 0x808080),
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render_png.py GDS PNG")
    render(sys.argv[1], sys.argv[2], 900)
