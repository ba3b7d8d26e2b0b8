import os
import sys

import klayout.db as db
import klayout.lay as lay

*sources, png, width = sys.argv[1:]
width = int(width)

# the cells side by side, 10 um apart
layout = db.Layout()
row = layout.create_cell("core")
x = 0.0
for path in sources:
    part = db.Layout()
    part.read(path)
    top = part.top_cell()
    cell = layout.create_cell(top.name + "_view")
    cell.copy_tree(top)
    box = cell.dbbox()
    row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0
    text = db.DText(top.name, x - box.width() / 2 - 10.0, -8.0)
    text.size = 4.0
    row.shapes(layout.layer(63, 0)).insert(text)
path = png + ".gds"
layout.write(path)

view = lay.LayoutView()
view.load_layout(path, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("grid-visible", "false")
box = row.dbbox().enlarged(4.0, 10.0)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
os.remove(path)
