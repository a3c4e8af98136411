"""Picture of the drawn core for doc/, made from the built GDS with the kit's layer colours."""
import argparse
import os
import sys

import klayout.db  # noqa: F401  (loads the layout database before the view module)
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=420)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        print(f"no layout at {args.gds}", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
