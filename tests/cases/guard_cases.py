"""Planted GDS cases for rules/guard_ring.py, drawn with the kit's npn13G2 PCell.

`klayout -zz -rd out=FOLDER -r tests/cases/guard_cases.py`, with KLAYOUT_PATH at the kit's
klayout folder, writes one GDS per case into FOLDER with the case's name as its top cell, and
FOLDER/where.json with the box (um) that each case's violation must lie in.
"""
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import pya

# ring geometry (um)
SPACE = 1.0
WIDTH = 0.6
PSD_OVER = 0.2
METAL_INSET = 0.05
CONTACT = 0.16
PITCH = 0.36
GAP = 1.0
NWELL_OVER = 0.5

# The reach of a contact is 1 um, so two contacts 2 um apart leave no part of the ring out.
REACH = 1.0
CONTACT_GAP_INSIDE = 2 * REACH
CONTACT_GAP_PAST = 2 * REACH + 0.005

PAIR_X = (0.0, 12.0)
THIRD_X = 24.0


@dataclass(frozen=True)
class Ring:
    around: tuple = (0, 1)

    # "closed", "gap" (1 um out of the right side's Activ) or "open" (right side missing)
    shape: str = "closed"
    layers: tuple = ("Activ", "pSD", "Cont", "Metal1")

    # contact-free stretch of the bottom side (um between contact edges), or None
    contact_gap: float | None = None

    # how many rings lie between this one and the devices
    level: int = 0
    in_nwell: bool = False


@dataclass(frozen=True)
class Case:
    name: str

    # "clean", the rule that the violation names, or "error" when the check cannot run
    outcome: str
    rings: tuple = (Ring(),)
    devices: tuple = (("npn13G2", PAIR_X[0]), ("npn13G2", PAIR_X[1]))
    labels: tuple = (("XQ1", 0), ("XQ2", 1))

    # what the violation's box is: "pair", "ring" or "contact_gap"
    where: str | None = None

    # what the error says when the check cannot run
    error: str | None = None


BARE = ("Activ", "pSD", "Metal1")
CASES = [
    Case("guard_closed", "clean"),
    Case("guard_third_npn_outside", "clean",
         devices=(("npn13G2", PAIR_X[0]), ("npn13G2", PAIR_X[1]), ("npn13G2", THIRD_X))),
    Case("guard_nested_contacted_outer", "clean", rings=(Ring(layers=BARE), Ring(level=1))),
    Case("guard_nested_contacted_inner", "clean", rings=(Ring(), Ring(layers=BARE, level=1))),
    Case("guard_contact_gap_inside", "clean", rings=(Ring(contact_gap=CONTACT_GAP_INSIDE),)),
    Case("guard_contact_gap_past", "guard.contact", rings=(Ring(contact_gap=CONTACT_GAP_PAST),),
         where="contact_gap"),
    Case("guard_gap", "guard.closed", rings=(Ring(shape="gap"),), where="pair"),
    Case("guard_side_missing", "guard.closed", rings=(Ring(shape="open"),), where="pair"),
    Case("guard_around_xq1_only", "guard.closed", rings=(Ring(around=(0,)),), where="pair"),
    Case("guard_around_xq2_only", "guard.closed", rings=(Ring(around=(1,)),), where="pair"),
    Case("guard_metal1_only", "guard.closed", rings=(Ring(layers=("Metal1",)),), where="pair"),
    Case("guard_in_nwell", "guard.closed", rings=(Ring(in_nwell=True),), where="pair"),
    Case("guard_no_contacts", "guard.contact", rings=(Ring(layers=BARE),), where="ring"),
    Case("guard_no_metal1", "guard.contact", rings=(Ring(layers=("Activ", "pSD", "Cont")),),
         where="ring"),
    Case("guard_no_npn", "error", devices=(), error="text XQ1 lies on no npn13G2"),
    Case("guard_label_on_npn13g2l", "error",
         devices=(("npn13G2", PAIR_X[0]), ("npn13G2L", PAIR_X[1])),
         error="text XQ2 lies on no npn13G2"),
    Case("guard_label_missing", "error", labels=(("XQ1", 0),), error="0 texts XQ2"),
    Case("guard_label_twice", "error", labels=(("XQ1", 0), ("XQ2", 1), ("XQ1", 0)),
         error="2 texts XQ1"),
    Case("guard_labels_on_one_device", "error", labels=(("XQ1", 0), ("XQ2", 0)),
         error="lie on the same npn13G2"),
]


# drawing, in KLayout with the kit's libraries
def nm(value):
    return round(value * 1000)


def frame(box, width):
    """Four sides of width inside box (left, bottom, right, top), as boxes in um."""
    left, bottom, right, top = box
    return {"bottom": (left, bottom, right, bottom + width),
            "top": (left, top - width, right, top),
            "left": (left, bottom, left + width, top),
            "right": (right - width, bottom, right, top)}


def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def run(start, end):
    """Contact centres from start to end at the pitch, the last one at end."""
    steps = max(0, int((end - start) / PITCH + 1e-9) - 1)
    return [round(start + step * PITCH, 3) for step in range(steps)] + [end]


