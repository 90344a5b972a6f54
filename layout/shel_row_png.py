# klayout -zz -r layout/shel_row_png.py -rd gds=build/layout/shel_row.gds -rd png=doc/shel_row.png
import os
import pya

shown = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "89/44"}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = "%d/%d" % (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()
# the kit's layer properties have no entry for the capacitor layer: draw it as an outline
capacitor = pya.LayerPropertiesNode()
capacitor.source = "89/44@1"
capacitor.frame_color = 0x000000
capacitor.fill_color = 0x000000
capacitor.dither_pattern = 1
view.insert_layer(view.end_layers(), capacitor)
view.max_hier()
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 2400, 170)
