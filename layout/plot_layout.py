"""Plot the unit array's GDS as a small PNG: the whole row, and below it C3, REF and C4."""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = 1200
pitch = 31.8
gap = 12

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()

# implants and markers hidden; the wide met4 and met5 straps drawn as outlines
hidden = {(93, 44), (95, 20), (64, 20), (81, 4), (81, 23), (94, 20)}
outlined = {(71, 20), (72, 20)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    key = (props.source_layer, props.source_datatype)
    if key in hidden or props.source_datatype in (5, 16, 44):
        props.visible = False
    elif key in outlined:
        props.dither_pattern = 1
    view.set_layer_properties(layer, props)
    layer.next()

bbox = view.active_cellview().layout().top_cell().dbbox()


def render(box, height):
    return view.get_pixels_with_options(width, height, 1, 2, 0, box)


row_height = int(width * bbox.height() / bbox.width()) + 8
row = render(bbox.enlarged(1.0, 1.0), row_height)
detail_box = db.DBox(4 * pitch, bbox.bottom, 7 * pitch, bbox.top)
detail_height = int(width * detail_box.height() / detail_box.width())
detail = render(detail_box, detail_height)

# stack the two panels
image = lay.PixelBuffer(width, row_height + gap + detail_height)
image.fill(0xFFFFFFFF)
for y in range(row_height):
    for x in range(width):
        image.set_pixel(x, y, row.pixel(x, y))
for y in range(detail_height):
    for x in range(width):
        image.set_pixel(x, row_height + gap + y, detail.pixel(x, y))
image.write_png(png)
