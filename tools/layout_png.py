"""Draws a small PNG of a block's layout from its GDS, with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args()
    if not args.gds.exists():
        raise SystemExit(f"error: missing layout {args.gds}")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    if LAYERS.exists():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(1, round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(str(args.png), args.width, height)


if __name__ == "__main__":
    try:
        main()
    except OSError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
