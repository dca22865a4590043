"""Layout snapshot"""

# Run as: klayout -zz -rd gds=FILE -rd png=FILE -r layout/snapshot.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Draw the layers that show the structure, each with its own colour
colours = {(64, 20): 0xc0c0ff, (65, 20): 0x20a020, (65, 44): 0x60d060, (66, 20): 0xd02020,
           (67, 20): 0x806040, (68, 20): 0x2040e0, (69, 20): 0xe020e0, (70, 20): 0x20c0c0}
view.clear_layers()
for (layer, datatype), colour in colours.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if layer == 64 else 0
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 480, 900)
print(f"wrote {png}")
