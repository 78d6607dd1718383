# Layout picture
#
# Run with: klayout -zz -r layout/png.py -rd gds=build/gds/tree8.gds -rd out=doc/tree8_layout.png
# Writes the picture of a drawn cell that the datasheet shows, 1,200 pixels wide.

import os

import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1200
view.save_image(out, width, round(width * box.height() / box.width()))
print(f"picture of {gds} written to {out}")
