# Picture of the drawn front end for the documents
import os

import pya

LAYOUT = os.path.join("build", "layout", "frontend.gds")
PICTURE = os.path.join("doc", "frontend_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(LAYOUT, False)
view.load_layer_props(PROPERTIES)
view.max_hier()

# Fill and text of the kit's marker layers only clutter a picture this small.
for layer in view.each_layer():
    if layer.source_layer not in (1, 5, 8, 10, 30, 31, 36, 50, 67, 126, 128):
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
width = 1600
height = int(width * box.height() / box.width()) + 20
view.save_image(PICTURE, width, height)
print(f"wrote {PICTURE}: {width} x {height}")
