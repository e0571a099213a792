"""Wide-line spacing of SG13G2 Layout Rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) on one cell of a GDS file."""
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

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


def violations(layout, cell, layers):
    def region(name):
        layer = layout.find_layer(*layers[f"{name}.drawing"])
        if layer is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(layer)).merged()

    def dbu(value):
        return round(value / layout.dbu)

    found = []
    for rule, name, width, run, space in RULES:
        metal = region(name)
        candidates = metal
        if rule in EXCLUDED:
            candidates = metal - region(EXCLUDED[rule])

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
        print(f"wide_space: error: {error}", file=sys.stderr)
        return 2

    unit = layout.dbu
    for rule, box, distance, run, width, space in found:
        print(f"{rule} box ({box.left * unit:.3f}, {box.bottom * unit:.3f})-"
              f"({box.right * unit:.3f}, {box.top * unit:.3f}) um: space {distance * unit:.3f} um "
              f"under {space:g} um over a run of {run * unit:.3f} um beside a line wider than {width:g} um")
    if found:
        print(f"wide_space: {top_name} has {len(found)} violations")
        return 1
    print(f"wide_space: {top_name} clean")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
