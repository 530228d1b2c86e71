"""Layout picture for the documents."""
import os
import sys

import klayout.lay as lay

# usage: python3 layout/picture.py GDS PNG
if len(sys.argv) != 3:
    sys.exit("usage: picture.py GDS PNG")
gds, png = sys.argv[1:]
if not os.path.exists(gds):
    sys.exit(f"error: {gds} not found; run make layout first")

# draw every level in the kit's colours
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
print(f"wrote {png}")
