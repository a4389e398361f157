import os

import pya

# run as: klayout -zz -r layout/plot.py -rd gds=build/gds/sampler.gds -rd png=doc/sampler_layout.png
view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 2000
view.save_image(png, width, int(width * box.height() / box.width()) + 40)  # noqa: F821
