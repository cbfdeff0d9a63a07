# klayout -zz -r layout/plot_layout.py -rd gds=build/layout/pdh_core.gds -rd png=doc/plots/pdh_core_layout.png
import klayout.db as db
import klayout.lay as lay

# DRAWN LAYERS (GDS layer, datatype, colour)
LAYERS = [
    ((64, 20), 0x80c080),   # nwell
    ((65, 20), 0xc0a060),   # diffusion
    ((66, 20), 0xd04040),   # poly
    ((67, 20), 0x9060c0),   # li
    ((68, 20), 0x4080ff),   # metal1
    ((69, 20), 0xff60a0),   # metal2
    ((70, 20), 0x40c0c0),   # metal3
    ((71, 20), 0xc0c040),   # metal4
    ((89, 44), 0x606060),   # capm
]

view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
for (layer, datatype), colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 900, 1100)
