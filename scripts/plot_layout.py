"""Layout picture

Renders a GDS file to a small PNG with the kit's layer colours, for the
documentation.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Renders a layout to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=300)
    parser.add_argument("--height", type=int, default=1000)
    arguments = parser.parse_args(argv)

    # Load the layout with the kit's layer colours where the kit has them
    print(f"rendering {arguments.gds}")
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    properties = Path(os.environ.get("PDK_ROOT", "")) / LAYER_PROPERTIES
    if properties.exists():
        view.load_layer_props(str(properties))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()

    view.save_image(arguments.png, arguments.width, arguments.height)
    print(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