def contact_centres(outer, contact_gap):
    left, bottom, right, top = (value + inset for value, inset in
                                zip(outer, (WIDTH / 2, WIDTH / 2, -WIDTH / 2, -WIDTH / 2)))
    centres = {(x, top) for x in run(left, right)}
    centres |= {(left, y) for y in run(bottom, top)} | {(right, y) for y in run(bottom, top)}
    if contact_gap is None:
        centres |= {(x, bottom) for x in run(left, right)}
        return centres, None

    # two runs on the bottom side with the stretch between them
    before = round(left + 10 * PITCH, 3)
    after = round(before + CONTACT + contact_gap, 3)
    centres |= {(x, bottom) for x in run(left, before) + run(after, right)}
    stretch = (before + CONTACT / 2, outer[1], after - CONTACT / 2, outer[1] + WIDTH)
    return centres, stretch


def draw_ring(shapes, ring, inner):
    """The ring's shapes as (layer, box) around inner, and the boxes a violation may name."""
    outer = grow(inner, WIDTH)
    sides = {"Activ": frame(outer, WIDTH),
             "pSD": frame(grow(outer, PSD_OVER), WIDTH + 2 * PSD_OVER),
             "Metal1": frame(grow(outer, -METAL_INSET), WIDTH - 2 * METAL_INSET)}
    sides = {layer: parts for layer, parts in sides.items() if layer in ring.layers}
    if ring.in_nwell:
        sides["NWell"] = frame(grow(outer, NWELL_OVER), WIDTH + 2 * NWELL_OVER)
    middle = (outer[1] + outer[3]) / 2
    cut = (outer[2] - WIDTH, middle - GAP / 2, outer[2], middle + GAP / 2)

    for layer, parts in sides.items():
        for side, box in parts.items():
            if side == "right" and ring.shape == "open":
                continue
            if side == "right" and ring.shape == "gap" and layer == "Activ":
                shapes.append((layer, (box[0], box[1], box[2], cut[1])))
                shapes.append((layer, (box[0], cut[3], box[2], box[3])))
                continue
            shapes.append((layer, box))

    centres, stretch = contact_centres(outer, ring.contact_gap)
    if "Cont" in ring.layers:
        for x, y in sorted(centres):
            if ring.shape == "open" and x > outer[2] - WIDTH:
                continue
            in_cut = cut[1] - CONTACT < y < cut[3] + CONTACT
            if ring.shape == "gap" and x > outer[2] - WIDTH and in_cut:
                continue
            half = CONTACT / 2
            shapes.append(("Cont", (x - half, y - half, x + half, y + half)))
    return {"ring": outer, "contact_gap": stretch}


def draw(case, folder, layers):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(case.name)
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    # KLayout leaves with exit code 0 on SystemExit, so a missing library raises instead
    if library is None:
        raise RuntimeError("SG13_dev library not found: is KLAYOUT_PATH the kit's klayout folder?")

    # devices, with the box of each one's TRANS and of everything it draws
    trans_layer = layout.layer(*layers["TRANS"])
    markers, extents = [], []
    for model, x in case.devices:
        declaration = library.layout().pcell_declaration(model)
        values = {"Nx": "2"} if model == "npn13G2" else {}
        variant = layout.add_pcell_variant(library, declaration.id(), values)
        top.insert(pya.DCellInstArray(variant, pya.DTrans(x, 0.0)))
        device = layout.cell(variant)
        markers.append(device.dbbox_per_layer(trans_layer).moved(x, 0.0))
        extents.append(device.dbbox().moved(x, 0.0))
    if not case.devices:
        extents = [pya.DBox(x - 3.0, -3.0, x + 5.0, 3.0) for x in PAIR_X]
        markers = extents

    text_layer = layout.layer(*layers["TEXT"])
    for text, index in case.labels:
        centre = markers[index].center()
        top.shapes(text_layer).insert(pya.DText(text, centre.x, centre.y))

    shapes, places = [], {}
    for ring in case.rings:
        around = pya.DBox()
        for index in ring.around:
            around += extents[index]
        inner = grow((around.left, around.bottom, around.right, around.top), SPACE)
        for _ in range(ring.level):
            inner = grow(inner, WIDTH + 2 * PSD_OVER + SPACE)
        places.update(draw_ring(shapes, ring, inner))
    for layer, (left, bottom, right, top_edge) in shapes:
        box = pya.Box(nm(left), nm(bottom), nm(right), nm(top_edge))
        top.shapes(layout.layer(*layers[layer])).insert(box)

    pair = markers[0] + markers[1]
    places["pair"] = (pair.left, pair.bottom, pair.right, pair.top)
    layout.write(str(Path(folder) / f"{case.name}.gds"))
    if not case.where:
        return None
    return [round(value, 3) for value in places[case.where]]


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from rules_cases import layer_map

    folder = Path(globals()["out"])
    folder.mkdir(parents=True, exist_ok=True)
    where = {case.name: draw(case, folder, layer_map()) for case in CASES}
    (folder / "where.json").write_text(json.dumps(where, indent=1))
