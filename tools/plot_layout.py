# lna_core layout plot

import os

import pya

source = os.environ.get("LAYOUT", "build/layout/lna_core.gds")
target = os.environ.get("PLOT", "doc/lna_core.png")

# Show the drawing layers only
view = pya.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
colours = {(64, 20): 0xc8e6c8, (65, 20): 0x2e8b57, (65, 44): 0x9acd32, (66, 20): 0xd62728,
           (67, 20): 0xa0a0ff, (68, 20): 0x1f77b4, (69, 20): 0xff7f0e, (70, 20): 0x9467bd,
           (71, 20): 0x8c564b, (89, 44): 0x555555, (86, 20): 0xe377c2}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in colours
    if key in colours:
        properties.fill_color = colours[key]
        properties.frame_color = colours[key]
        properties.dither_pattern = 1 if key in ((64, 20), (70, 20), (71, 20)) else 0
    view.set_layer_properties(layer, properties)
    layer.next()

# Write a small image
view.zoom_fit()
print("plot: %s to %s" % (source, target))
view.save_image(target, 900, 1000)
