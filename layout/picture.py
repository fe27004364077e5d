"""Draws a GDS cell's metals and devices to a PNG: python layout/picture.py GDS PNG."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype: colour
SHOWN = {
    (64, 20): 0xd8d8d8,  # nwell
    (65, 20): 0x55aa55,  # diffusion
    (66, 20): 0xcc3333,  # poly
    (67, 20): 0x9999cc,  # li
    (68, 20): 0x3366ff,  # met1
    (69, 20): 0xcc44cc,  # met2
    (70, 20): 0x22aa88,  # met3
    (71, 20): 0xdd8800,  # met4
    (89, 44): 0x996633,  # capm
}

view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    colour = SHOWN.get((props.source_layer, props.source_datatype))
    props.visible = colour is not None
    if colour is not None:
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 5
    view.set_layer_properties(layers, props)
    layers.next()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(sys.argv[2], 1600, 700)
