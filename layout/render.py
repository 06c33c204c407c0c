import os
import pya

SOURCE = "build/gds/odepix_csa.gds"
TARGET = "doc/plots/odepix_csa_layout.png"
SHOWN = [  # layer, colour, stipple
    ((31, 0), 0xc8e6c9, 1), ((1, 0), 0x43a047, 0), ((5, 0), 0xe53935, 0), ((8, 0), 0x1e88e5, 1),
    ((10, 0), 0x8e24aa, 1), ((30, 0), 0xfb8c00, 1), ((50, 0), 0x00897b, 1), ((67, 0), 0x90a4ae, 1),
    ((36, 0), 0x5d4037, 2), ((126, 0), 0xfdd835, 3),
]

view = pya.LayoutView()
view.load_layout(SOURCE, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour, stipple in SHOWN:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(TARGET, 1800, 560, 0, 0, 0, pya.DBox(), False)
print(f"{TARGET}: {os.path.getsize(TARGET) // 1024} kB")
