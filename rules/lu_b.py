"""LU.b latch-up check of SG13G2 Layout Rules section 7.2 on one cell of a GDS file.

Every portion of N+Activ inside PWell must lie within 20 um of a pSD-PWell tie. The derived
layers follow section 4.2 of the same document:

    PWell          NOT (NWell OR PWell:block) OR PWell:drawing
    nSD            NOT (pSD OR nSD:block) OR nSD:drawing
    N+Activ        Activ AND nSD
    Substrate tie  (Activ AND pSD) inside PWell
"""
import math
import sys

import klayout.db as db

from gds import PWELL_LAYERS, in_pwell, main, region

USAGE = """usage: $PYTHON_EXE rules/lu_b.py GDS TOPCELL

Checks rule LU.b on cell TOPCELL of GDS, reading the layer numbers from the kit's
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp. Prints one line per violation and
exits 0 when clean, 1 on any violation and 2 when the check cannot run."""

REACH_UM = 20.0
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.drawing", "nSD.block"] + PWELL_LAYERS

# A 512-gon inscribed in the 20 um circle falls short of it by 0.4 nm at most, so the reach
# is Euclidean to within one 1 nm grid step.
CIRCLE_SIDES = 512


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * step / CIRCLE_SIDES)))
              for step in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def violations(layout, cell, layers):
    def shapes_of(name):
        return region(layout, cell, layers[name])

    activ = shapes_of("Activ.drawing")
    psd = shapes_of("pSD.drawing")

    nsd = (activ - (psd + shapes_of("nSD.block"))) + (activ & shapes_of("nSD.drawing"))
    nplus = in_pwell(layout, cell, layers, nsd)
    ties = in_pwell(layout, cell, layers, activ & psd)

    # reach of the ties, piece by piece because the Minkowski sum wants convex polygons
    disc = circle(REACH_UM / layout.dbu)
    reach = db.Region()
    for piece in ties.decompose_convex_to_region().each():
        reach.insert(piece.minkowski_sum(disc, False))
    reach.merge()

    return list((nplus - reach).each())


def describe(polygon, unit):
    box = polygon.bbox()
    return (f"LU.b box ({box.left * unit:.3f}, {box.bottom * unit:.3f})-"
            f"({box.right * unit:.3f}, {box.top * unit:.3f}) um: "
            f"N+Activ in PWell farther than {REACH_UM:g} um from any substrate tie")


if __name__ == "__main__":
    sys.exit(main("lu_b", sys.argv[1:], USAGE, LAYERS, violations, describe, "LU.b violations"))
