# =============================================================================
# gm_a_png.py : renders build/gds/gm_a.gds to doc/gm_a_layout.png
# =============================================================================
import os

import pya

pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
# klayout -rd gds=FILE -rd png=FILE -rd width=PIXELS
gds = globals().get("gds", "build/gds/gm_a.gds")
png = globals().get("png", "doc/gm_a_layout.png")
width = int(globals().get("width", "1200"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(pdk, "libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# hide implants, markers and the text-only layers, which cover the devices
keep = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
        (66, 44), (67, 44), (68, 44), (69, 44), (65, 44),
        (67, 5), (68, 5), (69, 5)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    info = view.cellview(props.cellview()).layout().get_info(props.layer_index()) \
        if props.layer_index() >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in keep
    view.set_layer_properties(layer, props)
    layer.next()

box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
print(f"{png}: {width} x {height}")
