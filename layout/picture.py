import os
import sys

import klayout.lay as lay

WIDTH = 560
HEIGHT = 560

gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"picture: no layout at {gds}; run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)

if not os.path.isfile(png) or os.path.getsize(png) == 0:
    sys.exit(f"picture: {png} was not written")
