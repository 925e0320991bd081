import os

import pya

GDS = os.environ.get("MARXO_GDS", "build/gds/marxo_ana.gds")
PNG = os.environ.get("MARXO_PNG", "doc/marxo_ana_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, 900, 780)
print(f"wrote {PNG}")
