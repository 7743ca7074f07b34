#------------------------------------------------------------------
# plot_layout.py  PNG of the drawn pa_stage
#------------------------------------------------------------------
# Run as: klayout -zz -r layout/plot_layout.py
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "pa_stage.gds")
png = os.path.join(root, "doc", "plots", "pa_stage_layout.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# 900 px wide at the cell's own aspect, oversampled twice
box = view.active_cellview().layout().top_cell().dbbox()
height = int(900 * box.height() / box.width()) + 20
view.save_image_with_options(png, 900, height, 0, 2, 0, pya.DBox(), False)
print("wrote " + png)
