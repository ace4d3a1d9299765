import os

import pya

# klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG [-rd window=x1,y1,x2,y2] [-rd width=PIXELS]
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                   "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

if "window" in globals():
    box = pya.DBox(*[float(value) for value in window.split(",")])
else:
    box = view.active_cellview().cell.dbbox()
pixels = int(globals().get("width", "400"))
view.zoom_box(box)
view.save_image(png, pixels, int(pixels * box.height() / box.width()))
