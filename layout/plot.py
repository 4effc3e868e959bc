import os
import klayout.lay as lay

gds = f"build/layout/{block}.gds"
png = f"doc/{block}_layout.png"
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# the lyp lists every kit layer: keep the few that show the plan
layout = view.cellview(0).layout()
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in shown
    view.set_layer_properties(it, props)
    it.next()

view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 1080)
