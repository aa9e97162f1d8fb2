#!/usr/bin/env python3
# ==============================================================================
# rules.py -- latch-up tie distance and wide-metal spacing
# ==============================================================================
"""Measures rule LU.b and the wide-metal spacing rules of SG13G2 on a GDS file.

Usage: rules.py [--layers LYP] GDS

Layer numbers come from the kit's layer properties (sg13g2.lyp), because the
kit's sg13g2.map lists the metals only. Figures go to stdout as 'name = number'.
The script exits non-zero on any violation and whenever it cannot measure.
"""

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit rules
# ------------------------------------------------------------------------------
LU_B_UM = 20.0           # N+ active outside an n-well to its nearest substrate tie
CIRCLE_POINTS = 128      # distances are Euclidean to within 0.03 %
BISECTIONS = 24

# Spacing beside a line wider than width over a run longer than run, all in um.
SPACING = [
    # layer       figure       width  run    space
    ("Metal1",    "metal1",     0.30,  1.0,  0.22),
    ("Metal1",    "metal1",    10.00, 10.0,  0.60),
    ("Metal2",    "metal2",     0.39,  1.0,  0.24),
    ("Metal2",    "metal2",    10.00, 10.0,  0.60),
    ("Metal3",    "metal3",     0.39,  1.0,  0.24),
    ("Metal3",    "metal3",    10.00, 10.0,  0.60),
    ("Metal4",    "metal4",     0.39,  1.0,  0.24),
    ("Metal4",    "metal4",    10.00, 10.0,  0.60),
    ("Metal5",    "metal5",     0.39,  1.0,  0.24),
    ("Metal5",    "metal5",    10.00, 10.0,  0.60),
    ("TopMetal2", "topmetal2",  5.00, 50.0,  5.00),
]

# The kit's deck takes nSD.block out of N+ active and PWell.block out of the p-well.
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"] + \
         sorted({f"{layer}.drawing" for layer, *_ in SPACING})


class RulesError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def default_layer_file():
    if not os.environ.get("PDK_ROOT"):
        raise RulesError("PDK_ROOT is not set and no --layers file was given")
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_file(path):
    """Return {name.purpose: (layer, datatype)} for the layers the rules use."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RulesError(f"cannot read layer map {path}: {error}")
    numbers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name", "").strip()
        match = re.match(r"(\d+)/(\d+)", entry.findtext("source", "").strip())
        if name in LAYERS and match:
            numbers[name] = (int(match.group(1)), int(match.group(2)))
    missing = [name for name in LAYERS if name not in numbers]
    if missing:
        raise RulesError(f"layer map {path} lacks {', '.join(missing)}")
    return numbers


def top_cell(path):
    """The layout of a GDS file and its single top cell."""
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise RulesError(f"cannot read {path}: {error}")
    if header != b"\x00\x06\x00\x02":
        raise RulesError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RulesError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def read_gds(path, numbers):
    """Return the flattened regions of the file's single top cell, its dbu and its layout.

    The caller keeps the layout as long as the regions, because a region built
    from a shape iterator reads empty once its layout is freed (KLayout 0.30.8).
    """
    layout, top = top_cell(path)
    regions = {}
    for name, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions, layout.dbu, layout


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def disk(radius):
    """Polygon of CIRCLE_POINTS vertices on a circle, in dbu."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    return not nplus.not_(ties.minkowski_sum(disk(radius)).merged()).is_empty()


def lu_b(regions, dbu):
    """Return (worst distance in um, pass) of N+ active outside n-wells to a substrate tie."""
    no_pwell = regions["NWell.drawing"] + regions["PWell.block"]
    activ = regions["Activ.drawing"]
    nplus = activ.not_(regions["pSD.drawing"] + regions["nSD.block"]).not_(no_pwell)
    ties = activ.and_(regions["pSD.drawing"]).not_(no_pwell)
    if nplus.is_empty():
        return 0.0, True
    if ties.is_empty():
        raise RulesError("LU.b: N+ active outside an n-well has no substrate tie")

    # Bisect on the radius that covers every N+ point, in dbu
    box = (nplus + ties).bbox()
    low, high = 0, math.hypot(box.width(), box.height()) + 1
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if uncovered(nplus, ties, middle):
            low = middle
        else:
            high = middle
    passed = not uncovered(nplus, ties, LU_B_UM / dbu)
    return high * dbu, passed


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def spacing_violations(metal, width, run, space, dbu):
    """Edge pairs closer than space beside the parts of metal wider than width."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # Shielding is off because the wide line's own copy in metal would shield every gap.
    return wide.separation_check(metal, round(space / dbu), False, db.Region.Projection, None,
                                 round(run / dbu) + 1, None, False)


def spacing(regions, dbu):
    """Return {figure: count of merged violation markers}."""
    markers = {}
    for layer, figure, width, run, space in SPACING:
        pairs = spacing_violations(regions[f"{layer}.drawing"], width, run, space, dbu)
        markers.setdefault(figure, db.Region())
        markers[figure] += pairs.polygons()
    return {figure: region.merged().count() for figure, region in markers.items()}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def measure(gds, layer_file=None):
    """Return ({figure: value}, [failed rules])."""
    numbers = read_layer_file(layer_file or default_layer_file())
    regions, dbu, _layout = read_gds(gds, numbers)
    worst, passed = lu_b(regions, dbu)
    counts = spacing(regions, dbu)

    figures = {"lu_b_worst_um": round(worst, 3)}
    figures.update({f"spacing_violations_{figure}": count for figure, count in counts.items()})
    figures["spacing_violations"] = sum(counts.values())
    failed = [] if passed else [f"LU.b: N+ active lies {worst:.3f} um from a substrate tie, over {LU_B_UM} um"]
    failed += [f"wide-metal spacing: {count} violations on {figure}" for figure, count in counts.items() if count]
    return figures, failed


def main():
    parser = argparse.ArgumentParser(description="Measures LU.b and wide-metal spacing on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--layers", help="layer properties file, default the kit's sg13g2.lyp")
    arguments = parser.parse_args()
    try:
        figures, failed = measure(arguments.gds, arguments.layers)
    except RulesError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    for message in failed:
        print(f"rules.py: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
