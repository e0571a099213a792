"""Wide-line spacing of SG13G2 Layout Rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) on one cell of a GDS file.

Sections 5.16, 5.17 and 5.25: two lines of one metal, of which at least one is wider than the
rule's width, lie at least the rule's space apart where they face each other over a parallel
run longer than the rule's run. Two wide lines, a wide and a narrow line, and a wide line
facing another arm of its own polygon across a notch all count. The run is measured along the
wide part.
"""
import math
import sys

import klayout.db as db

from gds import main, region

USAGE = """usage: $PYTHON_EXE rules/wide_space.py GDS TOPCELL

Checks the wide-line spacing rules M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR on cell
TOPCELL of GDS, reading the layer numbers from the kit's
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp. Prints one line per violation and
exits 0 when clean, 1 on any violation and 2 when the check cannot run."""

# rule, layer, width and run it must exceed, least space (um)
RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
]
for number in range(2, 6):
    RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60),
    ]
RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# TM2.bR is not checked within IND (section 6.12)
EXCLUDED = {"TM2.bR": "IND"}

LAYERS = sorted({f"{rule[1]}.drawing" for rule in RULES} | {f"{name}.drawing" for name in EXCLUDED.values()})


def line_of(edge):
    """The infinite line an edge lies on, the same for both orientations."""
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def facing(piece, other):
    """The part of other that piece projects onto, in other's direction."""
    dx, dy = other.dx(), other.dy()
    square = dx * dx + dy * dy
    ends = sorted(min(max(((point.x - other.p1.x) * dx + (point.y - other.p1.y) * dy) / square,
                          0.0), 1.0)
                  for point in (piece.p1, piece.p2))
    return db.Edge(*(db.Point(round(other.p1.x + dx * end), round(other.p1.y + dy * end))
                     for end in ends))


def violations(layout, cell, layers):
    def shapes_of(name):
        return region(layout, cell, layers[f"{name}.drawing"])

    def dbu(value):
        return round(value / layout.dbu)

    found = []
    for rule, name, width, run, space in RULES:
        metal = shapes_of(name)
        candidates = metal
        if rule in EXCLUDED:
            candidates = metal - shapes_of(EXCLUDED[rule])

        # Opening by half the width keeps exactly the parts wider than the width, because a
        # part just as wide shrinks to nothing.
        half = dbu(width / 2)
        wide = candidates.sized(-half).sized(half).edges()

        # Every pair of facing edges of the metal closer than the space, between two lines or
        # across a notch of one, each pair once and shielded by any metal between them. The
        # projection metric keeps only the facing parts of the two edges, so a pair whose
        # facing run is not over the limit cannot hold a wide part whose run is.
        pairs = metal.space_check(dbu(space), False, db.Region.Projection, None, dbu(run) + 1,
                                  None).interacting(wide)

        # The wide parts of an edge are where it runs along the opened region's outline.
        outline = {}
        for edge in wide.each():
            outline.setdefault(line_of(edge), []).append(edge)

        for pair in pairs.each():
            # the longest run of a wide part of either edge along the other
            best = None
            for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
                pieces = db.Edges(outline.get(line_of(edge), [])) & db.Edges(edge)
                for piece in pieces.each():
                    side = facing(piece, other)
                    if side.length() > dbu(run) and (best is None or side.length() > best[1]):
                        best = (db.EdgePair(piece, side), side.length())
            if best:
                clipped, length = best
                found.append((rule, clipped.bbox(), clipped.distance(), length, width, space))
    return found


def describe(found, unit):
    rule, box, distance, run, width, space = found
    return (f"{rule} box ({box.left * unit:.3f}, {box.bottom * unit:.3f})-"
            f"({box.right * unit:.3f}, {box.top * unit:.3f}) um: space {distance * unit:.3f} um "
            f"under {space:g} um over a run of {run * unit:.3f} um beside a line wider than {width:g} um")


if __name__ == "__main__":
    sys.exit(main("wide_space", sys.argv[1:], USAGE, LAYERS, violations, describe))
