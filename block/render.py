"""Draw a layout to a small PNG with the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# layers worth seeing at block scale: active, poly, Metal1 to Metal5 and their vias
SHOWN = {(1, 0), (5, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (189, 4)}


def render(gds, png, width=900, height=900):
    if not Path(gds).is_file():
        raise FileNotFoundError(gds)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LAYERS))
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.size, args.size)
    return 0


if __name__ == "__main__":
    sys.exit(main())
