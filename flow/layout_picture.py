"""Picture of the routed band search for the datasheet, from the flow's GDS."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 640

# met1 to met5 and the outline, without the cells' li1 and the density fill
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, size, size)

if os.path.getsize(png) > 150_000:
    sys.exit(f"{png} is over 150 kB, give a smaller size")
