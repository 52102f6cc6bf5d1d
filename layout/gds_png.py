# Layout plot

import os

import pya

# Read the GDS with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Show only the layers named as layer/datatype
# Markers, implants and fill outlines hide the devices at a committed plot's scale.
shown = {tuple(int(number) for number in pair.split("/")) for pair in layers.split()}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    info = view.cellview(0).layout().get_info(props.layer_index()) if props.layer_index() >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in shown
    layer.next()

# Write the plot
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", grid)
view.zoom_fit()
print(f"writing {png}")
view.save_image(png, int(width), int(height))
