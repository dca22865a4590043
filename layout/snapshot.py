"""Layout snapshot"""

# Run as: klayout -zz -rd gds=FILE -rd regions=FILE -rd png=FILE -r layout/snapshot.py
import json

import pya

WIDTH, HEIGHT = 480, 900
TEXT_H = 2.6
FRAME, INK = (1000, 0), (1001, 0)

view = pya.LayoutView()
index = view.load_layout(gds, 0)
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

# Add outlines, labels and a scale bar on scratch layers of the loaded copy
cellview = view.cellview(index)
layout, cell = cellview.layout(), cellview.cell
dbu = layout.dbu
frames = cell.shapes(layout.layer(*FRAME))
ink = cell.shapes(layout.layer(*INK))
generator = pya.TextGenerator.default_generator()
glyph_h = generator.text("X", dbu, 1.0).bbox().height() * dbu


def um(value):
    return int(round(value / dbu))


def write(text, x, y):
    """Polygon text with its lower left corner at x, y in um."""
    shapes = generator.text(text, dbu, TEXT_H / glyph_h)
    ink.insert(shapes.moved(um(x), um(y)))


def line(x1, y1, x2, y2, width=0.25):
    ink.insert(pya.Path([pya.Point(um(x1), um(y1)), pya.Point(um(x2), um(y2))], um(width)).polygon())


# Place each label in the free space beside its block
with open(regions) as handle:
    boxes = json.load(handle)
cell_box = cell.bbox().to_dtype(dbu)
for name, (x1, y1, x2, y2) in boxes.items():
    frames.insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))
ring, vi, bank, foot = boxes["ring array"], boxes["V/I"], boxes["degeneration bank"], boxes["limit (xfoot)"]
write("V/I", vi[2] + 1.5, (vi[1] + vi[3]) / 2 - TEXT_H / 2)
write("limit (xfoot)", foot[0], foot[3] + 1.5)
write("degeneration", bank[0], bank[1] - 1.5 - TEXT_H)
write("bank", bank[0], bank[1] - 3.0 - 2 * TEXT_H)
ring_label_y = bank[1] - 12.0
write("ring array", bank[0], ring_label_y)
line(ring[2], ring_label_y + TEXT_H / 2, bank[0] - 1.0, ring_label_y + TEXT_H / 2)

# Scale bar of 10 um in the lower right corner
bar_x, bar_y = cell_box.right - 12.0, cell_box.bottom + 3.0
ink.insert(pya.Box(um(bar_x), um(bar_y), um(bar_x + 10.0), um(bar_y + 0.6)))
for x in (bar_x, bar_x + 10.0):
    ink.insert(pya.Box(um(x - 0.15), um(bar_y - 0.6), um(x + 0.15), um(bar_y + 1.2)))
write("10 um", bar_x + 1.0, bar_y + 1.8)

for source, fill, pattern in ((FRAME, 0x404040, 1), (INK, 0x000000, 0)):
    props = pya.LayerPropertiesNode()
    props.source = f"{source[0]}/{source[1]}@1"
    props.fill_color = fill
    props.frame_color = fill
    props.dither_pattern = pattern
    props.width = 1
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
print(f"wrote {png}, {WIDTH} x {HEIGHT} px")
