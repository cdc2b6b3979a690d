# Run as: klayout -zz -r layout/plot.py -rd gds=GDS[,GDS...] -rd png=PNG [-rd width=PIXELS]
import pya

# LAYERS SHOWN, GDS NUMBER AND COLOUR
LAYERS = [
    ("diff", 65, 20, 0x2ca02c),
    ("tap", 65, 44, 0x8fbc8f),
    ("poly", 66, 20, 0xd62728),
    ("li1", 67, 20, 0x9467bd),
    ("met1", 68, 20, 0x1f77b4),
    ("met2", 69, 20, 0xff7f0e),
    ("met3", 70, 20, 0x17becf),
]

width = int(globals().get("width", "1000"))
GAP = 10.0                          # um between blocks

# BLOCKS SIDE BY SIDE, BOTTOMS ALIGNED
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("blocks")
x = 0.0
for path in gds.split(","):
    source = pya.Layout()
    source.read(path)
    block = layout.create_cell(source.top_cell().name)
    block.copy_tree(source.top_cell())
    box = block.dbbox()
    top.insert(pya.DCellInstArray(block.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP

view = pya.LayoutView()
view.show_layout(layout, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if layer < 68 else 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(png, width, height)
