#!/usr/bin/env python3
# ==============================================================================
# layout_rules.py  own LU.b and wide-metal spacing measures
# ==============================================================================
"""Measure the kit's rules LU.b and wide-metal spacing on a GDS."""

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

def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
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
# Text cases
# ------------------------------------------------------------------------------
# One rectangle a line, "LAYER/DATATYPE X1 Y1 X2 Y2" in um, "#" starts a comment.

LINE = re.compile(r"^(\d+)/(\d+)((?:\s+-?\d+(?:\.\d*)?){4})$")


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
            match = LINE.match(line)
            if match is None:
                raise RuleError(f"{text_path}:{number}: expected LAYER/DATATYPE X1 Y1 X2 Y2, got {line!r}")
            x1, y1, x2, y2 = (float(value) for value in match.group(3).split())
            if x1 == x2 or y1 == y2:
                raise RuleError(f"{text_path}:{number}: empty rectangle")
            index = layout.layer(int(match.group(1)), int(match.group(2)))
            top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
            count += 1
    if count == 0:
        raise RuleError(f"{text_path}: no rectangles")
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
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args()

    try:
        if args.draw:
            draw(args.draw, args.gds, args.top)
            return 0
        if args.netlist:
            check_netlist(args.netlist, args.top)
        layout, top = load(args.gds, args.top)
        distance, x, y = lub_distance(layout, top)
        violations = wide_spacing(layout, top)
    except RuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 1

    print(f"layout_rules: farthest N+ near ({x:.3f}, {y:.3f}) um", file=sys.stderr)
    print(f"lub_max_um = {distance:.3f}")
    print(f"wide_spacing_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
