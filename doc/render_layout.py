# renders a built GDS to a small PNG for the README (make plots)
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# image shaped like the cell, so a long driver is not lost in white
box = view.cellview(0).cell.dbbox()
height = max(160, min(600, round(800 * box.height() / box.width()) + 40))
view.save_image(png, 800, height)
