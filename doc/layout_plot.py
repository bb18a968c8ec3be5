"""Core layout picture: writes doc/kusmo_core_layout.png from the core's GDS with KLayout."""
import os
import sys

import klayout.lay as lay

GDS = "build/layout/kusmo_core.gds"
PNG = "doc/kusmo_core_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    if not os.path.exists(GDS):
        sys.exit(f"layout_plot: {GDS} is missing, run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # show what the eye follows: wells, diffusion, poly, metals and the MIM layer
    wanted = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
              (71, 20), (89, 44), (67, 44), (68, 44), (69, 44), (70, 44), (66, 44)}
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in wanted
        view.set_layer_properties(layer, props)
        layer.next()

    view.zoom_fit()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    height = 1200
    width = max(200, round(height * box.width() / box.height()))
    view.save_image(PNG, width, height)
    print(f"layout_plot: {cell.name} {box.width():.1f} x {box.height():.1f} um, wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
