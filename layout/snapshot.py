import os
import sys

import pya

sys.path.insert(0, os.path.dirname(__file__))
from draw import fail  # noqa: E402

# Run as: klayout -zz -rd gds=IN.gds -rd png=OUT.png -r layout/snapshot.py
if not os.path.isfile(gds):  # noqa: F821
    fail(f"snapshot: {gds} not found; run make layout first")  # noqa: F821

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)  # noqa: F821
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 450)  # noqa: F821
print(f"snapshot: {png}")  # noqa: F821
