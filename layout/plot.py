import os
import sys

import klayout.lay as lay

source = os.environ.get("GDS", "build/layout/jb_ota.gds")
target = os.environ.get("PNG", "doc/jb_ota_layout.png")
width = int(os.environ.get("WIDTH", "900"))
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.exists(source):
    sys.exit(f"no layout at {source}")

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()

# OUTPUT
box = view.active_cellview().layout().top_cell().dbbox()
height = max(1, round(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(target, width, height)
print(f"{target}: {width} x {height}")
