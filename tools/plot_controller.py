# sar_controller layout plot

import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]

# Show the cell layers and the metals
colours = {(64, 20): 0xdcefdc, (65, 20): 0x2e8b57, (66, 20): 0xd62728, (67, 20): 0xa0a0ff,
           (68, 20): 0x1f77b4, (69, 20): 0xff7f0e, (70, 20): 0x9467bd, (71, 20): 0x8c564b,
           (72, 20): 0x17becf}
hatched = {(64, 20), (70, 20), (71, 20), (72, 20)}
view = lay.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in colours
    if key in colours:
        properties.fill_color = colours[key]
        properties.frame_color = colours[key]
        properties.dither_pattern = 1 if key in hatched else 0
    view.set_layer_properties(layer, properties)
    layer.next()

# Write a small image
view.zoom_fit()
print("plot: %s to %s" % (source, target))
view.save_image(target, 800, 800)
