import os

import pya

GDS = os.environ.get("MARXO_GDS", "build/gds/marxo_ana.gds")
PNG = os.environ.get("MARXO_PNG", "doc/marxo_ana_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()

# the PCells' own texts and heat markers hide the ports' labels
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if props.source_layer in (40, 51, 52, 63):
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
frame = view.active_cellview().cell.dbbox().enlarged(pya.DVector(6, 2))
view.zoom_box(frame)
view.save_image(PNG, 800, round(800 * frame.height() / frame.width()))
print(f"wrote {PNG}")
