import os

import pya

# klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG [-rd rows=N] [-rd width=PIXELS]
# rows=N shows only the top N tile rows of the slice.
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                   "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.active_cellview().cell.dbbox()
if "rows" in globals():
    box = pya.DBox(box.right - 4.9, box.top - int(rows) * 4.33 - 0.4, box.right + 0.3, box.top + 0.1)
pixels = int(globals().get("width", "400"))
view.zoom_box(box)
view.save_image(png, pixels, int(pixels * box.height() / box.width()))
