# Layout plot

import math
import sys
import klayout.db as db
import klayout.lay as lay

gds, properties, png = sys.argv[1], sys.argv[2], sys.argv[3]

# Draw the top cell with the PDK's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("ruler-color", "#000000")

# Put a scale bar of a round length, about a fifth of the cell's width, under its lower left corner
box = view.active_cellview().cell.dbbox()
if box.empty():
    sys.exit(f"plot: {gds} has an empty top cell")
step = 10 ** math.floor(math.log10(box.width() / 5))
length = max(factor * step for factor in (1, 2, 5) if factor * step <= box.width() / 4)
y = box.bottom - 0.05 * box.height()
bar = lay.Annotation()
bar.p1 = db.DPoint(box.left, y)
bar.p2 = db.DPoint(box.left + length, y)
bar.style = lay.Annotation.StyleRuler
bar.outline = lay.Annotation.OutlineDiag
bar.fmt = f"{length:g} um"
view.insert_annotation(bar)

# Leave room below the cell for the bar and its label
view.zoom_box(db.DBox(box.left - 0.03 * box.width(), box.bottom - 0.14 * box.height(),
                      box.right + 0.03 * box.width(), box.top + 0.03 * box.height()))
view.save_image(png, 900, 660)
print(f"plot: wrote {png} with a scale bar of {length:g} um")
