# Layout plot

import sys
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
view.zoom_fit()

view.save_image(png, 900, 660)
print(f"plot: wrote {png}")
