import os

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# the picture follows the layout's aspect, 720 pixels across
box = view.active_cellview().layout().top_cell().dbbox()
width = 720
height = max(200, min(720, round(width * box.height() / box.width()) + 40))
view.save_image(png, width, height)
