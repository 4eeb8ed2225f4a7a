"""Generates doc/plots/vco_core_layout.png from the drawn core's GDS."""
import os
import sys

import klayout.lay as lay

# Implants and markers hide the devices, so we show wells, diffusion, poly and metal only.
SHOWN = {(31, 0), (32, 0), (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (24, 0), (111, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(kit)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 780)


if __name__ == "__main__":
    main(*sys.argv[1:3])
