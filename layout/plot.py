import os

import pya

# run as: klayout -zz -r layout/plot.py -rd gds=build/gds/CELL.gds -rd png=doc/CELL_layout.png [-rd pixels=N]
LONG_SIDE = int(globals().get("pixels", 1600))
view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
scale = LONG_SIDE / max(box.width(), box.height())
view.save_image(png, int(box.width() * scale) + 40, int(box.height() * scale) + 40)  # noqa: F821
