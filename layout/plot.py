# ============================================================================
#  plot.py      generates the layout pictures in doc/ from the GDS
# ============================================================================

import os
import sys

import klayout.lay as lay

layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                                "klayout", "tech", "sky130A.lyp")

# Width in pixels; the height follows the cell's aspect ratio
width = 1000

for gds, png in zip(sys.argv[1::2], sys.argv[2::2]):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(200, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"wrote {png}")
