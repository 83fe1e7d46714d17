#!/usr/bin/env python3
# ==============================================================================
# draw_array.py  draws the flebit bitcell array and precharge row
# ==============================================================================
"""Draw the 16 by 16 flebit array with its tap and precharge rows as GDS.

    $PYTHON_EXE scripts/draw_array.py build/layout/flebit_array.gds
"""

import argparse
import sys

import klayout.db as db

ROWS = 16
COLUMNS = 16

# ------------------------------------------------------------------------------
# Kit layers (GDS number, datatype)
# ------------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
NWELL   = (31, 0)
PSD     = (14, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
PIN     = {METAL2: (10, 2), METAL3: (30, 2)}
TEXT    = {METAL2: (10, 25), METAL3: (30, 25)}

# ------------------------------------------------------------------------------
# Pitches (um)
# ------------------------------------------------------------------------------

CELL_WIDTH    = 3.28
CELL_HEIGHT   = 1.50
TAP_HEIGHT    = 1.30
PRE_HEIGHT    = 2.80
CUT           = 0.16
VIA           = 0.19
PAD           = 0.40

# Metal3 tracks of one column, in its own x
VSS_X         = 0.0
BL_X          = 0.45
VDD_X         = CELL_WIDTH / 2
BLB_X         = CELL_WIDTH - BL_X


class Cell:
    """One layout cell drawn from rectangles in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via_stack(self, x, y):
        """Via1 on the Metal1 below, a Metal2 pad and Via2 up to Metal3."""
        self.square(VIA1, x, y, VIA)
        self.square(METAL2, x, y, PAD)
        self.square(VIA2, x, y, VIA)


class HalfDrawing:
    """Draws a shape and its copy turned by 180 degrees about the cell centre."""

    def __init__(self, cell, width, height):
        self.cell, self.width, self.height = cell, width, height

    def box(self, layer, x0, y0, x1, y1):
        self.cell.box(layer, x0, y0, x1, y1)
        self.cell.box(layer, self.width - x0, self.height - y0, self.width - x1, self.height - y1)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via_stack(self, x, y):
        self.cell.via_stack(x, y)
        self.cell.via_stack(self.width - x, self.height - y)


# ==============================================================================
# Bitcell
# ==============================================================================

def draw_bitcell(layout):
    """Thin 6T cell, point-symmetric: the right half is the left half turned by 180 degrees.

    Left half, from the cell edge: wordline contact, NMOS column (BL contact at
    y = 0, access gate, Q, pull-down gate, VSS contact at y = H), PMOS column
    (Q, pull-up gate, VDD contact at y = H). Contacts on the cell edges are
    shared with the mirrored neighbours.
    """
    cell = Cell(layout, "flebit_bitcell")
    width, height = CELL_WIDTH, CELL_HEIGHT
    half = HalfDrawing(cell, width, height)

    # Wells and implant, symmetric on their own
    cell.box(NWELL, 0.91, 0.0, width - 0.91, height)
    cell.box(PSD, 0.91, -0.35, width - 0.91, height + 0.35)

    # NMOS column: access device 0.15 wide between two contact heads
    half.box(ACTIV, 0.30, -0.15, 0.60, 0.15)
    half.box(ACTIV, 0.30, 0.15, 0.45, 0.42)
    half.box(ACTIV, 0.30, 0.42, 0.60, height + 0.15)

    # PMOS column: pull-up 0.15 wide between two contact heads
    half.box(ACTIV, 1.22, 0.42, 1.52, 0.72)
    half.box(ACTIV, 1.22, 0.72, 1.37, 1.35)
    half.box(ACTIV, 1.22, 1.35, 1.52, height + 0.15)

    # Wordline gate, contacted on the column edge
    half.box(GATPOLY, -0.15, 0.22, 0.63, 0.35)
    half.box(GATPOLY, -0.15, 0.135, 0.15, 0.435)
    half.square(CONT, 0.0, 0.285, CUT)

    # Inverter gate: 0.13 long on the pull-down, 0.18 on the pull-up
    half.box(GATPOLY, 0.12, 0.79, 0.76, 0.92)
    half.box(GATPOLY, 0.76, 0.78, 1.06, 1.08)
    half.box(GATPOLY, 1.06, 0.79, 1.55, 0.97)
    half.square(CONT, 0.91, 0.93, CUT)

    # Diffusion contacts
    half.square(CONT, 0.45, 0.0, CUT)
    half.square(CONT, 0.45, 0.57, CUT)
    half.square(CONT, 0.45, height, CUT)
    half.square(CONT, 1.37, 0.57, CUT)
    half.square(CONT, 1.37, height, CUT)

    # Metal1: storage node strap to the far gate, bitline pad, supply stubs, wordline riser
    half.box(METAL1, 0.32, 0.49, width - 0.78, 0.65)
    half.box(METAL1, 0.305, -0.16, 0.595, 0.16)
    half.box(METAL1, -0.145, height - 0.105, 0.58, height + 0.105)
    half.box(METAL1, 1.24, height - 0.105, VDD_X + 0.145, height + 0.105)
    half.box(METAL1, -0.105, 0.155, 0.105, 0.895)

    # Stacks to Metal3 and the wordline on Metal2
    half.via_stack(BL_X, 0.0)
    half.via_stack(VSS_X, height)
    half.via_stack(VDD_X, height)
    half.square(VIA1, 0.0, height / 2, VIA)
    cell.box(METAL2, -0.145, height / 2 - 0.10, width + 0.145, height / 2 + 0.10)

    # Metal3 columns: VSS, BL, VDD, BLB, VSS
    for x in (VSS_X, BL_X):
        half.box(METAL3, x - 0.10, 0.0, x + 0.10, height)
    cell.box(METAL3, VDD_X - 0.10, 0.0, VDD_X + 0.10, height)
    return cell


# ==============================================================================
# Tap row
# ==============================================================================

def draw_tap(layout):
    """Substrate ties between the NWell columns and an NWell tie in each column, below y = 0."""
    cell = Cell(layout, "flebit_tap")
    width, bottom = CELL_WIDTH, -TAP_HEIGHT

    cell.box(NWELL, 0.91, bottom, width - 0.91, 0.0)

    # Substrate ties on both column edges, each half of a tie shared with the neighbour
    for x0, x1, cut in ((0.0, 0.57, 0.30), (width - 0.57, width, width - 0.30)):
        cell.box(ACTIV, x0, -0.80, x1, -0.50)
        cell.box(PSD, x0 - 0.03, -0.93, x1 + 0.03, -0.47)
        cell.square(CONT, cut, -0.65, CUT)
    cell.box(METAL1, -0.145, -0.755, 0.43, -0.545)
    cell.box(METAL1, width - 0.43, -0.755, width + 0.145, -0.545)
    for x in (VSS_X, width - VSS_X):
        cell.square(VIA1, x, -0.65, VIA)
        cell.square(VIA2, x, -0.65, VIA)

    # NWell tie
    cell.box(ACTIV, 1.15, -0.80, width - 1.15, -0.50)
    for x in (1.30, VDD_X, width - 1.30):
        cell.square(CONT, x, -0.65, CUT)
    cell.box(METAL1, 1.17, -0.755, width - 1.17, -0.545)
    cell.box(METAL1, VDD_X - 0.105, -1.215, VDD_X + 0.105, -0.545)
    cell.square(VIA1, VDD_X, -1.07, VIA)
    cell.square(VIA2, VDD_X, -1.07, VIA)

    # Supply rails on Metal2 join the Metal3 columns, which the wells alone would join
    cell.box(METAL2, -0.145, -0.75, width + 0.145, -0.55)
    cell.box(METAL2, -0.145, -1.17, width + 0.145, -0.97)

    for x in (VSS_X, BL_X, VDD_X, BLB_X, width - VSS_X):
        cell.box(METAL3, x - 0.10, bottom, x + 0.10, 0.0)
    return cell


# ==============================================================================
# Precharge and equalize
# ==============================================================================

def draw_precharge(layout):
    """MPBL and MPBLB share one diffusion with VDD in the middle; MPEQ has its own above."""
    cell = Cell(layout, "flebit_precharge")
    width = CELL_WIDTH

    def mirrored(layer, x0, y0, x1, y1):
        cell.box(layer, x0, y0, x1, y1)
        cell.box(layer, width - x0, y0, width - x1, y1)

    cell.box(NWELL, -0.31, 0.0, width + 0.31, PRE_HEIGHT)
    cell.box(PSD, 0.0, 0.05, width, 1.85)

    # Pull-ups (W 0.60) and equalizer (W 0.30)
    cell.box(ACTIV, 0.30, 0.35, width - 0.30, 0.95)
    cell.box(ACTIV, 0.30, 1.22, width - 0.30, 1.52)

    # Gates joined by a bar, PRE_B contact above the equalizer
    mirrored(GATPOLY, 0.94, 0.17, 1.07, 1.15)
    cell.box(GATPOLY, 0.94, 1.02, width - 0.94, 1.15)
    cell.box(GATPOLY, VDD_X - 0.065, 1.02, VDD_X + 0.065, 1.70)
    cell.box(GATPOLY, VDD_X - 0.15, 1.70, VDD_X + 0.15, 2.00)
    cell.square(CONT, VDD_X, 1.85, CUT)
    cell.box(METAL1, VDD_X - 0.20, 1.72, VDD_X + 0.20, 1.98)
    cell.square(VIA1, VDD_X, 1.85, VIA)
    cell.box(METAL2, 0.0, 1.75, width, 1.95)

    # Bitline contacts of both devices, joined on Metal1
    for x in (BL_X, BLB_X):
        cell.square(CONT, x, 0.65, CUT)
        cell.square(CONT, x, 1.37, CUT)
        cell.box(METAL1, x - 0.11, 0.52, x + 0.11, 1.50)
        cell.via_stack(x, 1.0)
        cell.box(METAL3, x - 0.10, 0.0, x + 0.10, 1.25)

    # Shared VDD source
    cell.square(CONT, VDD_X, 0.65, CUT)
    cell.box(METAL1, VDD_X - 0.15, 0.48, VDD_X + 0.15, 0.82)
    cell.via_stack(VDD_X, 0.65)

    # NWell tie along the top
    cell.box(ACTIV, 0.24, 2.25, width - 0.24, 2.55)
    for x in (1.30, VDD_X, width - 1.30):
        cell.square(CONT, x, 2.40, CUT)
    cell.box(METAL1, 1.17, 2.295, width - 1.17, 2.505)
    cell.via_stack(VDD_X, 2.40)
    cell.box(METAL3, VDD_X - 0.10, 0.0, VDD_X + 0.10, 2.65)
    return cell


# ==============================================================================
# Array
# ==============================================================================

def place(top, cell, column, y, flip_y=False):
    """Place a cell in a column; odd columns are mirrored in x, flip_y mirrors about y."""
    mirror_x = column % 2 == 1
    x = (column + 1) * CELL_WIDTH if mirror_x else column * CELL_WIDTH
    if mirror_x and flip_y:
        transform = db.DCplxTrans(1.0, 180.0, False, x, y)
    elif mirror_x:
        transform = db.DCplxTrans(1.0, 180.0, True, x, y)
    elif flip_y:
        transform = db.DCplxTrans(1.0, 0.0, True, x, y)
    else:
        transform = db.DCplxTrans(1.0, 0.0, False, x, y)
    top.cell.insert(db.DCellInstArray(cell.cell.cell_index(), transform))


def label(top, layer, name, x, y):
    """Pin shape and text on one metal of the top cell."""
    top.square(PIN[layer], x, y, 0.18)
    top.cell.shapes(top.layout.layer(*TEXT[layer])).insert(db.DText(name, x, y))


def bitline_x(column, offset):
    return (column + 1) * CELL_WIDTH - offset if column % 2 else column * CELL_WIDTH + offset


def draw_array():
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell, tap, precharge = draw_bitcell(layout), draw_tap(layout), draw_precharge(layout)
    top = Cell(layout, "flebit_array")
    array_top = ROWS * CELL_HEIGHT
    pre_bottom = array_top + TAP_HEIGHT

    for column in range(COLUMNS):
        place(top, tap, column, 0.0)
        place(top, tap, column, array_top, flip_y=True)
        place(top, precharge, column, pre_bottom)
        for row in range(ROWS):
            if row % 2:
                place(top, bitcell, column, (row + 1) * CELL_HEIGHT, flip_y=True)
            else:
                place(top, bitcell, column, row * CELL_HEIGHT)

    # Port labels: bitlines and supplies on Metal3 in the precharge row, wordlines and PRE_B on Metal2
    for column in range(COLUMNS):
        label(top, METAL3, f"BL{column}", bitline_x(column, BL_X), pre_bottom + 0.30)
        label(top, METAL3, f"BLB{column}", bitline_x(column, BLB_X), pre_bottom + 0.30)
    for row in range(ROWS):
        label(top, METAL2, f"WL{row}", 0.30, row * CELL_HEIGHT + CELL_HEIGHT / 2)
    label(top, METAL2, "PRE_B", 0.30, pre_bottom + 1.85)
    label(top, METAL3, "VDD", VDD_X, pre_bottom + 2.40)
    label(top, METAL3, "VSS", VSS_X, -0.30)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", help="the GDS file to write")
    args = parser.parse_args(argv)
    if not args.gds.endswith(".gds"):
        parser.error(f"{args.gds} is not a .gds file name")
    layout = draw_array()
    options = db.SaveLayoutOptions()
    options.libname = "draw_array.py"
    try:
        layout.write(args.gds, options)
    except RuntimeError as error:
        print(f"draw_array.py: cannot write {args.gds}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
