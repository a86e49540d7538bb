import os

import pya

# Run by `make layout-png`, which passes gds_paths (comma-separated), png_path, png_width and
# layer_properties. Several blocks stand side by side at one scale, bottoms aligned.
GAP_UM = 4.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("blocks")
x = 0
for path in gds_paths.split(","):
    source = pya.Layout()
    source.read(path)
    block = layout.create_cell(os.path.splitext(os.path.basename(path))[0])
    block.copy_tree(source.top_cell())
    box = block.bbox()
    top.insert(pya.CellInstArray(block.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(GAP_UM / layout.dbu)

view = pya.LayoutView()
index = view.show_layout(layout, False)
view.cellview(index).cell = top
view.load_layer_props(layer_properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
width = int(png_width)
bbox = top.dbbox()
view.save_image(png_path, width, int(width * bbox.height() / bbox.width()))
