"""Planted GDS cases for our own layout checks in rules/, one cell per case."""
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

GRID_NM = 5
GAP_UM = 100.0
PLANTED = "planted"


@dataclass(frozen=True)
class Case:
    name: str
    check: str
    rule: str | None
    shapes: tuple

    # box (um) that a reported violation must lie in
    where: tuple | None = None

    def bbox(self):
        boxes = [box for _, box in self.shapes]
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))


def layer_map():
    path = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
            / "sg13g2.lyp")
    found = {}
    for entry in ElementTree.parse(path).iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and name.endswith(".drawing") and source:
            layer, datatype = source.split("@")[0].strip().split("/")
            found[name.removesuffix(".drawing")] = (int(layer), int(datatype))
    return found


# wide-line pairs
def wide_pair(name, rule, metal, width, narrow, space, run, extra):
    """A line of the given width on the left and a narrow one to its right over the run."""
    wide = (0.0, 0.0, width, run + 2 * extra)
    other = (width + space, extra, width + space + narrow, extra + run)
    gap = (width, extra, width + space, extra + run)
    shapes = ((metal, wide), (metal, other))
    return Case(name, "wide_space", rule, shapes, gap if rule else None)


def wide_lines(name, rule, metal, width, space, run, extra):
    """Two lines of the given width, each longer than the run by extra, facing over the run.

    The right one is shifted up by extra, so each is wider than the limit along all its
    length even where the run is just the limit and the limit is the width's.
    """
    length = run + extra
    shapes = ((metal, (0.0, 0.0, width, length)),
              (metal, (width + space, extra, 2 * width + space, extra + length)))
    gap = (width, extra, width + space, length)
    return Case(name, "wide_space", rule, shapes, gap if rule else None)


def notch(name, rule, metal, width, narrow, space, run):
    """A U of one polygon: a wide arm on the left facing a narrow one across a notch."""
    right = width + space + narrow
    shapes = ((metal, (0.0, 0.0, width, width + run)),
              (metal, (0.0, 0.0, right, width)),
              (metal, (width + space, 0.0, right, width + run)))
    return Case(name, "wide_space", rule, shapes, (width, width, width + space, width + run))


QUANTITIES = ("width", "run", "space")


def just_inside_and_past(limits, clear, quantities=QUANTITIES):
    """(quantity, side, width, run, space): each quantity just inside and just past its limit,
    the others clearly past."""
    for quantity in quantities:
        index = QUANTITIES.index(quantity)
        for side, value in zip(("inside", "past"), limits[index]):
            values = list(clear)
            values[index] = value
            yield (quantity, side, *values)


def limit_cases(prefix, rule, metal, limits, clear, narrow, extra):
    """A wide and a narrow line, with each of width, run and space just inside and just past."""
    return [wide_pair(f"{prefix}_{quantity}_{side}", rule if side == "past" else None, metal,
                      width, narrow, space, run, extra)
            for quantity, side, width, run, space in just_inside_and_past(limits, clear)]


def both_wide_cases(prefix, rule, metal, limits, clear, narrow, extra):
    """Two wide lines with run and space just inside and just past, and a notch just past."""
    found = [wide_lines(f"{prefix}_both_wide_{quantity}_{side}", rule if side == "past" else None,
                        metal, width, space, run, extra)
             for quantity, side, width, run, space in just_inside_and_past(limits, clear,
                                                                            ("run", "space"))]
    width, run, _ = clear
    found.append(notch(f"{prefix}_notch_space_past", rule, metal, width, narrow, limits[2][1], run))
    return found


def widest_cases():
    """A Metal1 line between a 10.005 um and a 0.305 um line, both 0.595 um away."""
    found = []
    for order in ("wide_left", "wide_right"):
        widths = (10.005, 0.2, 0.305) if order == "wide_left" else (0.305, 0.2, 10.005)
        shapes, left = [], 0.0
        for width in widths:
            shapes.append(("Metal1", (left, 0.0, left + width, 12.0)))
            left += width + 0.595
        boxes = [box for _, box in shapes]
        if order == "wide_left":
            gap = (boxes[0][2], 0.0, boxes[1][0], 12.0)
        else:
            gap = (boxes[1][2], 0.0, boxes[2][0], 12.0)
        found.append(Case(f"m1f_widest_{order}", "wide_space", "M1.f", tuple(shapes), gap))
    return found


def ind_cases():
    """TopMetal2 just past every TM2.bR limit, once bare and once under IND."""
    bare = wide_pair("tm2br_all_past_outside_ind", "TM2.bR", "TopMetal2", 5.005, 2.0, 4.995,
                     50.005, 5.0)
    left, bottom, right, top = bare.bbox()
    marker = ("IND", (left - 1.0, bottom - 1.0, right + 1.0, top + 1.0))
    return [bare, Case("tm2br_all_past_inside_ind", "wide_space", None, bare.shapes + (marker,))]


