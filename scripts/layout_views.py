#!/usr/bin/env python3
# ==============================================================================
# layout_views.py  renders the array and bitcell layouts as PNG
# ==============================================================================
"""Write flebit_array.png and flebit_bitcell.png from the drawn GDS, or with
--cell one picture of that cell alone.

    $PYTHON_EXE scripts/layout_views.py build/layout/flebit_array.gds doc
    $PYTHON_EXE scripts/layout_views.py --cell flebit_column build/layout/flebit_column.gds doc
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Views: (file, cell, width and height in pixels)
VIEWS = [
    ("flebit_array.png", "flebit_array", 1000, 720),
    ("flebit_bitcell.png", "flebit_bitcell", 800, 480),
]

# Size of a picture of one cell alone; the column is tall and narrow
CELL_VIEW = {"flebit_column": (300, 1200)}
DEFAULT_CELL_VIEW = (800, 800)


def render(gds, cell_name, layers, path, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if cell_name != "flebit_array" else "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell_name):
        raise ValueError(f"{gds} has no cell {cell_name}")
    view.cellview(index).cell = layout.cell(cell_name)
    if layers:
        view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--cell", help="draw this cell alone, to CELL.png")
    parser.add_argument("gds", type=Path, help="the array GDS, or the GDS holding --cell")
    parser.add_argument("folder", type=Path, help="where the PNG files go")
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        parser.error(f"{args.gds} does not exist; run make layout first")
    if not args.folder.is_dir():
        parser.error(f"{args.folder} is not a folder")

    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_FILE
    if not layers.is_file():
        print(f"layout_views.py: no layer properties at {layers}, using KLayout's colours", file=sys.stderr)
        layers = None

    views = VIEWS
    if args.cell:
        views = [(f"{args.cell}.png", args.cell, *CELL_VIEW.get(args.cell, DEFAULT_CELL_VIEW))]
    for name, cell_name, width, height in views:
        try:
            render(args.gds, cell_name, layers, args.folder / name, width, height)
        except (ValueError, RuntimeError) as error:
            print(f"layout_views.py: {error}", file=sys.stderr)
            return 1
        print(f"wrote {args.folder / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
