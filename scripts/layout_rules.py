#!/usr/bin/env python3
# ==============================================================================
# layout_rules.py  own LU.b and wide-metal spacing measures
# ==============================================================================
"""Measure the kit's rules LU.b and wide-metal spacing on a GDS, and where a
row of columns meets the array, count the columns whose bitlines miss."""

import argparse
import math
import os
import re
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers (libs.tech/klayout/tech/sg13g2.lyp)
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

# Metal3 label layers: text, and the pin shapes that Magic also names
METAL3_TEXT = [(30, 25), (30, 2)]

# ------------------------------------------------------------------------------
# Rule values (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json)
# ------------------------------------------------------------------------------

# The kit's M1.e also asks for a parallel run above 1 um, as Mn.e does.
# TM2.bR is a recommended rule in the kit and leaves out lines under IND.
# A rule applies beyond both its width and its run, all in um.
#     rule      layer         width      run     space
WIDE_RULES = [
    ("M1.e",    METAL1,       0.30,      1.0,    0.22),
    ("M1.f",    METAL1,      10.00,     10.0,    0.60),
    ("M2.e",    METAL2,       0.39,      1.0,    0.24),
    ("M2.f",    METAL2,      10.00,     10.0,    0.60),
    ("M3.e",    METAL3,       0.39,      1.0,    0.24),
    ("M3.f",    METAL3,      10.00,     10.0,    0.60),
    ("M4.e",    METAL4,       0.39,      1.0,    0.24),
    ("M4.f",    METAL4,      10.00,     10.0,    0.60),
    ("M5.e",    METAL5,       0.39,      1.0,    0.24),
    ("M5.f",    METAL5,      10.00,     10.0,    0.60),
    ("TM2.bR",  TOPMETAL2,    5.00,     50.0,    5.00),
]

MARKERS_SHOWN = 10

# An inscribed 256-gon overstates a distance by at most 0.008 %, 2 nm at 25 um.
CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layout input
# ------------------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    return layout


def load(path, top_name):
    layout = read_layout(path)
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise RuleError(f"{path}: no cell {top_name} (top cells: {names})")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def um(layout, value):
    return int(round(value / layout.dbu))


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
# Derived as in the kit's deck (ihp-sg13g2.drc, 7_2_latchup.drc):
#   PWell   chip extent minus PWell:block, NWell and the rim of DigiSub
#   N+      Activ not under pSD or nSD:block, inside PWell
#   tie     Activ under pSD, inside PWell, and here also holding a Cont
# The kit flags only N+ areas lying wholly beyond its octagon-sized ties, so a
# long area that reaches within 20 um passes there. Every point is measured
# here instead, with a round grow, so the figure is a Euclidean distance.

def substrate_regions(layout, top):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    digisub = shapes(layout, top, DIGISUB)

    chip = db.Region(top.bbox())
    digisub_rim = digisub - digisub.sized(-um(layout, 0.001))
    pwell = chip - shapes(layout, top, PWELL_BLOCK) - shapes(layout, top, NWELL) - digisub_rim

    nplus = (activ - (psd + shapes(layout, top, NSD_BLOCK))) & pwell
    ties = (activ & psd & pwell).overlapping(shapes(layout, top, CONT))
    return nplus, ties


