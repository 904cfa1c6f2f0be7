# Picture of a drawn cell for the docs, with the kit's layer colours
# klayout -zz -rd cell=gazelle5_core -rd png=doc/core_layout.png [-rd height=300] -r layout/gazelle5_png.py

import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
index = view.load_layout(os.path.join(ROOT, "build", "layout", f"{cell}.gds"), False)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 900, int(globals().get("height", 900)))
