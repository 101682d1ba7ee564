#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 900
HEIGHT = 700


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    layout, picture = (Path(argument) for argument in sys.argv[1:])
    if not layout.is_file():
        sys.exit(f"picture.py: {layout}: missing")
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.load_layout(str(layout), True)
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(picture), WIDTH, HEIGHT)
    if not picture.is_file():
        sys.exit(f"picture.py: {picture} was not written")


if __name__ == "__main__":
    main()
