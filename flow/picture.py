"""The routed lonsac_ctrl from the flow's final GDS, as a PNG drawn by KLayout's own view."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

# met1 to met5 and the cell boundary, since li1 and the cells' own layers hide the wiring
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}


def main():
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"{gds} is missing: run make flow first")
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.load_layout(str(gds), False)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current().dup()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 700, 700)


if __name__ == "__main__":
    main()
