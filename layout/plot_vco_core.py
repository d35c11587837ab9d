# ==============================================================================
# plot_vco_core.py   PNG of the drawn VCO core
# ==============================================================================
# Run by make plot.
import pya

COLOURS = {
    (64, 20): 0x8080ff, (65, 20): 0x00cc66, (65, 44): 0x339966, (66, 20): 0xff3333,
    (67, 20): 0xcc99ff, (68, 20): 0x3366ff, (69, 20): 0xff9900, (70, 20): 0x66cccc,
    (71, 20): 0x999933, (89, 44): 0xcc6699, (86, 20): 0xffcc00,
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour in COLOURS.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer in (70, 71, 89) else 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 700)
