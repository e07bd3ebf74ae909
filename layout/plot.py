# Draws build/gds/column.gds into doc/column_layout.png; run as: klayout -zz -r layout/plot.py
import os

import klayout.db as db
import klayout.lay as lay

layout = db.Layout()
layout.read("build/gds/column.gds")
slice_cell = layout.cell("column")

# lay the slice on its side, so that the picture is wide rather than tall
picture = layout.create_cell("picture")
picture.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(db.Trans.R90, 0, 0)))

view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.active_cellview().cell = picture
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image("doc/column_layout.png", 1800, 240)