# latch-up
def tie(left, bottom, size=1.0, enclosure=0.3):
    return (("Activ", (left, bottom, left + size, bottom + size)),
            ("pSD", (left - enclosure, bottom - enclosure, left + size + enclosure,
                     bottom + size + enclosure)))


def lu_cases():
    """A 1 um N+Activ square, so a tie 19.0 um from its near edge is 20.0 um from its far edge."""
    nplus = (("Activ", (0.0, 0.0, 1.0, 1.0)),)
    found = []
    for side, gap in (("inside", 19.0), ("past", 20.005 - 1.0)):
        rule = "LU.b" if side == "past" else None
        found.append(Case(f"lub_tie_{side}", "lu_b", rule, nplus + tie(1.0 + gap, 0.0),
                          (0.0, 0.0, 1.0, 1.0) if rule else None))

    # nearest of two ties, drawn left to right in both orders
    near, far = 19.0, 19.005
    for order, (left_gap, right_gap) in (("near_left", (near, far)), ("near_right", (far, near))):
        shapes = tie(-left_gap - 1.0, 0.0) + nplus + tie(1.0 + right_gap, 0.0)
        found.append(Case(f"lub_nearest_{order}", "lu_b", None, shapes))
    return found


# Limits as (inside, past) for width, run and space, then the clearly past width, run and
# space, the narrow line's width and how far the lines reach past the run, per rule.
E_LIMITS = ((0.39, 0.395), (1.0, 1.005), (0.24, 0.235))
E_CLEAR = (0.6, 2.0, 0.22)
F_LIMITS = ((10.0, 10.005), (10.0, 10.005), (0.6, 0.595))
F_CLEAR = (12.0, 15.0, 0.4)
LIMITS = [
    ("m1e", "M1.e", "Metal1", ((0.30, 0.305), (1.0, 1.005), (0.22, 0.215)), (0.5, 2.0, 0.2),
     0.2, 0.5),
    ("m1f", "M1.f", "Metal1", F_LIMITS, F_CLEAR, 0.2, 1.0),
]
for number in range(2, 6):
    LIMITS += [
        (f"m{number}e", f"M{number}.e", f"Metal{number}", E_LIMITS, E_CLEAR, 0.2, 0.5),
        (f"m{number}f", f"M{number}.f", f"Metal{number}", F_LIMITS, F_CLEAR, 0.2, 1.0),
    ]
LIMITS.append(("tm2br", "TM2.bR", "TopMetal2", ((5.0, 5.005), (50.0, 50.005), (5.0, 4.995)),
               (8.0, 60.0, 3.0), 2.0, 5.0))

# a wide and a narrow line on the rules that had them, and two wide lines on every rule
LIMIT_PREFIXES = ("m1e", "m2e", "m1f", "m4f", "tm2br")
CASES = (
    [case for limits in LIMITS if limits[0] in LIMIT_PREFIXES for case in limit_cases(*limits)]
    + ind_cases()
    + widest_cases()
    + [case for limits in LIMITS for case in both_wide_cases(*limits)]
    + lu_cases()
)


# writing
def nm(value):
    count = round(value * 1000)
    if count % GRID_NM:
        raise ValueError(f"{value} um is off the {GRID_NM} nm grid")
    return count


def draw(layout, cell, case, layers, dx=0.0, dy=0.0):
    for name, (left, bottom, right, top) in case.shapes:
        index = layout.layer(*layers[name])
        box = db.Box(nm(left + dx), nm(bottom + dy), nm(right + dx), nm(top + dy))
        cell.shapes(index).insert(box)


def write(case, folder):
    """One case as its own GDS with top cell case.name."""
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, layout.create_cell(case.name), case, layer_map())
    path = Path(folder) / f"{case.name}.gds"
    layout.write(str(path))
    return path


def write_planted(folder, cases=CASES):
    """Every case side by side in one flat cell, GAP_UM apart, with each case's frame in it.

    A frame is the case's box in the planted cell grown by half the gap, so a marker anywhere
    near the case is assigned to it.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(PLANTED)
    layers = layer_map()
    frames = {}
    left = 0.0
    for case in cases:
        box = case.bbox()
        dx, dy = nm(left - box[0]) / 1000, nm(-box[1]) / 1000
        draw(layout, top, case, layers, dx, dy)
        half = GAP_UM / 2
        frames[case.name] = (left - half, -half, left + box[2] - box[0] + half,
                             box[3] - box[1] + half)
        left += round(box[2] - box[0] + GAP_UM)
    path = Path(folder) / f"{PLANTED}.gds"
    layout.write(str(path))
    return path, frames


def write_garbled(folder):
    path = Path(folder) / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\xde\xad\xbe\xefnot a stream")
    return path
