# Output stage layout plot

import os

import pya

# read the GDS with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Markers, implants and fill outlines hide the devices at this scale, so only drawn layers stay.
shown = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (86, 20)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    info = view.cellview(0).layout().get_info(props.layer_index()) if props.layer_index() >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in shown
    layer.next()

view.set_config("background-color", "#ffffff")
view.zoom_fit()
print(f"writing {png}")
view.save_image(png, 1600, 420)
