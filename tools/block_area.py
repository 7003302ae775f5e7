"""Bounding-box area of each drawn block, read from its GDS."""

import sys
from pathlib import Path

import klayout.db as db


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: block_area.py GDS...")
    print("| block | width (um) | height (um) | area (um2) |")
    print("|---|---|---|---|")
    for name in sys.argv[1:]:
        path = Path(name)
        if not path.exists():
            raise SystemExit(f"error: missing layout {path}")
        layout = db.Layout()
        layout.read(str(path))
        box = layout.top_cell().dbbox()
        print(f"| {path.stem} | {box.width():.2f} | {box.height():.2f} | {box.width() * box.height():.0f} |")


if __name__ == "__main__":
    main()
