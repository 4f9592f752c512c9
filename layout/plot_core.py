# ---------------------------------------------------------------------------
# plot_core.py   PNG of the drawn leaves side by side
# ---------------------------------------------------------------------------
# make plots runs it with the kit's layer properties and the leaves' GDS

import klayout.db as db
import klayout.lay as lay

GAP = 10.0

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.create_layout(True)
layout = view.cellview(index).layout()
top = layout.create_cell("core")

offset = 0.0
for path in gds.split():
    part = db.Layout()
    part.read(path)
    source = part.top_cell()
    cell = layout.create_cell(source.name)
    cell.copy_tree(source)
    box = cell.dbbox()
    move = db.DCplxTrans(1.0, 0, False, offset - box.left, -box.bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), move))
    offset += box.width() + GAP

view.select_cell(top.cell_index(), 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(out, 1400, 520)