def circle(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2.0 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


# Grow each distinct tie shape once and place copies, because Region's own
# Minkowski sum merges after every polygon and is slow on an array.
def uncovered(nplus, ties, radius):
    pen = circle(radius)
    grown_shapes = {}
    grown = db.Region()
    for tie in ties.each_merged():
        origin = tie.bbox().p1
        shape = tie.moved(-origin.x, -origin.y)
        key = str(shape)
        if key not in grown_shapes:
            grown_shapes[key] = shape.minkowski_sum(pen, True)
        grown.insert(grown_shapes[key].moved(origin.x, origin.y))
    return nplus - grown


def lub_distance(layout, top):
    nplus, ties = substrate_regions(layout, top)
    if nplus.is_empty():
        raise RuleError(f"{top.name}: no N+ active outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        raise RuleError(f"{top.name}: N+ active but no contacted substrate tie, so LU.b fails at any distance")

    # Double from 1 um, then bisect on whole database units
    low = 0
    high = um(layout, 1.0)
    while not uncovered(nplus, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    farthest = uncovered(nplus, ties, max(low, 1)).bbox().center()
    return high * layout.dbu, farthest.x * layout.dbu, farthest.y * layout.dbu


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
# Same as the kit: the wide part of a layer is what survives an opening by
# half the width, and the layer is checked against it with a projection limit.
# Markers of one layer are merged, so a place counts once even when both
# lines are wide or two rules catch it.
# Shielding is turned off because the layer's own edge lies on the edge of its
# wide part and hides every pair of two wide lines; the kit's deck misses these.

def wide_spacing(layout, top):
    markers = {}
    for rule, layer, width, run, space in WIDE_RULES:
        metal = shapes(layout, top, layer)
        if metal.is_empty():
            continue
        body = metal - shapes(layout, top, IND) if layer == TOPMETAL2 else metal
        half = um(layout, width / 2)
        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, um(layout, space), False, db.Region.Euclidian, None,
                                       um(layout, run) + 1, None, False)
        found = pairs.polygons(0)
        markers.setdefault(layer, db.Region()).insert(found)
        for polygon in list(found.each())[:MARKERS_SHOWN]:
            box = polygon.bbox().to_dtype(layout.dbu)
            print(f"layout_rules: {rule} at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um",
                  file=sys.stderr)
    return sum(region.merged().count() for region in markers.values())


# ------------------------------------------------------------------------------
# Bitline landing
# ------------------------------------------------------------------------------
# The row of columns is compared with the array that it stands on: column c
# lands when the row holds a BL label exactly at the array's BL<c> and a BLB
# label exactly at its BLB<c>, both on Metal3. A row tiled by plain steps puts
# an odd column's BL where the array's BLB is.

def only_top(path):
    layout = read_layout(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise RuleError(f"{path}: expected one top cell, found {names}")
    return layout, tops[0]


def metal3_labels(layout, top):
    """Every Metal3 label of the cell and its children, as (name, x, y) in database units."""
    found = set()
    for layer in METAL3_TEXT:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text.transformed(shapes.trans())
            found.add((text.string, text.x, text.y))
            shapes.next()
    return found


def bitline_misses(tiled_path, array_path):
    array_layout, array_top = only_top(array_path)
    tiled_layout, tiled_top = only_top(tiled_path)
    if array_layout.dbu != tiled_layout.dbu:
        raise RuleError(f"{tiled_path} and {array_path} have different database units")

    array_x = {}
    for name, x, _ in metal3_labels(array_layout, array_top):
        match = re.fullmatch(r"(BLB?)(\d+)", name)
        if match:
            array_x[(match.group(1), int(match.group(2)))] = x
    columns = sorted({column for _, column in array_x})
    if not columns:
        raise RuleError(f"{array_path}: no BL or BLB labels on Metal3")
    for column in range(columns[-1] + 1):
        for side in ("BL", "BLB"):
            if (side, column) not in array_x:
                raise RuleError(f"{array_path}: no label {side}{column} on Metal3")

    tiled_x = {"BL": set(), "BLB": set()}
    for name, x, _ in metal3_labels(tiled_layout, tiled_top):
        if name in tiled_x:
            tiled_x[name].add(x)
    for side, places in tiled_x.items():
        if len(places) != len(columns):
            raise RuleError(f"{tiled_path}: {len(places)} {side} labels on Metal3 for the array's {len(columns)} columns")

    misses = 0
    for column in columns:
        landed = all(array_x[(side, column)] in tiled_x[side] for side in ("BL", "BLB"))
        if not landed:
            misses += 1
            print(f"layout_rules: column {column} of {tiled_top.name} misses the array's BL{column} and BLB{column}",
                  file=sys.stderr)
    return misses


# ------------------------------------------------------------------------------
# Text cases
# ------------------------------------------------------------------------------
# One rectangle a line, "LAYER/DATATYPE X1 Y1 X2 Y2" in um, or one label,
# "LAYER/DATATYPE X Y NAME"; "#" starts a comment.

LINE = re.compile(r"^(\d+)/(\d+)((?:\s+-?\d+(?:\.\d*)?){4})$")
LABEL = re.compile(r"^(\d+)/(\d+)\s+(-?\d+(?:\.\d*)?)\s+(-?\d+(?:\.\d*)?)\s+([A-Za-z_]\w*)$")


def draw(text_path, gds_path, top_name):
    if not os.path.isfile(text_path):
        raise RuleError(f"{text_path}: no such file")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    count = 0
    with open(text_path, encoding="utf-8") as handle:
        for number, raw in enumerate(handle, 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            label = LABEL.match(line)
            if label is not None:
                index = layout.layer(int(label.group(1)), int(label.group(2)))
                top.shapes(index).insert(db.DText(label.group(5), float(label.group(3)), float(label.group(4))))
                count += 1
                continue
            match = LINE.match(line)
            if match is None:
                raise RuleError(f"{text_path}:{number}: expected LAYER/DATATYPE X1 Y1 X2 Y2 or X Y NAME, got {line!r}")
            x1, y1, x2, y2 = (float(value) for value in match.group(3).split())
            if x1 == x2 or y1 == y2:
                raise RuleError(f"{text_path}:{number}: empty rectangle")
            index = layout.layer(int(match.group(1)), int(match.group(2)))
            top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
            count += 1
    if count == 0:
        raise RuleError(f"{text_path}: no rectangles or labels")
    layout.add_meta_info(db.LayoutMetaInfo("generator", "scripts/layout_rules.py --draw", None, True))
    layout.write(gds_path)


# ------------------------------------------------------------------------------
# Netlist match
# ------------------------------------------------------------------------------
# A signoff command bench gets the netlist of its cell in $SIGNOFF_NETLIST.
# Only its top subcircuit is read, to make sure the GDS measured is that cell.

def check_netlist(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such netlist")
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == top_name.lower():
                return
    raise RuleError(f"{path}: no subcircuit {top_name}, so the GDS is not this bench's cell")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on a GDS.")
    parser.add_argument("--draw", metavar="CASE", help="write the rectangles of CASE to GDS, then stop")
    parser.add_argument("--netlist", metavar="SPICE", help="netlist that must define TOPCELL")
    parser.add_argument("--tiled", metavar="GDS", help="row of columns whose bitlines must meet the array's")
    parser.add_argument("--array", metavar="GDS", help="array that the row of --tiled stands on")
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args()
    if (args.tiled is None) != (args.array is None):
        parser.error("--tiled and --array go together")

    try:
        if args.draw:
            draw(args.draw, args.gds, args.top)
            return 0
        if args.netlist:
            check_netlist(args.netlist, args.top)
        layout, top = load(args.gds, args.top)
        distance, x, y = lub_distance(layout, top)
        violations = wide_spacing(layout, top)
        misses = bitline_misses(args.tiled, args.array) if args.tiled else None
    except RuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 1

    print(f"layout_rules: farthest N+ near ({x:.3f}, {y:.3f}) um", file=sys.stderr)
    print(f"lub_max_um = {distance:.3f}")
    print(f"wide_spacing_violations = {violations}")
    if misses is not None:
        print(f"bitline_misses = {misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
