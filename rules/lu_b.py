"""LU.b latch-up check of SG13G2 Layout Rules section 7.2 on one cell of a GDS file.

Every portion of N+Activ inside PWell must lie within 20 um of a pSD-PWell tie. The derived
layers follow section 4.2 of the same document:

    PWell          NOT (NWell OR PWell:block) OR PWell:drawing
    nSD            NOT (pSD OR nSD:block) OR nSD:drawing
    N+Activ        Activ AND nSD
    Substrate tie  (Activ AND pSD) inside PWell
"""
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

USAGE = """usage: $PYTHON_EXE rules/lu_b.py GDS TOPCELL

Checks rule LU.b on cell TOPCELL of GDS, reading the layer numbers from the kit's
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp. Prints one line per violation and
exits 0 when clean, 1 on any violation and 2 when the check cannot run."""

REACH_UM = 20.0
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.drawing", "nSD.block",
          "NWell.drawing", "PWell.drawing", "PWell.block"]

# A 512-gon inscribed in the 20 um circle falls short of it by 0.4 nm at most, so the reach
# is Euclidean to within one 1 nm grid step.
CIRCLE_SIDES = 512


class CheckError(Exception):
    pass


def layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the layer map {path}: {error}")

    # the same name may be listed more than once, but never with two sources
    found = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name not in LAYERS or not source:
            continue
        try:
            layer, datatype = (int(part) for part in source.split("@")[0].strip().split("/"))
        except ValueError:
            raise CheckError(f"{path}: cannot parse source '{source}' of {name}")
        if found.setdefault(name, (layer, datatype)) != (layer, datatype):
            raise CheckError(f"{path}: {name} is mapped to two layers")
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise CheckError(f"{path} does not map {', '.join(missing)}")
    return found


def read_cell(gds, top_name):
    if not Path(gds).is_file():
        raise CheckError(f"{gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"cannot read {gds}: {error}")
    cell = layout.cell(top_name)
    if cell is None:
        names = ", ".join(sorted(each.name for each in layout.top_cells())) or "none"
        raise CheckError(f"{gds} has no cell {top_name} (top cells: {names})")
    return layout, cell


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * step / CIRCLE_SIDES)))
              for step in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def violations(layout, cell, layers):
    def region(name):
        layer = layout.find_layer(*layers[name])
        if layer is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(layer)).merged()

    activ = region("Activ.drawing")
    psd = region("pSD.drawing")

    def in_pwell(shapes):
        outside = shapes - (region("NWell.drawing") + region("PWell.block"))
        return outside + (shapes & region("PWell.drawing"))

    nsd = (activ - (psd + region("nSD.block"))) + (activ & region("nSD.drawing"))
    nplus = in_pwell(nsd).merged()
    ties = in_pwell(activ & psd).merged()

    # reach of the ties, piece by piece because the Minkowski sum wants convex polygons
    disc = circle(REACH_UM / layout.dbu)
    reach = db.Region()
    for piece in ties.decompose_convex_to_region().each():
        reach.insert(piece.minkowski_sum(disc, False))
    reach.merge()

    return list((nplus - reach).each())


def main(arguments):
    if len(arguments) != 2 or arguments[0] in ("-h", "--help"):
        print(USAGE, file=sys.stderr)
        return 2
    gds, top_name = arguments
    try:
        layers = layer_map()
        layout, cell = read_cell(gds, top_name)
        found = violations(layout, cell, layers)
    except CheckError as error:
        print(f"lu_b: error: {error}", file=sys.stderr)
        return 2

    unit = layout.dbu
    for polygon in found:
        box = polygon.bbox()
        print(f"LU.b box ({box.left * unit:.3f}, {box.bottom * unit:.3f})-"
              f"({box.right * unit:.3f}, {box.top * unit:.3f}) um: "
              f"N+Activ in PWell farther than {REACH_UM:g} um from any substrate tie")
    if found:
        print(f"lu_b: {top_name} has {len(found)} LU.b violations")
        return 1
    print(f"lu_b: {top_name} clean")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
