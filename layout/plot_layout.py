# Layout plot of a drawn cell

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot_layout.py GDS PNG")
GDS, PNG = sys.argv[1:]
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Leave out the marker, pin and text layers so the plot shows what is built
SHOWN = {1, 5, 6, 8, 10, 14, 19, 29, 30, 31, 36, 49, 50, 66, 67, 126, 128}

if not os.path.exists(GDS):
    sys.exit(f"plot_layout: {GDS} is missing, run make gds first")

print(f"plot_layout: reading {GDS}")
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
for node in view.each_layer():
    node.visible = node.source_layer in SHOWN and node.source_datatype == 0
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, 900, 840)
print(f"plot_layout: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
