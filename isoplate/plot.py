import klayout.lay as lay


def save_png(gds, png, colours, width=1600, height=1000):
    """PNG of a plot drawn as a layout, every layer in its colour of colours {(layer, datatype): rgb}, black if
    not listed, with texts at their drawn size."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("apply-text-trans", "true")
    view.load_layout(str(gds), True)
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        colour = colours.get((properties.source_layer, properties.source_datatype), 0x000000)
        properties.fill_color = properties.frame_color = properties.text_color = colour
        properties.dither_pattern = 0
        view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
