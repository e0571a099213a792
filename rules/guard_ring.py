"""Guard ring of the VCO's cross-coupled npn13G2 pair on one cell of a GDS file.

Both devices of the pair lie in the holes of one ptap polygon, and every part of that polygon
lies within 1 um in x and in y of a Cont that joins it to Metal1. A ring with a gap or a
missing side has no hole, so it holds nothing. The derived layers follow the kit's LVS deck:

    PWell      NOT (NWell OR PWell:block) OR PWell:drawing
    ptap       Activ AND pSD inside PWell
    Emitter    (EmWind AND Activ:mask AND nSD:block AND TRANS) NOT (Activ OR EmWiHV), 0.07 x 0.9 um
    npn13G2    TRANS polygon covering an emitter
"""
import sys

import klayout.db as db

from gds import PWELL_LAYERS, CheckError, in_pwell, main, region

USAGE = """usage: $PYTHON_EXE rules/guard_ring.py GDS TOPCELL

Checks that both npn13G2 of the cross-coupled pair in cell TOPCELL of GDS lie inside one
closed ptap ring, Activ under pSD outside NWell, whose every part lies within 1 um in x and
in y of a Cont that sits on the ring under Metal1. The pair is found by the texts XQ1 and XQ2
on TEXT.drawing in TOPCELL itself, each placed inside the TRANS marker of one npn13G2; other
npn13G2 in the cell need no ring. Layer numbers come from the kit's
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp. Prints one line per violation and
exits 0 when clean, 1 on any violation and 2 when the check cannot run, which includes a
label that is missing, repeated or not on an npn13G2."""

PAIR = ("XQ1", "XQ2")
TIE_REACH_UM = 1.0
EMITTER_UM = (0.07, 0.9)
LAYERS = ["Activ.drawing", "Activ.mask", "pSD.drawing", "nSD.block", "Cont.drawing",
          "Metal1.drawing", "EmWind.drawing", "EmWiHV.drawing", "TRANS.drawing",
          "TEXT.drawing"] + PWELL_LAYERS


def texts(layout, cell, source, string):
    layer = layout.find_layer(*source)
    if layer is None:
        return []
    return [shape.text.trans.disp for shape in cell.shapes(layer).each(db.Shapes.STexts)
            if shape.text.string == string]


def npn13g2(layout, cell, layers):
    def shapes_of(name):
        return region(layout, cell, layers[name])

    trans = shapes_of("TRANS.drawing")
    windows = (shapes_of("EmWind.drawing") & shapes_of("Activ.mask") & shapes_of("nSD.block")
               & trans) - (shapes_of("Activ.drawing") + shapes_of("EmWiHV.drawing"))

    # npn13G2 has one fixed emitter, so this size tells it from npn13G2L
    size = sorted(round(value / layout.dbu) for value in EMITTER_UM)
    emitters = db.Region([window for window in windows.each()
                          if window.is_box() and sorted((window.bbox().width(),
                                                         window.bbox().height())) == size])
    return list(trans.covering(emitters).each())


def pair(layout, cell, layers):
    """The npn13G2 polygon under each of the texts XQ1 and XQ2."""
    devices = npn13g2(layout, cell, layers)
    found = []
    for name in PAIR:
        places = texts(layout, cell, layers["TEXT.drawing"], name)
        if len(places) != 1:
            raise CheckError(f"{cell.name} carries {len(places)} texts {name} on TEXT.drawing, "
                             f"not exactly one")
        place = places[0]
        under = [device for device in devices if device.inside(place)]
        if not under:
            raise CheckError(f"text {name} lies on no npn13G2, at ({place.x * layout.dbu:.3f}, "
                             f"{place.y * layout.dbu:.3f}) um")
        found.append(under[0])
    if found[0] == found[1]:
        raise CheckError(f"texts {' and '.join(PAIR)} lie on the same npn13G2")
    return found


def holes(polygon):
    return db.Region([db.Polygon(list(polygon.each_point_hole(n)))
                      for n in range(polygon.holes())])


def violations(layout, cell, layers):
    def shapes_of(name):
        return region(layout, cell, layers[name])

    devices = db.Region(pair(layout, cell, layers))
    ptap = in_pwell(layout, cell, layers, shapes_of("Activ.drawing") & shapes_of("pSD.drawing"))
    rings = [db.Region(polygon) for polygon in ptap.each()
             if (devices - holes(polygon)).is_empty()]
    if not rings:
        return [("guard.closed", devices.bbox(),
                 f"no closed ptap ring holds both {' and '.join(PAIR)}")]

    # A ring passes when every part of it is near a contact, and nested rings pass when any does.
    reach = round(TIE_REACH_UM / layout.dbu)
    found = []
    for ring in rings:
        ties = shapes_of("Cont.drawing").inside(ring).inside(shapes_of("Metal1.drawing"))
        far = ring - ties.sized(reach)
        if far.is_empty():
            return []
        found += [("guard.contact", piece.bbox(),
                   f"ptap ring farther than {TIE_REACH_UM:g} um in x or y from any Cont "
                   f"under Metal1") for piece in far.each()]
    return found


def describe(found, unit):
    rule, box, message = found
    return (f"{rule} box ({box.left * unit:.3f}, {box.bottom * unit:.3f})-"
            f"({box.right * unit:.3f}, {box.top * unit:.3f}) um: {message}")


if __name__ == "__main__":
    sys.exit(main("guard_ring", sys.argv[1:], USAGE, LAYERS, violations, describe))
