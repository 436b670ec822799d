#!/usr/bin/env python3
"""Layout picture

Renders a GDS to a small PNG with the kit's KLayout layer colours.
"""

import argparse
import os
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=640)
    args = parser.parse_args()

    # Load the layout with the kit's layer properties
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, 0)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.pixels, args.pixels)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
