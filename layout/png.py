# subtree4 layout picture
#
# Run with: klayout -zz -r layout/png.py -rd gds=build/gds/subtree4.gds -rd out=doc/subtree4_layout.png
# Writes the picture of the drawn subtree that the datasheet shows.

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
view.save_image(out, 2400, 160)
print(f"subtree4 picture written to {out}")
