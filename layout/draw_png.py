import pya

# Run by `make layout-png`, which passes gds_path, png_path, png_width and layer_properties.
gds, png = gds_path, png_path
width = int(png_width)

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layer_properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
height = int(width * bbox.height() / bbox.width())
view.save_image(png, width, height)
