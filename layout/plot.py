"""Layout picture of the drawn core"""

# Run with KLayout in batch: klayout -zz -rd gds=build/gds/core.gds -rd png=doc/layout.png -r layout/plot.py

import pya

LAYERS = [  # layer, datatype, colour, pattern
    (64, 20, 0x9ec5e8, 1), (65, 20, 0x3cb043, 0), (65, 44, 0x8fbc8f, 0), (66, 20, 0xd62728, 0),
    (67, 20, 0xb48ad6, 1), (68, 20, 0x1f4fd6, 1), (69, 20, 0xe377c2, 1), (70, 20, 0x17becf, 1),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
for layer, datatype, colour, pattern in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
print(f"writing {png}")
view.save_image(png, 560, 660)
