import pya

names = cells.split()
view = pya.LayoutView()
index = view.create_layout("sg13g2", True)
layout = view.cellview(index).layout()
layout.dbu = 0.001
top = layout.create_cell("aster_core")
caption = layout.layer(200, 0)

# cells side by side on a common baseline, each named underneath
x = 0.0
for name in names:
    source = pya.Layout()
    source.read(f"{folder}/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    top.shapes(caption).insert(pya.DText(name, pya.DTrans(x + box.width() / 2, -12), 10, 0))
    x += box.width() + 30

view.cellview(index).cell = top
view.load_layer_props(properties)
node = pya.LayerPropertiesNode()
node.source = "200/0"
node.frame_color = 0x000000
node.fill_color = 0x000000
view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.set_config("apply-text-trans", "true")
view.zoom_fit()
view.save_image(out, 1800, 700)
