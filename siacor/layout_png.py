"""Pictures of drawn cells for the README, rendered from the GDS that `make layout` writes.

Run with the Python that has the klayout module ($PYTHON_EXE).
"""

import argparse
import os
import sys
from pathlib import Path

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, out, width, height):
    import klayout.db as db
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"{gds} is missing; run make layout first")
    try:
        layout = db.Layout()
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds} is not a readable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise ValueError(f"{gds} must hold one top cell with shapes, not {len(tops)}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if not properties.is_file():
        raise ValueError(f"{properties} is missing, so the layers have no colours")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(out), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m siacor.layout_png")
    parser.add_argument("gds", help="built GDS of one drawn cell")
    parser.add_argument("out", help="PNG file to write")
    parser.add_argument("--size", type=int, nargs=2, default=(640, 480), metavar=("WIDTH", "HEIGHT"))
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.out, *args.size)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
