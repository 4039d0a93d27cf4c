import argparse

import klayout.lay as lay

from isoplate import tech

# fill colours of the layers drawn; the rest stay hidden
COLOURS = {"nwell": 0xccccff, "diff": 0x33aa33, "tap": 0x339999, "poly": 0xdd3333, "li1": 0xbb8800,
           "met1": 0x3333ff, "met2": 0xcc00cc, "met3": 0x00aaaa, "met4": 0x888800, "capm": 0xff8800}

parser = argparse.ArgumentParser(description="PNG of a layout, for the notes in doc/")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1600)
parser.add_argument("--height", type=int, default=1000)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(args.gds, True)
shown = {tech.LAYERS[name]: colour for name, colour in COLOURS.items()}
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    colour = shown.get((properties.source_layer, properties.source_datatype))
    properties.visible = colour is not None
    if colour is not None:
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 5
    view.set_layer_properties(layers, properties)
    layers.next()
view.max_hier()
view.zoom_fit()
view.save_image(args.png, args.width, args.height)
