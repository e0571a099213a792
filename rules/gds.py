"""What the own layout checks share: the kit's layer map, the cell, and the run of one check."""
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    pass


def layer_map(names):
    """(layer, datatype) of each name, from the kit's sg13g2.lyp."""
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
        if name not in names or not source:
            continue
        try:
            layer, datatype = (int(part) for part in source.split("@")[0].strip().split("/"))
        except ValueError:
            raise CheckError(f"{path}: cannot parse source '{source}' of {name}")
        if found.setdefault(name, (layer, datatype)) != (layer, datatype):
            raise CheckError(f"{path}: {name} is mapped to two layers")
    missing = [name for name in names if name not in found]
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


def region(layout, cell, source):
    """The merged shapes of one (layer, datatype) under cell; none when the layout lacks it."""
    layer = layout.find_layer(*source)
    if layer is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(layer)).merged()


PWELL_LAYERS = ["NWell.drawing", "PWell.drawing", "PWell.block"]


def in_pwell(layout, cell, layers, shapes):
    """The part of shapes in PWell, which is NOT (NWell OR PWell:block) OR PWell:drawing."""
    def shapes_of(name):
        return region(layout, cell, layers[name])

    outside = shapes - (shapes_of("NWell.drawing") + shapes_of("PWell.block"))
    return (outside + (shapes & shapes_of("PWell.drawing"))).merged()


def main(tool, arguments, usage, names, violations, describe, kind="violations"):
    """Run one check on GDS TOPCELL: exit 0 when clean, 1 on any violation, 2 when it cannot run.

    violations(layout, cell, layers) lists what it found, and describe(found, unit) gives the
    line that names each one's rule and place in um."""
    if len(arguments) != 2 or arguments[0] in ("-h", "--help"):
        print(usage, file=sys.stderr)
        return 2
    gds, top_name = arguments
    try:
        layers = layer_map(names)
        layout, cell = read_cell(gds, top_name)
        found = violations(layout, cell, layers)
    except CheckError as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        return 2

    for each in found:
        print(describe(each, layout.dbu))
    if found:
        print(f"{tool}: {top_name} has {len(found)} {kind}")
        return 1
    print(f"{tool}: {top_name} clean")
    return 0
