import os

import klayout.db as db
import klayout.lay as lay

# generates doc/frontend_layout.png: the four drawn front-end blocks side by side, from build/gds

CELLS = ["tally_input", "tally_integrator", "tally_comparator", "tally_oneshot"]
source = os.environ.get("GDS", "build/gds")
target = os.environ.get("PNG", "doc/frontend_layout.png")

layout = db.Layout()
top = layout.create_cell("tally_frontend_blocks")
x = 0.0
for name in CELLS:
    block = db.Layout()
    block.read(os.path.join(source, name + ".gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(block.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 4.0

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell_name = top.name
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(target, 1600, 500)
