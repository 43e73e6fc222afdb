"""Plot of the drawn core for doc/layout.png: python3 layout/plot.py GDS PNG"""

import sys

import klayout.db as db
import klayout.lay as lay

# gds layer and colour, uppermost first; vias and implants are left out
LAYERS = [
    ((71, 20), 0xc08040),  # met4
    ((72, 20), 0x909090),  # met5
    ((89, 44), 0xffc000),  # capm
    ((70, 20), 0x40c0c0),  # met3
    ((68, 20), 0x4060ff),  # met1
    ((66, 20), 0xff4040),  # poly
    ((65, 20), 0x40c040),  # diff
    ((64, 20), 0x80a0ff),  # nwell
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 900, 700)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
