"""Wide-line spacing of SG13G2 Layout Rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) on one cell of a GDS file."""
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
        wide = candidates.sized(-half).sized(half)

        # The projection metric measures only the facing parts of two edges, so the run is
        # the length of either edge of a pair and the pair is kept once that exceeds the limit.
        pairs = metal.separation_check(wide, dbu(space), False, db.Region.Projection, None,
                                       dbu(run) + 1, None)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            if (box.left, box.bottom, box.right, box.top) in seen:
                continue
            seen.add((box.left, box.bottom, box.right, box.top))
            found.append((rule, box, pair.distance(), min(pair.first.length(), pair.second.length()),
                          width, space))
    return found


def describe(found, unit):
    rule, box, distance, run, width, space = found
    return (f"{rule} box ({box.left * unit:.3f}, {box.bottom * unit:.3f})-"
            f"({box.right * unit:.3f}, {box.top * unit:.3f}) um: space {distance * unit:.3f} um "
            f"under {space:g} um over a run of {run * unit:.3f} um beside a line wider than {width:g} um")


if __name__ == "__main__":
    sys.exit(main("wide_space", sys.argv[1:], USAGE, LAYERS, violations, describe))
