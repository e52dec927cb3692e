import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Implant, marker and fill layers hide the devices at this scale.
HIDDEN = {(93, 44), (94, 20), (95, 20), (75, 20), (81, 53), (86, 20), (125, 44), (66, 13)}


def main(gds, png, width=800):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.add_missing_layers()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
