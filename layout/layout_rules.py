#!/usr/bin/env python3
# =============================================================================
# layout_rules.py  Latch-up and wide-metal spacing checks on a GDS
# =============================================================================

import argparse
import math
import os
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

# Layer numbers as named in the KLayout layer properties of the SG13G2 PDK
ACTIV       = (1, 0)      # Activ.drawing
PSD         = (14, 0)     # pSD.drawing
NSD_BLOCK   = (7, 21)     # nSD.block
NWELL       = (31, 0)     # NWell.drawing
PWELL_BLOCK = (46, 21)    # PWell.block
METAL1      = (8, 0)      # Metal1.drawing
METAL2      = (10, 0)     # Metal2.drawing
METAL3      = (30, 0)     # Metal3.drawing
METAL4      = (50, 0)     # Metal4.drawing
METAL5      = (67, 0)     # Metal5.drawing
TOPMETAL2   = (134, 0)    # TopMetal2.drawing

# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------

TIE_REACH_UM = 20.0

# name, layer, line wider than (um), parallel run above (um), space (um)
WIDE_SPACING = [
    ("M1.wide",    METAL1,    0.30,  1.0, 0.22),
    ("M2.wide",    METAL2,    0.39,  1.0, 0.24),
    ("M3.wide",    METAL3,    0.39,  1.0, 0.24),
    ("M4.wide",    METAL4,    0.39,  1.0, 0.24),
    ("M5.wide",    METAL5,    0.39,  1.0, 0.24),
    ("M1.wide10",  METAL1,   10.0,  10.0, 0.60),
    ("M2.wide10",  METAL2,   10.0,  10.0, 0.60),
    ("M3.wide10",  METAL3,   10.0,  10.0, 0.60),
    ("M4.wide10",  METAL4,   10.0,  10.0, 0.60),
    ("M5.wide10",  METAL5,   10.0,  10.0, 0.60),
    ("TM2.wide",   TOPMETAL2, 5.0,  50.0, 5.00),
]

ALL_LAYERS = {ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK,
              *(rule[1] for rule in WIDE_SPACING)}


class InputError(Exception):
    """The GDS is missing, unreadable or holds nothing to check."""


# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------

def load(path, top_name=None):
    """Read a GDS and return its layout and top cell."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable layout ({error})")

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops[:4]) or "none"
            more = ", ..." if len(tops) > 4 else ""
            raise InputError(f"{path}: {len(tops)} top cells ({names}{more}),"
                             " name one with --top")
        top = tops[0]
    return layout, top


def flat(layout, top, layer):
    """Merged shapes of one layer, flattened from the top cell down."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

def disc(radius, points=256):
    """Polygon inscribed in a circle, with vertices on both axes."""
    step = 2 * math.pi / points
    return db.Polygon([db.Point(round(radius * math.cos(k * step)),
                                round(radius * math.sin(k * step)))
                       for k in range(points)])


def tie_distance(point, ties):
    return min(edge.euclidian_distance(point)
               for polygon in ties.each() for edge in polygon.each_edge())


def latchup(layout, layers):
    """N+ parts outside the n-well beyond reach of every substrate tie."""
    activ = layers[ACTIV]
    nplus = activ - (layers[PSD] | layers[NSD_BLOCK])
    pplus = activ & layers[PSD]
    well = layers[NWELL] | layers[PWELL_BLOCK]
    nplus_fet = nplus - well
    ties = pplus - well

    # The deck's LU.b passes an N+ area that any tie reaches at all. Here
    # every part of the area must be in reach, as the rule is written.
    reach = ties.minkowski_sum(disc(to_dbu(layout, TIE_REACH_UM)))
    far = nplus_fet - reach

    lines = []
    for piece in far.each():
        corners = list(piece.each_point_hull())
        if ties.is_empty():
            x, y = corners[0].x, corners[0].y
            lines.append(f"LU.b at {x * layout.dbu:.3f},{y * layout.dbu:.3f}"
                         " um: N+ area with no substrate tie in the layout")
            continue
        corner = max(corners, key=lambda point: tie_distance(point, ties))
        distance = tie_distance(corner, ties)
        lines.append(f"LU.b at {corner.x * layout.dbu:.3f},"
                     f"{corner.y * layout.dbu:.3f} um: N+ area "
                     f"{distance * layout.dbu:.2f} um from the nearest "
                     "substrate tie")
    return lines


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

def wide_spacing(layout, layers):
    """Spaces beside wide lines over a long parallel run."""
    lines = []
    for name, layer, width, run, space in WIDE_SPACING:
        metal = layers[layer]
        half = to_dbu(layout, width / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding stays off because each wide line is also on the metal
        # layer, and that copy would hide it from its neighbour. One
        # database unit above the run keeps a run of exactly the limit legal.
        pairs = metal.separation_check(
            wide, to_dbu(layout, space), False, db.Metrics.Projection, None,
            to_dbu(layout, run) + 1, None, False)

        # Two wide lines report each space from both sides
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            if box in seen:
                continue
            seen.add(box)
            centre = box.center()
            lines.append(f"{name} space {pair.distance() * layout.dbu:.2f} um"
                         f" < {space:.2f} um at {centre.x * layout.dbu:.3f},"
                         f"{centre.y * layout.dbu:.3f}")
    return lines


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def check(path, top_name=None):
    """Return the violation lines of one GDS."""
    layout, top = load(path, top_name)
    layers = {layer: flat(layout, top, layer) for layer in ALL_LAYERS}
    if all(region.is_empty() for region in layers.values()):
        raise InputError(f"{path}: cell {top.name} has no shapes on the "
                         "checked layers")
    return latchup(layout, layers) + wide_spacing(layout, layers)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check LU.b and wide-metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    args = parser.parse_args(argv)

    try:
        violations = check(args.gds, args.top)
    except InputError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    for line in violations:
        print(line)
    print(f"layout_rules: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
