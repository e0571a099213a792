# vco_core from its schematic, run by `klayout -zz -r` with KLAYOUT_PATH at the kit's klayout folder
import math
import os
import re

import pya

netlist_path = globals().get("netlist", "design/vco/vco_core.spice")
out_path = globals().get("out", "build/vco/vco_core.gds")
png_path = globals().get("png", "")
spiral_path = globals().get("spiral", "")
vco_path = globals().get("vco", "build/vco/vco.gds")
feeds_path = globals().get("feeds", "build/vco/feeds.toml")
TOP = "vco_core"

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
TRANS = (26, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TEXT = (63, 0)
METAL4_TEXT = (50, 25)
TOPMETAL1_PIN = (126, 2)
TOPMETAL2_PIN = (134, 2)

# wiring (um)
VIA = 0.19
VIA_SPACE = 0.22
ARRAY_SPACE = 0.29
VIA_MARGIN = 0.045
COLUMN = 0.28
TRACK = 0.5
TRACK_SPACE = 0.6
SPINE = 0.6
SPINE_SPACE = 1.0
BLOCK_GAP = 2.0
TIE = 1.0
TIE_GAP = 1.0
ROW_MARGIN = 2.0
MAX_FINGER = 20.0
LONG_FINGER = 10.0
MIM_TAB = 2.4
MIM_TAB_MAX = 6.0
MAX_ROW = 170.0

# The supplies and the tail carry milliamps.
WIDE_NETS = {"tail": 6.0, "vdd": 3.0, "vss": 3.0}

# la and lb are the tank block's planes, which the feeds land on, not tracks
PLANES = ("la", "lb")


# rows from the top of the floorplan, each a list of instance name patterns
ROWS = [
    ("tank", [r"XQ[12]$", r"XCC[12]$", r"XRB[12]$", r"XQB[12]$", r"XC[AB]\d+_\d+$", r"XCF$",
              r"XMSW\d+$", r"XRB[DS]\d+$"]),
    ("tail", [r"XMT\d+$", r"XMS\d+$", r"XCT$"]),
    ("buffer", [r"XMB\d$", r"XMBR$", r"XRBR$", r"XMPB$"]),
    ("bank bias", [r"XMB[IJVN]\d+$"]),
    ("bias", [r"XRD$", r"XMD$", r"XMDS$", r"XCVB$", r"XMSC$", r"XQR$", r"XMR$", r"XMH\d$",
              r"XMG\d$", r"XMI[PN]$",
              r"XMEN\w*$", r"XMN1$", r"XMP\d$", r"XMOFF$", r"XMO[RFS]$", r"XCOFF$"]),
]

# devices whose drains and sources are joined above them, not each taken to the channel: the
# buffer's sinks, whose outputs would otherwise run beside vss columns
COMBS = [r"XMB[12]$"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(TOP)
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise RuntimeError("SG13_dev library not found: is KLAYOUT_PATH the kit's klayout folder?")


# schematic
class Device:
    def __init__(self, name, nets, model, values):
        self.name = name
        self.nets = nets
        self.model = model
        self.values = values


def read_subckt(path, name):
    with open(path) as handle:
        lines = []
        for line in handle:
            line = line.split("*")[0].rstrip() if line.lstrip().startswith("*") else line.rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip():
                lines.append(line.strip())

    devices, ports, inside = [], None, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0][0] in "Xx":
            positional = [word for word in words if "=" not in word]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            devices.append(Device(positional[0], positional[1:-1], positional[-1], values))
    if ports is None:
        raise RuntimeError(f"{path} has no subcircuit {name}")
    return ports, devices


def count(device, key):
    text = device.values.get(key, "1")
    if not text.isdigit():
        raise ValueError(f"{device.name}: cannot read {key}={text}")
    return int(text)


def length(device, key):
    """A size in um from a value such as 0.13u."""
    text = device.values.get(key)
    match = re.fullmatch(r"(\d+\.?\d*(?:[eE][-+]?\d+)?)([unm]?)", text or "")
    if not match:
        raise ValueError(f"{device.name}: cannot read {key}={text}")
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "m": 1e3}[match.group(2)]
    return float(match.group(1)) * scale


# drawing
def um(value):
    return round(value * 1000)


def snap(value):
    """To the 5 nm grid."""
    return round(value * 200) / 200


def box(cell, layer, left, bottom, right, top_):
    cell.shapes(layout.layer(*layer)).insert(
        pya.Box(um(left), um(bottom), um(right), um(top_)))


def via_array(cell, layer, left, bottom, right, top_, size=VIA, space=VIA_SPACE,
              margin=VIA_MARGIN, margin_y=0.05):
    """Vias filling a box, each at least margin inside it; at least one must fit."""
    if right - left - 2 * margin < size - 1e-6 or top_ - bottom - 2 * margin_y < size - 1e-6:
        raise RuntimeError(f"no {layer} via fits in ({left:.3f}, {bottom:.3f}, {right:.3f}, "
                           f"{top_:.3f})")

    def fit(extent, edge, gap):
        return int((extent - 2 * edge - size) / (size + gap) + 1e-6) + 1

    across = fit(right - left, margin, space)
    up = fit(top_ - bottom, margin_y, space)

    # arrays over 3 by 3 need the wider space in one direction (Vn.b1)
    space_x = space
    if across > 3 and up > 3:
        space_x = max(space, ARRAY_SPACE)
        across = fit(right - left, margin, space_x)
    # the first via on the grid, so that every pitch stays whole
    x0 = snap((left + right) / 2 - (across - 1) * (size + space_x) / 2 - size / 2) + size / 2
    y0 = snap((bottom + top_) / 2 - (up - 1) * (size + space) / 2 - size / 2) + size / 2
    for i in range(across):
        for j in range(up):
            x = x0 + i * (size + space_x)
            y = y0 + j * (size + space)
            box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def shapes_of(cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = set()
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            found.add(shape.bbox().transformed(iterator.trans()).to_dtype(layout.dbu))
        iterator.next()
    return sorted(found, key=lambda each: (each.left, each.bottom))


def texts_of(cell, layer):
    index = layout.find_layer(*layer)
    found = {}
    if index is None:
        return found
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            found[shape.text.string] = shape.text.trans.disp.to_dtype(layout.dbu)
        iterator.next()
    return found


def pcell(cell, name, values, x=0.0, y=0.0):
    declaration = library.layout().pcell_declaration(name)
    variant = layout.add_pcell_variant(library, declaration.id(), values)
    cell.insert(pya.DCellInstArray(variant, pya.DTrans(x, y)))
    return layout.cell(variant)


def tie(cell, left, bottom, right, top_):
    """A contacted ptap from the kit's ptap1, with its Metal1 as the vss pin."""
    pcell(cell, "ptap1", {"w": f"{right - left:.3f}u", "l": f"{top_ - bottom:.3f}u"}, left, bottom)


class Block:
    """One device or group in its own cell, with the Metal2 columns that leave it upwards.

    A pin is (net, x, y, width): a Metal2 column of that width from y up to the channel.
    Every column runs clear of the block's other Metal2 and of every other column of a
    different net."""

    def __init__(self, name):
        self.name = name
        self.cell = layout.create_cell(name)
        self.pins = []
        self.texts = []
        self.halo = None
        self.axis = None
        self.down_pins = []
        self.anchor = None

    def pin(self, net, x, y, width=COLUMN):
        self.pins.append((net, x, y, width))

    def bbox(self):
        return self.cell.dbbox()


def via1(block, x, y, width=COLUMN):
    """Via1 centred at (x, y) on a Metal1 pad, to Metal1 that the caller drew."""
    box(block.cell, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    via_array(block.cell, VIA1, x - width / 2, y - 0.145, x + width / 2, y + 0.145)


def via1_pin(block, net, x, y, width=COLUMN):
    """Via1 centred at (x, y) and the column above it."""
    via1(block, x, y, width)
    block.pin(net, x, y - 0.145, width)


def stack_pin(block, net, x, y, width):
    """A via stack from Metal5 down to Metal2 at (x, y), and the column above it."""
    half = max(width, 0.7) / 2
    for via, metal in [(VIA4, METAL4), (VIA3, METAL3), (VIA2, METAL2)]:
        via_array(block.cell, via, x - half, y - half, x + half, y + half)
        box(block.cell, metal, x - half, y - half, x + half, y + half)
    block.pin(net, x, y - half, width)


# devices
def mos(device):
    drain, gate, source, body = device.nets
    fingers = count(device, "ng") * count(device, "m")
    total = length(device, "w") * count(device, "m")
    if total / fingers > MAX_FINGER:
        fingers = math.ceil(total / MAX_FINGER)

    # The PCell draws no contacts on a finger under 0.3 um that is off the 10 nm grid.
    step = 0.01 if total / fingers < 0.3 else 0.005
    finger = round(total / fingers / step) * step
    block = Block(device.name)
    cell = pcell(block.cell, "pmos" if "pmos" in device.model else "nmos", {
        "model": device.model,
        "w": f"{finger * fingers:.3f}u",
        "l": f"{length(device, 'l'):.3f}u",
        "ng": str(fingers),
    })

    # source and drain strips alternate
    strips = [each for each in shapes_of(cell, METAL1) if each.height() > finger - 0.01]
    strips = sorted({(each.center().x, each.top) for each in strips})
    if len(strips) != fingers + 1:
        raise RuntimeError(f"{device.name}: {len(strips)} strips for {fingers} fingers")
    if any(re.match(pattern, device.name) for pattern in COMBS):
        comb(block, device, strips, drain, source)
    else:
        # each strip up to its own via and column
        for index, (x, top_) in enumerate(strips):
            box(block.cell, METAL1, x - 0.08, top_ - 0.1, x + 0.08, top_ + 0.3)
            via1_pin(block, source if index % 2 == 0 else drain, x, top_ + 0.445)

    # gates joined by a poly bar below the active, contacted under a Metal1 bar
    gates = sorted({(each.left, each.right) for each in shapes_of(cell, GATPOLY)})
    bottom = min(each.bottom for each in shapes_of(cell, GATPOLY))
    centres = [(left + right) / 2 for left, right in gates]
    box(block.cell, GATPOLY, min(gates[0][0], centres[0] - 0.15), bottom - 0.3,
        max(gates[-1][1], centres[-1] + 0.15), bottom)
    for x in centres:
        box(block.cell, CONT, x - 0.08, bottom - 0.23, x + 0.08, bottom - 0.07)
    gate_x = -0.75
    box(block.cell, METAL1, gate_x, bottom - 0.27, centres[-1] + 0.13, bottom - 0.03)
    via1_pin(block, gate, gate_x, bottom - 0.15)

    # pmos body through an ntap in the same well
    if "pmos" in device.model:
        active = max(each.right for each in shapes_of(cell, ACTIV))
        tap_x = active + 0.8
        tap_height = max(1.0, min(2.0, finger))
        pcell(block.cell, "ntap1", {"w": "1u", "l": f"{tap_height:.3f}u"}, tap_x, 0.0)
        well = shapes_of(cell, NWELL)[0]
        box(block.cell, NWELL, well.left, well.bottom, tap_x + 1.24,
            max(well.top, tap_height + 0.24))
        via1_pin(block, body, tap_x + 0.5, tap_height - 0.3)

        # well to well of another net, and the tap's buried layer to others (NW.b1, NBL.c)
        block.halo = block.bbox().enlarged(0.8, 0.8)

    # A long nmos finger can reach past the row's ties (LU.b) in a row that a tall resistor
    # sets, so it gets a ptap of its own height beside it.
    elif finger >= LONG_FINGER:
        active = max(each.right for each in shapes_of(cell, ACTIV))
        tap_x = active + 0.8
        tie(block.cell, tap_x, 0.0, tap_x + 1.0, finger)
        via1_pin(block, body, tap_x + 0.5, finger - 0.3)
    return block


def comb(block, device, strips, drain, source):
    """The drain strips joined by a Metal2 bar and the source strips by a Metal3 bar above the
    device, each bar with one column, so that drain and source do not run side by side up to
    the channel. The outer strips are sources, and the source's column rises from the last."""
    if len(strips) % 2 == 0:
        raise RuntimeError(f"{device.name}: a comb needs an even number of fingers")
    top_ = max(each[1] for each in strips)
    y_source = top_ + 0.445
    y_drain = y_source + 0.9
    sources = [x for index, (x, _) in enumerate(strips) if index % 2 == 0]
    drains = [x for index, (x, _) in enumerate(strips) if index % 2 == 1]
    for x in sources:
        box(block.cell, METAL1, x - 0.08, top_ - 0.1, x + 0.08, top_ + 0.3)
        via1(block, x, y_source)
        box(block.cell, METAL2, x - 0.145, y_source - 0.25, x + 0.145, y_source + 0.25)
        box(block.cell, VIA2, x - 0.095, y_source - 0.095, x + 0.095, y_source + 0.095)
    box(block.cell, METAL3, sources[0] - 0.25, y_source - 0.25, sources[-1] + 0.25,
        y_source + 0.25)
    for x in drains:
        box(block.cell, METAL1, x - 0.08, top_ - 0.1, x + 0.08, y_drain)
        via1(block, x, y_drain)
    box(block.cell, METAL2, drains[0] - 0.145, y_drain - 0.25, drains[-1] + 0.145, y_drain + 0.25)
    middle = drains[len(drains) // 2]
    block.pin(drain, middle, y_drain - 0.25, COLUMN)
    block.pin(source, sources[-1], y_source - 0.25, COLUMN)


def npn(device):
    collector, base, emitter, _ = device.nets
    block = Block(device.name)
    cell = pcell(block.cell, "npn13G2", {"Nx": count(device, "Nx")})
    bars = [each for each in shapes_of(cell, (8, 2))]
    labels = texts_of(cell, TEXT)
    c_bar = next(each for each in bars if each.contains(labels["C"]))
    b_bar = next(each for each in bars if each.contains(labels["B"]))
    e_metal = shapes_of(cell, METAL2)[0]

    # collector and emitter columns share the width of the collector bar
    width = max(COLUMN, (c_bar.width() - 0.6) / 2)
    c_x = c_bar.left + width / 2
    e_x = c_bar.right - width / 2
    c_top = max(c_bar.top, c_bar.bottom + 0.4)
    box(block.cell, METAL1, c_x - width / 2, c_bar.bottom, c_x + width / 2, c_top)
    via_array(block.cell, VIA1, c_x - width / 2, c_bar.bottom, c_x + width / 2, c_top)
    block.pin(collector, c_x, c_bar.bottom + 0.005, width)
    box(block.cell, METAL2, e_x - width / 2, e_metal.top - 0.1, e_x + width / 2, e_metal.top)
    block.pin(emitter, e_x, e_metal.top - 0.1, width)
    block.emitter = e_metal
    block.emitter_net = emitter

    # base out to the left of the emitter's Metal2
    b_x = b_bar.left - 1.0
    box(block.cell, METAL1, b_x - 0.145, b_bar.bottom, b_bar.left + 0.1, b_bar.top)
    via1_pin(block, base, b_x, b_bar.center().y)
    trans = shapes_of(cell, TRANS)[0]
    block.texts.append((device.name, trans.center().x, trans.center().y))
    return block


def mim(device):
    top_plate, bottom_plate = device.nets
    side = length(device, "w")
    if abs(length(device, "l") - side) > 1e-6 or side < 6.0:
        raise RuntimeError(f"{device.name}: the capacitor block draws squares of 6 um or more")
    block = Block(device.name)
    plate = shapes_of(pcell(block.cell, "cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"}),
                      TOPMETAL1)[0]

    # Each plate leaves through via arrays, a fifth of the side wide, since a single cut of
    # Via2 to Via4 is 9 ohm and of TopVia1 2.2 ohm in the kit's typical ITF.
    tab = snap(min(MIM_TAB_MAX, max(MIM_TAB, side / 5)))

    # bottom plate through a Metal5 tab at the top left
    box(block.cell, METAL5, -MIM_PLATE, side + 0.5, -MIM_PLATE + tab, side + 0.6 + tab)
    stack_pin(block, bottom_plate, -MIM_PLATE + tab / 2, side + 0.6 + tab / 2, tab)

    # top plate through TopMetal1 and a TopVia1 array to a Metal5 island at the top right
    island = pya.DBox(side + MIM_PLATE - tab, side + 1.3, side + MIM_PLATE, side + 1.3 + tab)
    # the top plate's corner and the island's overlap a full TM1.a width each way
    box(block.cell, TOPMETAL1, min(island.left, plate.right - 1.7), plate.top - 1.7, island.right,
        island.top)
    box(block.cell, METAL5, island.left, island.bottom, island.right, island.top)
    via_array(block.cell, TOPVIA1, island.left, island.bottom, island.right, island.top,
              TOPVIA1_SIZE, TOPVIA1_SIZE, 0.42, 0.42)
    stack_pin(block, top_plate, island.center().x, island.center().y, tab)
    return block


def resistor(device):
    first, second, _ = device.nets
    block = Block(device.name)
    cell = pcell(block.cell, "rppd", {
        "w": f"{length(device, 'w'):.3f}u",
        "l": f"{length(device, 'l'):.3f}u",
    })
    ends = sorted(shapes_of(cell, (8, 2)), key=lambda each: each.bottom)
    lower, upper = ends[0], ends[-1]
    via1_pin(block, first, upper.center().x, upper.center().y)

    # the lower end's column runs beside the body
    x = lower.right + 0.8
    box(block.cell, METAL1, lower.left, lower.bottom, x + 0.145, lower.top)
    via1_pin(block, second, x, lower.center().y)
    return block


def single(build):
    """A builder for kinds that are drawn with m of one only."""
    def checked(device):
        if count(device, "m") != 1:
            raise RuntimeError(f"{device.name}: m={device.values['m']} is drawn only for a MOS")
        return build(device)
    return checked


BUILDERS = {"sg13_lv_nmos": mos, "sg13_lv_pmos": mos, "npn13G2": single(npn),
            "cap_cmim": single(mim), "rppd": single(resistor)}


def guard(block, inside):
    """A closed ptap ring around a box of the block, contacted all round, tied to vss."""
    outside = inside.enlarged(TIE, TIE)
    frame = pya.Region(outside.to_itype(layout.dbu)) - pya.Region(inside.to_itype(layout.dbu))
    block.cell.shapes(layout.layer(*ACTIV)).insert(frame)
    block.cell.shapes(layout.layer(*METAL1)).insert(frame.sized(-um(0.05)))
    block.cell.shapes(layout.layer(*PSD)).insert(frame.sized(um(0.2)))

    # contacts along the middle of every side, 0.36 um apart
    middle = inside.enlarged(TIE / 2, TIE / 2)
    for y in (middle.bottom, middle.top):
        steps = int(middle.width() / 0.36)
        for i in range(steps + 1):
            cx = snap(middle.left + i * middle.width() / steps)
            box(block.cell, CONT, cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
    for x in (middle.left, middle.right):
        steps = int(middle.height() / 0.36)
        for i in range(1, steps):
            cy = snap(middle.bottom + i * middle.height() / steps)
            box(block.cell, CONT, x - 0.08, cy - 0.08, x + 0.08, cy + 0.08)
    via1_pin(block, "vss", middle.left + 0.3, middle.top)


# tank: the pair, the bank and the fixed and coupling capacitors as one block with its axis at
# x = 0, la on the left and lb on the right
TOPMETAL1_TEXT = (126, 25)
VMIM = (129, 0)
TM1_EDGE = 1.045     # la and lb TopMetal1 from the axis, as the MIM's own TopMetal1
TM2_EDGE = 2.5       # TM2.bR: 5 um between wide TopMetal2 lines over a long run
PLATE_EDGE = 0.3     # Metal4 and Metal5 of bd and bs from the axis (Mn.f)
MIM_PLATE = 0.6      # Metal5 around a MIM (MIM.c)
MIM_EDGE = PLATE_EDGE + MIM_PLATE
STRIP = 0.21
# A switch's strips carry its current along the finger to the half plane of their net, so the
# resistance of the switch's wiring grows as the square of the finger; 10 um fingers keep
# it under a tenth of the strips' at the rows' full width.
SWITCH_FINGER = 10.0
SWITCH_TIE_SPACE = 0.8
BANK_ROW_GAP = 1.0
LINE = 0.5
LINE_PITCH = 1.0
PULL_PITCH = 3.0
PULL_GAP = 1.5
TOPVIA1_SIZE = 0.42
TOPVIA2_SIZE = 0.9
SLIT_FREE = 29.0

# bank rows from the bottom: bit 0's long pulls reach up beside bits 2 and 3, bit 1's beside
# bit 0, and bit 3, whose capacitance is half the bank's, lies next to the feeds
BANK_ORDER = (1, 0, 2, 3)


def insert(cell, child, trans):
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))


def switch(device, finger_limit):
    """A bank switch whose drains leave upwards and sources downwards, drawn with its fingers
    along y: every source and drain strip is Metal1 to Metal3 with a column of vias at each
    level, the drains meet a Metal4 and Metal5 plane over the upper half of the fingers and the
    sources one over the lower half. The gates are contacted at both ends and the body is a
    ptap along each side."""
    drain, gate, source, body = device.nets
    total = length(device, "w") * count(device, "m")

    # the schematic's fingers are read but the switch takes its own, finger_limit long
    count(device, "ng")
    fingers = max(2, math.ceil(total / finger_limit))
    # a whole number of 10 nm, so that the switch's middle lies on the grid when it is turned
    finger = round(total / fingers / 0.01) * 0.01
    cell = layout.create_cell(device.name)
    device_cell = pcell(cell, "nmos", {"model": device.model, "w": f"{finger * fingers:.3f}u",
                                       "l": f"{length(device, 'l'):.3f}u", "ng": str(fingers)})
    strips = sorted({each.center().x for each in shapes_of(device_cell, METAL1)
                     if each.height() > finger - 0.01})
    if len(strips) != fingers + 1:
        raise RuntimeError(f"{device.name}: {len(strips)} strips for {fingers} fingers")

    # Each strip rises to Metal3 only over the half of the fingers where its net leaves, the
    # drains' upper half and the sources' lower, so that drain and source run side by side on
    # Metal1 alone and the bank's off-state capacitance stays low.
    middle = finger / 2
    planes = {drain: (middle + PLATE_EDGE, finger), source: (0.0, middle - PLATE_EDGE)}
    for index, x in enumerate(strips):
        bottom, top_ = planes[drain if index % 2 == 0 else source]
        box(cell, METAL1, x - STRIP / 2, 0.0, x + STRIP / 2, finger)
        for metal in (METAL2, METAL3):
            box(cell, metal, x - STRIP / 2, bottom, x + STRIP / 2, top_)
        for via in (VIA1, VIA2, VIA3):
            via_array(cell, via, x - STRIP / 2, bottom, x + STRIP / 2, top_, margin=0.01)
    left, right = strips[0] - STRIP / 2, strips[-1] + STRIP / 2
    for bottom, top_ in planes.values():
        for metal in (METAL4, METAL5):
            box(cell, metal, left, bottom, right, top_)
        via_array(cell, VIA4, left, bottom, right, top_)

    # gates joined by a poly bar beyond each end, contacted under a Metal1 bar with a Via1 pad
    # in the middle
    gates = sorted({(each.left, each.right) for each in shapes_of(device_cell, GATPOLY)})
    poly = shapes_of(device_cell, GATPOLY)
    ends = (min(each.bottom for each in poly), max(each.top for each in poly))
    centres = [(a + b) / 2 for a, b in gates]
    pads = []
    for end, sign in zip(ends, (-1, 1)):
        bar = sorted((end, end + sign * 0.3))
        box(cell, GATPOLY, min(gates[0][0], centres[0] - 0.15), bar[0],
            max(gates[-1][1], centres[-1] + 0.15), bar[1])
        y = end + sign * 0.15
        for x in centres:
            box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(cell, METAL1, centres[0] - 0.13, y - 0.12, centres[-1] + 0.13, y + 0.12)
        pad_x = snap((strips[0] + strips[-1]) / 2)
        pad_y = y + sign * 0.05
        box(cell, METAL1, pad_x - 0.145, pad_y - 0.145, pad_x + 0.145, pad_y + 0.145)
        via_array(cell, VIA1, pad_x - 0.145, pad_y - 0.145, pad_x + 0.145, pad_y + 0.145)
        box(cell, METAL2, pad_x - 0.15, pad_y - 0.15, pad_x + 0.15, pad_y + 0.15)
        pads.append(pya.DPoint(pad_x, pad_y))

    # body ties along both sides, each with Metal2 over it
    active = [each for each in shapes_of(device_cell, ACTIV) if each.height() > finger - 0.01][0]
    ties = []
    for tie_left in (active.left - SWITCH_TIE_SPACE - TIE, active.right + SWITCH_TIE_SPACE):
        tie(cell, tie_left, 0.0, tie_left + TIE, finger)
        via_array(cell, VIA1, tie_left + 0.1, 0.25, tie_left + TIE - 0.1, finger - 0.25)
        strap = pya.DBox(tie_left + 0.1, 0.0, tie_left + TIE - 0.1, finger)
        box(cell, METAL2, strap.left, strap.bottom, strap.right, strap.top)
        ties.append(strap)
    return dict(cell=cell, finger=finger, fingers=fingers, width=active.width(),
                extent=pya.DBox(active.left - SWITCH_TIE_SPACE - TIE, ends[0] - 0.5,
                                active.right + SWITCH_TIE_SPACE + TIE, ends[1] + 0.5),
                active=active, pads=pads, ties=ties, nets=(drain, gate, source, body))


def mim_at(cell, device, left, bottom):
    """The kit's cmim with its MIM's lower left corner at (left, bottom), in a cell named after
    the device."""
    side = length(device, "w")
    if abs(length(device, "l") - side) > 1e-6 or side < 6.0:
        raise RuntimeError(f"{device.name}: the capacitor block draws squares of 6 um or more")
    if count(device, "m") != 1:
        raise RuntimeError(f"{device.name}: m={device.values['m']} is drawn only for a MOS")
    holder = layout.create_cell(device.name)
    pcell(holder, "cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"})
    insert(cell, holder, pya.DTrans(snap(left), snap(bottom)))
    return pya.DBox(snap(left), snap(bottom), snap(left) + side, snap(bottom) + side)


def stack(cell, rect, lowest, highest):
    """Via arrays over one box from a lower metal up to a higher one, TopMetal1 at most."""
    steps = [(METAL1, VIA1, METAL2, VIA, VIA_SPACE, 0.05),
             (METAL2, VIA2, METAL3, VIA, VIA_SPACE, 0.05),
             (METAL3, VIA3, METAL4, VIA, VIA_SPACE, 0.05),
             (METAL4, VIA4, METAL5, VIA, VIA_SPACE, 0.05),
             (METAL5, TOPVIA1, TOPMETAL1, TOPVIA1_SIZE, TOPVIA1_SIZE, 0.42)]
    layers = [step[0] for step in steps]
    end = [step[2] for step in steps].index(highest) + 1
    for below, via, metal, size, space, margin in steps[layers.index(lowest):end]:
        box(cell, below, rect.left, rect.bottom, rect.right, rect.top)
        box(cell, metal, rect.left, rect.bottom, rect.right, rect.top)
        via_array(cell, via, rect.left, rect.bottom, rect.right, rect.top, size, space, margin,
                  margin)


def pack_pulls(bits, rows, lengths):
    """Columns of pulls beside the bank: each bit's pull has its bank end inside its own row
    and runs up or down from there, clear of the others in its column."""
    columns = []
    placed = {}
    for bit in sorted(bits, key=lambda bit: -lengths[bit]):
        bottom, top_ = rows[bit]
        span = lengths[bit] + 2 * PULL_GAP
        choices = [(bottom, bottom + span, "up"), (top_ - span, top_, "down")]
        for index in range(len(columns) + 1):
            if index == len(columns):
                columns.append([])
            taken = columns[index]
            for low, high, way in choices:
                if all(high + PULL_GAP <= a or b + PULL_GAP <= low for a, b in taken):
                    taken.append((low, high))
                    placed[bit] = (index, low, high, way)
                    break
            if bit in placed:
                break
    return placed


def pair_ring(first, second):
    """The pair in one guard ring, the first left of x = 0 and the second its mirror image."""
    block = Block("pair_ring")
    emitters = []
    for each, mirror in ((first, False), (second, True)):
        bbox = each.bbox()
        if mirror:
            trans = pya.DTrans(pya.DTrans.M90, snap(BLOCK_GAP / 2 + bbox.right), -bbox.bottom)
        else:
            trans = pya.DTrans(snap(-BLOCK_GAP / 2 - bbox.right), -bbox.bottom)
        insert(block.cell, each.cell, trans)
        for net, px, py, width in each.pins:
            point = trans * pya.DPoint(px, py)
            block.pins.append((net, point.x, point.y, width))
        for text, tx, ty in each.texts:
            point = trans * pya.DPoint(tx, ty)
            block.texts.append((text, point.x, point.y))
        emitters.append(each.emitter.transformed(trans))

    # the emitters joined across the gap on Metal2 and Metal3, so that the pair's differential
    # current does not pass through the tail's wiring
    strap = pya.DBox(emitters[0].left, max(each.bottom for each in emitters),
                     emitters[1].right, min(each.top for each in emitters))
    for metal in (METAL2, METAL3):
        box(block.cell, metal, strap.left, strap.bottom, strap.right, strap.top)
    via_array(block.cell, VIA2, strap.left, strap.bottom, strap.right, strap.top)

    # the emitters leave by one wide column on the axis instead of one column each, the tail
    # capacitor's short way to the pair
    net = first.emitter_net
    block.pins = [pin for pin in block.pins if pin[0] != net]
    reach = min(abs(x) - width / 2 for _, x, _, width in block.pins) - TRACK_SPACE
    block.pin(net, 0.0, strap.bottom, 2 * snap(reach))
    guard(block, block.bbox().enlarged(1.0, 1.0))
    return block


def pair_row(device):
    """The pair in its ring on the axis, then the coupling capacitor, the buffer's follower and
    the base resistor each side, the right side the mirror image of the left. Above the devices
    the collectors and the followers' bases rise to TopMetal1 and the bases meet on two Metal3
    lines; every other column leaves upwards."""
    block = Block("pair_row")
    cell = block.cell
    built_here = {name: BUILDERS[device[name].model](device[name])
                  for name in ("XQ1", "XQ2", "XQB1", "XQB2", "XRB1", "XRB2")}
    ring_block = pair_ring(built_here["XQ1"], built_here["XQ2"])
    couple = length(device["XCC1"], "w")
    ring_box = ring_block.bbox()
    insert(cell, ring_block.cell, pya.DTrans(0.0, snap(-ring_box.bottom)))
    pins = [(net, x, y - ring_box.bottom, width) for net, x, y, width in ring_block.pins]
    block.texts = [(text, x, y - ring_box.bottom) for text, x, y in ring_block.texts]
    edge = ring_box.right + BLOCK_GAP
    couples = {}
    for side, name in ((-1, "XCC2"), (1, "XCC1")):
        left = -edge - MIM_PLATE - couple if side < 0 else edge + MIM_PLATE
        couples[name] = mim_at(cell, device[name], left, MIM_PLATE)
        plate = couples[name].enlarged(MIM_PLATE, MIM_PLATE)
        box(cell, METAL5, plate.left, plate.bottom, plate.right, plate.top)
    edge += 2 * MIM_PLATE + couple + BLOCK_GAP
    for names_ in (("XQB1", "XRB1"), ("XQB2", "XRB2")):
        side = -1 if names_[0] == "XQB1" else 1
        x = edge
        for name in names_:
            each = built_here[name]
            bbox = each.bbox()
            if side < 0:
                trans = pya.DTrans(snap(-x - bbox.right), snap(-bbox.bottom))
            else:
                trans = pya.DTrans(pya.DTrans.M90, snap(x + bbox.right), snap(-bbox.bottom))
            insert(cell, each.cell, trans)
            for net, px, py, width in each.pins:
                point = trans * pya.DPoint(px, py)
                pins.append((net, point.x, point.y, width))
            for text, tx, ty in each.texts:
                point = trans * pya.DPoint(tx, ty)
                block.texts.append((text, point.x, point.y))
            x += bbox.width() + BLOCK_GAP
            if name.startswith("XQB"):
                # the follower's own tie (LU.b)
                tie_left = -x if side < 0 else x - TIE
                tie(cell, tie_left, 0.0, tie_left + TIE, bbox.height())
                box(cell, METAL1, tie_left + 0.355, bbox.height() - 0.5, tie_left + 0.645,
                    bbox.height() - 0.2)
                via_array(cell, VIA1, tie_left + 0.355, bbox.height() - 0.5, tie_left + 0.645,
                          bbox.height() - 0.2)
                pins.append(("vss", tie_left + TIE / 2, bbox.height() - 0.5, COLUMN))
                x += TIE + BLOCK_GAP
        block.half = x
    devices_top = max([each.bbox().height() for each in built_here.values()] +
                      [ring_box.height()] +
                      [each.top + MIM_PLATE for each in couples.values()])

    # the collectors and the followers' bases up to TopMetal1, the bases on two lines
    stack_bottom = devices_top + 1.0
    base_lines = {"base1": stack_bottom + 3.0, "base2": stack_bottom + 4.2}
    ends = {"base1": [], "base2": []}
    for net, x, y, width in pins:
        if net in PLANES:
            box(cell, METAL2, x - width / 2, y, x + width / 2, stack_bottom + 1.6)
            half = max(width, 1.6) / 2
            stack(cell, pya.DBox(x - half, stack_bottom, x + half, stack_bottom + 1.6),
                  METAL2, TOPMETAL1)
        elif net in base_lines:
            line = base_lines[net]
            box(cell, METAL2, x - width / 2, y, x + width / 2, line + LINE)
            via_array(cell, VIA2, x - width / 2, line, x + width / 2, line + LINE)
            ends[net].append(x)
        else:
            block.pins.append((net, x, y, width))
    for name, net in (("XCC1", "base1"), ("XCC2", "base2")):
        mim = couples[name]
        x = mim.right - 1.0 if mim.center().x < 0 else mim.left + 1.0
        line = base_lines[net]
        box(cell, METAL5, x - 0.6, mim.top + MIM_PLATE - 0.1, x + 0.6, line + LINE)
        stack(cell, pya.DBox(x - 0.6, line - 0.35, x + 0.6, line + LINE + 0.35), METAL3, METAL5)
        ends[net].append(x)
    for net, line in base_lines.items():
        box(cell, METAL3, min(ends[net]) - 0.6, line, max(ends[net]) + 0.6, line + LINE)

    # la and lb on TopMetal1 over each side's devices and stacks
    block.top = base_lines["base2"] + 2.0
    for side in (-1, 1):
        left, right = sorted((side * TM1_EDGE, side * (block.half + 0.5)))
        box(cell, TOPMETAL1, left, 0.0, right, stack_bottom + 2.1)
    return block


def tank_block(names):
    """The tank as one block, its axis at x = 0: the pair row at its foot, turned upside down
    so that its columns leave downwards, the bank above it and the fixed capacitor at the top,
    where the feeds land on la's and lb's planes."""
    block = Block("tank")
    block.axis = 0.0
    cell = block.cell
    device = {name: by_name[name] for name in names}
    bank = {}
    for name in names:
        match = re.match(r"X(C[AB]|MSW|RB[DS])(\d+)(?:_\d+)?$", name)
        if match:
            bank.setdefault(int(match.group(2)), {}).setdefault(match.group(1), []).append(name)
    bits = sorted(bank)
    if bits != list(range(len(bits))) or len(bits) > len(BANK_ORDER):
        raise RuntimeError(f"the bank's bits are {bits}, not 0 to {len(BANK_ORDER) - 1}")
    for bit in bits:
        parts = bank[bit]
        if len(parts.get("CA", [])) != 2 ** bit or len(parts.get("CB", [])) != 2 ** bit or \
                len(parts.get("MSW", [])) != 1 or len(parts.get("RBD", [])) != 1 or \
                len(parts.get("RBS", [])) != 1:
            raise RuntimeError(f"bank bit {bit} is not 2^{bit} capacitors a side, a switch and "
                               f"two pulls")
    for name in ("XQ1", "XQ2", "XCC1", "XCC2", "XRB1", "XRB2", "XQB1", "XQB2", "XCF"):
        if name not in device:
            raise RuntimeError(f"the tank has no {name}")
    sides = {name: length(device[name], "w") for name in names if re.match(r"XC[AB]\d+_\d+$", name)}
    unit = max(sides.values())
    if max(sides.values()) - min(sides.values()) > 1e-6:
        raise RuntimeError("the bank's capacitors are not all one size")

    # the pair row upside down at the foot
    row = pair_row(device)
    insert(cell, row.cell, pya.DTrans(pya.DTrans.M0, 0.0, snap(row.top)))
    block.down_pins = [(net, x, snap(row.top) - y, width) for net, x, y, width in row.pins]
    block.texts = [(text, x, snap(row.top) - y) for text, x, y in row.texts]

    # bank rows above it, each with its capacitors a side over its switch
    order = [bit for bit in BANK_ORDER if bit in bits]
    pitch = unit + 2 * MIM_PLATE
    rows, switches, plates = {}, {}, {}
    y = snap(row.top) + BANK_ROW_GAP
    for bit in order:
        count_ = 2 ** bit
        across = 1 if count_ == 1 else 2
        up = count_ // across
        caps_width = across * unit + (across - 1) * 2 * MIM_PLATE
        plate = MIM_EDGE + caps_width + MIM_PLATE
        drawn = switch(device[bank[bit]["MSW"][0]], SWITCH_FINGER)
        caps_height = up * unit + (up - 1) * 2 * MIM_PLATE + 2 * MIM_PLATE
        height = snap(max(caps_height, drawn["extent"].width() + 0.4))
        rows[bit] = (y, y + height)
        plates[bit] = plate
        centre = y + height / 2

        # capacitors from the axis outwards, la's on the left
        first = centre - (up * unit + (up - 1) * 2 * MIM_PLATE) / 2
        for side, names_ in ((-1, bank[bit]["CA"]), (1, bank[bit]["CB"])):
            for index, name in enumerate(sorted(names_, key=natural)):
                column, row_ = index % across, index // across
                inner = MIM_EDGE + column * pitch
                left = -inner - unit if side < 0 else inner
                mim_at(cell, device[name], left, first + row_ * pitch)
            left, right = (-plate, -PLATE_EDGE) if side < 0 else (PLATE_EDGE, plate)
            box(cell, METAL5, left, y, right, y + height)

        # the switch turned so that its drains face la's side
        active = drawn["active"]
        trans = pya.DTrans(pya.DTrans.R90, snap(drawn["finger"] / 2),
                           snap(centre - active.center().x))
        insert(cell, drawn["cell"], trans)
        switches[bit] = dict(drawn, trans=trans)
        y += height + BANK_ROW_GAP

    # the fixed capacitor at the top: its MIM on la's side, its lower plate under lb's
    # TopMetal1 through a TopVia1 array
    fixed = length(device["XCF"], "w")
    mim = mim_at(cell, device["XCF"], -MIM_EDGE - fixed, y + MIM_PLATE)
    tab = pya.DBox(mim.right + 1.2, mim.bottom, max(mim.right + 1.2 + 6.0, TM1_EDGE + 6.0), mim.top)
    box(cell, METAL5, mim.left - MIM_PLATE, y, tab.right, mim.top + MIM_PLATE)
    via_array(cell, TOPVIA1, max(tab.left, TM1_EDGE), tab.bottom, tab.right, tab.top,
              TOPVIA1_SIZE, TOPVIA1_SIZE, 0.42, 0.42)
    top_edge = snap(mim.top + MIM_PLATE + 1.0)

    # edge lines on Metal3 beside the bank and the pair row, gates and ties on Metal2 to them;
    # each line leaves downwards, and vss upwards too, for the spiral's tie
    reach = max([plates[bit] for bit in bits] +
                [switches[bit]["finger"] / 2 + 1.2 for bit in bits] + [row.half])
    line_nets = ["vss"] + [f"b{bit}" for bit in bits] + [f"bb{bit}" for bit in bits]
    line_x = {net: reach + 1.0 + index * LINE_PITCH + LINE / 2
              for index, net in enumerate(line_nets)}
    pulls_x = reach + 1.0 + len(line_nets) * LINE_PITCH + 1.0
    lengths = {bit: length(device[bank[bit]["RBD"][0]], "l") + 1.2 for bit in bits}
    placed = pack_pulls(bits, rows, lengths)
    bottom_edge = min([0.0] + [low - 1.0 for _, low, _, _ in placed.values()])
    for side in (-1, 1):
        for net, x in line_x.items():
            left = side * x - LINE / 2
            box(cell, METAL3, left, bottom_edge, left + LINE, top_edge)
            via_array(cell, VIA2, left, bottom_edge + 0.1, left + LINE, bottom_edge + 0.6)
            box(cell, METAL2, left, bottom_edge, left + LINE, bottom_edge + 0.6)
            block.down_pins.append((net, side * x, bottom_edge + 0.6, LINE))
        x = side * line_x["vss"] - LINE / 2
        via_array(cell, VIA2, x, top_edge - 0.6, x + LINE, top_edge - 0.1)
        box(cell, METAL2, x, top_edge - 0.6, x + LINE, top_edge)
        block.pins.append(("vss", side * line_x["vss"], top_edge - 0.6, LINE))

        def jog(net, y, x_from):
            x = side * line_x[net]
            left, right = min(x_from, x - LINE / 2), max(x_from, x + LINE / 2)
            box(cell, METAL2, left, y - 0.15, right, y + 0.15)
            via_array(cell, VIA2, x - LINE / 2, y - 0.15, x + LINE / 2, y + 0.15, margin=0.05,
                      margin_y=0.05)

        for bit in bits:
            drawn = switches[bit]
            trans = drawn["trans"]
            for pad in drawn["pads"]:
                point = trans * pad
                if point.x * side > 0:
                    jog(f"b{bit}", point.y, point.x)
            for strap in drawn["ties"]:
                band = strap.transformed(trans)
                y = band.center().y
                box(cell, METAL2, -line_x["vss"], y - 0.15, line_x["vss"], y + 0.15)
                jog("vss", y, side * (band.right if side > 0 else -band.left))

            # the pull: its bank end to the row's Metal5 plate by a tongue, its other end to bb
            column, low, high, way = placed[bit]
            x = pulls_x + column * PULL_PITCH
            body = pya.DBox(x, low + PULL_GAP, x + 0.5, high - PULL_GAP)
            holder = layout.create_cell(bank[bit]["RBD" if side < 0 else "RBS"][0])
            pcell(holder, "rppd", {"w": "0.5u", "l": f"{lengths[bit] - 1.2:.3f}u"})
            place_x = x if side > 0 else -x - 0.5
            insert(cell, holder, pya.DTrans(snap(place_x), snap(body.bottom + 0.6)))
            ends_y = (body.bottom + 0.6 - 0.28, body.bottom + 0.6 + lengths[bit] - 1.2 + 0.28)
            bank_end, bias_end = (ends_y[0], ends_y[1]) if way == "up" else (ends_y[1], ends_y[0])
            centre_x = place_x + 0.25
            out = 1 if bank_end == ends_y[1] else -1
            pad = pya.DBox(centre_x - 0.25, bank_end + out * 0.1 - 0.25,
                           centre_x + 0.25, bank_end + out * 0.1 + 0.25)
            box(cell, METAL1, centre_x - 0.23, min(bank_end, pad.center().y),
                centre_x + 0.23, max(bank_end, pad.center().y))
            for via, metal in ((VIA1, METAL2), (VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)):
                box(cell, metal, pad.left, pad.bottom, pad.right, pad.top)
                box(cell, via, pad.center().x - 0.095, pad.center().y - 0.095,
                    pad.center().x + 0.095, pad.center().y + 0.095)
            box(cell, METAL1, pad.left, pad.bottom, pad.right, pad.top)
            left, right = sorted((side * plates[bit], centre_x))
            box(cell, METAL5, left, pad.bottom, right, pad.top)
            y = bias_end - out * 0.1
            box(cell, METAL1, centre_x - 0.23, min(bias_end, y), centre_x + 0.23, max(bias_end, y))
            box(cell, METAL1, centre_x - 0.145, y - 0.145, centre_x + 0.145, y + 0.145)
            box(cell, VIA1, centre_x - 0.095, y - 0.095, centre_x + 0.095, y + 0.095)
            jog(f"bb{bit}", y, centre_x + side * 0.15)

    # la and lb: TopMetal1 planes under TopMetal2 from the foot to the top edge, which the feeds
    # land on, as wide as the bank's plates so that no slit is needed (Slt.c)
    plane_reach = max(plates[bit] for bit in bits) + 0.5
    if plane_reach - TM2_EDGE > SLIT_FREE:
        raise RuntimeError(f"the bank is {plane_reach:.1f} um a side, too wide for a TopMetal2 "
                           f"plane without slits")
    for side in (-1, 1):
        tm1 = sorted((side * TM1_EDGE, side * plane_reach))
        tm2 = sorted((side * TM2_EDGE, side * plane_reach))
        box(cell, TOPMETAL1, tm1[0], 0.0, tm1[1], top_edge)
        box(cell, TOPMETAL2, tm2[0], 0.0, tm2[1], top_edge)
        via_array(cell, TOPVIA2, tm2[0], 0.0, tm2[1], top_edge, TOPVIA2_SIZE, 1.06, 0.5, 0.5)

    block.landing = top_edge
    block.plane = (TM1_EDGE, plane_reach)
    return block


# floorplan
ports, devices = read_subckt(netlist_path, TOP)
by_name = {device.name: device for device in devices}
unknown = [device.name for device in devices if device.model not in BUILDERS]
if unknown:
    raise RuntimeError(f"no layout for the models of {', '.join(unknown)}")

rows, placed = [], set()


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


for group, patterns in ROWS:
    names = []
    for pattern in patterns:
        found = [name for name in by_name if re.match(pattern, name) and name not in placed]
        names += sorted(found, key=natural)
        placed.update(names)
    rows.append((group, names))
rest = [device.name for device in devices if device.name not in placed]
if rest:
    rows.append(("rest", rest))


def wrap(names):
    """Rows no wider than MAX_ROW, in the given order."""
    found, current, width = [], [], 0.0
    for name in names:
        block_width = built[name].bbox().width() + BLOCK_GAP
        if current and width + block_width > MAX_ROW:
            found.append(current)
            current, width = [], 0.0
        current.append(name)
        width += block_width
    return found + ([current] if current else [])


def centred(names):
    """The row with the tail capacitor in its middle, under the pair's emitters, so that it
    holds the tail node still through little wiring."""
    if "XCT" not in names:
        return names
    rest = [name for name in names if name != "XCT"]
    tail = next(device.nets[0] for device in devices if device.name == "XCT")
    built["XCT"].anchor = next(x for net, x, _, _ in built["XCT"].pins if net == tail)
    widths = [built[name].bbox().width() + BLOCK_GAP for name in rest]
    half = (sum(widths) + built["XCT"].bbox().width()) / 2
    at = min(range(len(rest) + 1),
             key=lambda index: abs(sum(widths[:index]) + built["XCT"].bbox().width() / 2 - half))
    return rest[:at] + ["XCT"] + rest[at:]


tank_names = next(names for group, names in rows if group == "tank")
built = {device.name: BUILDERS[device.model](device) for device in devices
         if device.name not in tank_names}
floor = []
for group, names in rows:
    if not names:
        continue
    if group == "tank":
        tank = tank_block(names)
        floor.append([tank])
    else:
        floor += [[built[name] for name in centred(row)] for row in wrap(names)]


def place_row(blocks, y):
    """Blocks centred on x = 0 between two ptap strips, with their pins in top coordinates."""
    halos = [each.halo or each.bbox() for each in blocks]
    total = sum(halo.width() for halo in halos) + BLOCK_GAP * (len(blocks) - 1)
    x = snap(-total / 2)
    height = max(each.bbox().height() for each in blocks)
    devices_bottom = y + TIE + TIE_GAP + 1.0
    pins, texts = [], []
    if len(blocks) == 1 and blocks[0].axis is not None:
        x = snap(halos[0].left - blocks[0].axis)

    # a block with an anchor puts that point of it on the axis, and the row follows
    anchored = [(index, each) for index, each in enumerate(blocks) if each.anchor is not None]
    if anchored:
        index, each = anchored[0]
        before = sum(halo.width() + BLOCK_GAP for halo in halos[:index])
        x = snap(halos[index].left - before - each.anchor)
    start = x
    for each, halo in zip(blocks, halos):
        bbox = each.bbox()
        dx = snap(x - halo.left) if each.axis is None else snap(-each.axis)
        dy = snap(devices_bottom - bbox.bottom)
        top.insert(pya.DCellInstArray(each.cell.cell_index(), pya.DTrans(dx, dy)))
        each.offset = (dx, dy)
        pins += [(net, px + dx, py + dy, width) for net, px, py, width in each.pins]
        texts += [(text, tx + dx, ty + dy) for text, tx, ty in each.texts]
        x += halo.width() + BLOCK_GAP
    end = x - BLOCK_GAP
    left = snap(min(start, -end) - ROW_MARGIN)
    right = snap(max(end, -start) + 1.0)
    upper = devices_bottom + height + 1.0 + TIE_GAP
    tie(top, left, y, right, y + TIE)
    tie(top, left, upper, right, upper + TIE)
    tie_x = left + 0.6
    box(top, METAL1, tie_x - 0.145, y + 0.3, tie_x + 0.145, y + 0.7)
    box(top, VIA1, tie_x - 0.095, y + 0.405, tie_x + 0.095, y + 0.595)
    box(top, VIA1, tie_x - 0.095, upper + 0.405, tie_x + 0.095, upper + 0.595)
    pins.append(("vss", tie_x, y + 0.355, COLUMN))
    return pins, texts, upper + TIE, (left, right)


# a net that both rises and falls into one channel has a second track there, its key the
# net's name with this mark
FALLING = "^"


def base(key):
    """The net of a track key."""
    return key.rstrip(FALLING)


def check_columns(pins, tracks=None):
    """Columns of different nets must keep their spacing where they run side by side: over
    their whole height without tracks, or between each pin and its track with them. A pin is
    (track key, x, y, width), or with a fifth entry, the height its column reaches up to."""
    def span(pin):
        key, x, y, width = pin[:4]
        if tracks is None:
            return (-math.inf, math.inf)
        bottom, top_ = tracks[key]
        return (min(y, bottom), max(y, top_, pin[4] if len(pin) > 4 else top_))

    ordered = sorted(pins, key=lambda pin: pin[1] - pin[3] / 2)
    for i, pin in enumerate(ordered):
        key, x, _, width = pin[:4]
        low, high = span(pin)
        for other in ordered[i + 1:]:
            space = 0.24 if max(width, other[3]) > 0.39 else 0.21
            if other[1] - other[3] / 2 >= x + width / 2 + space:
                break
            other_low, other_high = span(other)
            if base(other[0]) != base(key) and other_low < high + space and \
                    low < other_high + space:
                raise RuntimeError(f"columns of {base(key)} at x = {x:.3f} and {base(other[0])} "
                                   f"at x = {other[1]:.3f} come too close")


def net_width(net):
    return WIDE_NETS.get(base(net), TRACK)


def channel_tracks(rising, falling, bottom):
    """The tracks of a channel from bottom up, as {key: (bottom, top)}, with the falling pins
    under their keys. Tracks that columns rise to lie below those that columns fall to, so
    that the two kinds never run side by side, and a net of both kinds has a track of each."""
    shared = {pin[0] for pin in rising} & {pin[0] for pin in falling}
    falling = [(net + FALLING if net in shared else net, x, y, width)
               for net, x, y, width in falling]
    keys = []
    for group in (rising, falling):
        keys += sorted({pin[0] for pin in group},
                       key=lambda key: min(p[1] for p in group if p[0] == key))
    tracks, cursor = {}, bottom
    for key in keys:
        tracks[key] = (cursor, cursor + net_width(key))
        cursor += net_width(key) + TRACK_SPACE
    return tracks, falling, cursor


def bridges(rising, falling, tracks):
    """Each net with two tracks joined by one of its rising columns carried up to its falling
    track, the one nearest a falling column of the net that no other column is in the way
    of. Returns the pins, bridges with their reach, and the nets that found none."""
    pins = list(rising) + list(falling)
    unbridged = []
    for key in sorted(key for key in tracks if key.endswith(FALLING)):
        net = base(key)
        drops = [pin for pin in falling if pin[0] == key]
        candidates = sorted((pin for pin in rising if pin[0] == net),
                            key=lambda pin: min(abs(pin[1] - drop[1]) for drop in drops))
        for candidate in candidates:
            trial = [pin for pin in pins if pin is not candidate]
            trial.append((*candidate, tracks[key][1]))
            try:
                check_columns(trial, tracks)
            except RuntimeError:
                continue
            pins = trial
            break
        else:
            unbridged.append(net)
    return pins, unbridged


# rows from the bottom, each with its channel of Metal3 tracks above it; a block that leaves
# downwards (the tank) takes tracks in the channel below it, which its columns reach down to
channels = []
y = 0.0
extent = [0.0, 0.0]
upwards = list(reversed(floor))
for index, blocks in enumerate(upwards):
    rising, texts, channel_bottom, (left, right) = place_row(blocks, y)
    for text, tx, ty in texts:
        top.shapes(layout.layer(*TEXT)).insert(pya.DText(text, tx, ty))
    above = upwards[index + 1] if index + 1 < len(upwards) else []
    falling = [pin for each in above for pin in each.down_pins]
    if falling and (len(above) != 1 or above[0].axis is None):
        raise RuntimeError("only a lone block on the axis can leave downwards")
    tracks, falling, cursor = channel_tracks(rising, falling, channel_bottom + TIE_GAP)
    y = cursor + 1.0

    # the falling pins where the block above will stand
    if falling:
        dy = snap(y + TIE + TIE_GAP + 1.0 - above[0].bbox().bottom)
        falling = [(key, x, py + dy, width) for key, x, py, width in falling]
    pins, unbridged = bridges(rising, falling, tracks)
    check_columns(pins, tracks)
    channels.append((pins, tracks, unbridged))
    extent = [min(extent[0], left, min(pin[1] - pin[3] / 2 for pin in pins)),
              max(extent[1], right, max(pin[1] + pin[3] / 2 for pin in pins))]


def spans_of(index, net):
    """The tracks of a net in one channel."""
    return [span for key, span in channels[index][1].items() if base(key) == net]


# Metal4 spines beside the rows, for ports, for nets of more than one channel and for nets
# whose two tracks in a channel found no bridge, each on the side where most of its columns
# lie, so that la and lb mirror each other
rows_of = {}
for index, (pins, tracks, unbridged) in enumerate(channels):
    for net in sorted({base(key) for key in tracks}):
        rows_of.setdefault(net, []).append(index)
spine_nets = [net for net in ports if net in rows_of]
spine_nets += sorted(net for net in rows_of if (len(rows_of[net]) > 1 or
                     any(net in channel_[2] for channel_ in channels)) and net not in spine_nets)
missing = [net for net in ports if net not in rows_of and net not in PLANES]
if missing:
    raise RuntimeError(f"ports {', '.join(missing)} reach no device")
spines = {}
edges = {-1: snap(extent[0] - 3.0), 1: snap(extent[1] + 3.0)}
for net in spine_nets:
    columns = [pin[1] for pins, tracks, _ in channels for pin in pins if base(pin[0]) == net]
    side = -1 if sum(columns) < 0 else 1
    width = max(SPINE, net_width(net))
    spines[net] = edges[side] + side * width / 2
    edges[side] += side * (width + SPINE_SPACE)


def landings(pins, key, bottom, top_):
    """The x spans where the columns of a track's net meet it, a column that rises past it to a
    higher track of the net included; columns less than 0.6 um apart are taken together so
    that their vias form one array."""
    spans = sorted((pin[1] - pin[3] / 2, pin[1] + pin[3] / 2) for pin in pins
                   if pin[0] == key or (len(pin) > 4 and base(pin[0]) == base(key)
                                        and pin[2] < bottom and pin[4] >= top_))
    merged = [list(spans[0])]
    for left, right in spans[1:]:
        if left < merged[-1][1] + 0.6:
            merged[-1][1] = max(merged[-1][1], right)
        else:
            merged.append([left, right])
    return merged


for pins, tracks, _ in channels:
    for pin in pins:
        key, x, y, width = pin[:4]
        reach = pin[4] if len(pin) > 4 else tracks[key][1]
        box(top, METAL2, x - width / 2, y, x + width / 2, reach)
    for key, (bottom, top_) in tracks.items():
        for left, right in landings(pins, key, bottom, top_):
            box(top, METAL2, left, bottom, right, top_)
            via_array(top, VIA2, left, bottom, right, top_)
    for key, (bottom, top_) in tracks.items():
        ends = [(pin[1] - pin[3] / 2, pin[1] + pin[3] / 2) for pin in pins
                if base(pin[0]) == base(key)]
        left = min(end[0] for end in ends) - 0.1
        right = max(end[1] for end in ends) + 0.1
        net = base(key)
        if net in spines:
            half = max(SPINE, net_width(net)) / 2
            left = min(left, spines[net] - half)
            right = max(right, spines[net] + half)
            via_array(top, VIA3, spines[net] - half, bottom, spines[net] + half, top_)
        box(top, METAL3, left, bottom, right, top_)

for net, x in spines.items():
    half = max(SPINE, net_width(net)) / 2
    spans = [span for index in rows_of[net] for span in spans_of(index, net)]
    bottom = min(span[0] for span in spans)
    top_ = max(span[1] for span in spans)
    box(top, METAL4, x - half, bottom, x + half, top_)
    if net in ports:
        top.shapes(layout.layer(*METAL4_TEXT)).insert(pya.DText(net, x, (bottom + top_) / 2))

# la and lb labelled in the top cell where the feeds land, on a piece of their plane
for side, net in ((-1, "la"), (1, "lb")):
    inner, outer = tank.plane
    x = side * (inner + outer) / 2
    y = tank.landing + tank.offset[1] - 1.0
    box(top, TOPMETAL1, x - 1.0, y - 0.5, x + 1.0, y + 0.5)
    top.shapes(layout.layer(*TOPMETAL1_TEXT)).insert(pya.DText(net, x, y))

options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(out_path, options)

if png_path:
    view = pya.LayoutView()
    view.load_layout(out_path)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, 1600, 1600)


# vco: the spiral above vco_core, joined by the feeds and the centre-tap line
SPIRAL_GAP = 2.0
TAP_WIDTH = 4.0
TIE_WIDTH = 1.6
FEED_OVERLAP = 2.0


def pin_box(cell, pin_layer, text_layer, name):
    """The pin box of the spiral's port name, from its label."""
    where = texts_of(cell, text_layer).get(name)
    if where is None:
        raise RuntimeError(f"the spiral has no {name} label")
    found = [each for each in shapes_of(cell, pin_layer) if each.contains(where)]
    if len(found) != 1:
        raise RuntimeError(f"the spiral's {name} label lies on {len(found)} pin boxes")
    return found[0]


def stack_up(cell, left, bottom, right, top_, lowest, highest):
    """Vias from Metal3 or Metal4 up to TopMetal1 or TopMetal2, over one box."""
    steps = [(METAL3, VIA3, METAL4, VIA, VIA_SPACE, 0.1),
             (METAL4, VIA4, METAL5, VIA, VIA_SPACE, 0.1),
             (METAL5, TOPVIA1, TOPMETAL1, TOPVIA1_SIZE, TOPVIA1_SIZE, 0.45),
             (TOPMETAL1, TOPVIA2, TOPMETAL2, TOPVIA2_SIZE, 1.06, 0.5)]
    layers = [step[0] for step in steps]
    end = [step[2] for step in steps].index(highest) + 1
    for below, via, metal, size, space, margin in steps[layers.index(lowest):end]:
        box(cell, below, left, bottom, right, top_)
        box(cell, metal, left, bottom, right, top_)
        via_array(cell, via, left, bottom, right, top_, size, space, margin, margin)


if spiral_path:
    source = pya.Layout()
    source.read(spiral_path)
    source_top = source.cell("spiral")
    if source_top is None:
        raise RuntimeError(f"{spiral_path} has no spiral cell")
    spiral_cell = layout.create_cell("spiral")
    spiral_cell.copy_tree(source_top)
    vco = layout.create_cell("vco")
    vco.insert(pya.DCellInstArray(top.cell_index(), pya.DTrans(0.0, 0.0)))

    # the spiral's lowest shape, its substrate tie, just clear of the core
    core = top.dbbox()
    y0 = snap(core.top + SPIRAL_GAP - spiral_cell.dbbox().bottom)
    vco.insert(pya.DCellInstArray(spiral_cell.cell_index(), pya.DTrans(0.0, y0)))
    pins = {name: pin_box(spiral_cell, TOPMETAL1_PIN, (126, 25), name).moved(0.0, y0)
            for name in ("la", "lb")}
    tap = pin_box(spiral_cell, TOPMETAL2_PIN, (134, 25), "lc").moved(0.0, y0)
    tie_at = texts_of(spiral_cell, (8, 25)).get("vss")
    if tie_at is None:
        raise RuntimeError("the spiral has no vss label")
    tie_box = next(each for each in shapes_of(spiral_cell, METAL1)
                   if each.contains(tie_at)).moved(0.0, y0)
    if abs(pins["la"].center().x + pins["lb"].center().x) > 1e-3:
        raise RuntimeError("the spiral's la and lb do not mirror about the axis")

    # vss on the highest channel, for the spiral's tie
    tracks_top = channels[-1][1]
    if "vss" not in tracks_top:
        raise RuntimeError("vss has no track in the highest channel")

    # the feeds, mirror images on TopMetal1, from the spiral's ports onto the tank's planes
    landing = tank.landing + tank.offset[1]
    inner, outer = tank.plane
    for net, pin in pins.items():
        span = sorted((abs(pin.left), abs(pin.right)))
        if span[0] < inner - 1e-6 or span[1] > outer + 1e-6 or (pin.center().x < 0) != (net == "la"):
            raise RuntimeError(f"the spiral's {net} port ({pin.left:.2f} to {pin.right:.2f}) does "
                               f"not lie over its plane ({inner:.2f} to {outer:.2f} from the axis)")
        box(vco, TOPMETAL1, pin.left, landing - FEED_OVERLAP, pin.right, pin.top)
    lengths = {net: pins[net].bottom - landing for net in pins}

    # centre tap to vdd: a TopMetal2 bar across both feeds, so that each sees the same crossing
    if "vdd" not in spines:
        raise RuntimeError("vdd has no spine to meet the centre tap")
    spine_x = spines["vdd"]
    half = max(SPINE, net_width("vdd")) / 2
    bar_bottom = snap(core.top + 0.5)
    bar_top = bar_bottom + TAP_WIDTH
    reach = abs(spine_x) + half
    box(vco, TOPMETAL2, -reach, bar_bottom, reach, bar_top)
    box(vco, TOPMETAL2, tap.left, bar_bottom, tap.right, tap.top)
    spine_top = max(span[1] for index in rows_of["vdd"] for span in spans_of(index, "vdd"))
    box(vco, METAL4, spine_x - half, spine_top - 1.0, spine_x + half, bar_top)
    stack_up(vco, spine_x - half, bar_bottom, spine_x + half, bar_top, METAL4, TOPMETAL2)

    # the spiral's tie to the core's vss track, on Metal4 between the feeds
    left, right = tie_box.center().x - TIE_WIDTH / 2, tie_box.center().x + TIE_WIDTH / 2
    bottom, top_ = tracks_top["vss"]
    box(vco, METAL3, left, bottom, right, top_)
    via_array(vco, VIA3, left, bottom, right, top_, margin=0.1, margin_y=0.1)
    box(vco, METAL4, left, bottom, right, tie_box.top)
    for via, metal in [(VIA3, METAL3), (VIA2, METAL2), (VIA1, METAL1)]:
        box(vco, metal, left, tie_box.bottom, right, tie_box.top)
        via_array(vco, via, left, tie_box.bottom, right, tie_box.top, margin=0.1, margin_y=0.1)

    # the ports of vco, labelled on their spines in the top cell
    for net in ports:
        if net in ("la", "lb"):
            continue
        half = max(SPINE, net_width(net)) / 2
        spans = [span for index in rows_of[net] for span in spans_of(index, net)]
        y = (min(span[0] for span in spans) + max(span[1] for span in spans)) / 2
        box(vco, METAL4, spines[net] - half, y - half, spines[net] + half, y + half)
        vco.shapes(layout.layer(*METAL4_TEXT)).insert(pya.DText(net, spines[net], y))

    options = pya.SaveLayoutOptions()
    options.select_cell(vco.cell_index())
    layout.write(vco_path, options)
    distance = pins["lb"].center().x - pins["la"].center().x
    with open(feeds_path, "w") as handle:
        handle.write(f"# feeds of vco as drawn by design/vco/layout.py\n"
                     f"layer = \"TopMetal1\"\n"
                     f"length_la_um = {lengths['la']:.3f}\n"
                     f"length_lb_um = {lengths['lb']:.3f}\n"
                     f"width_um = {pins['la'].width():.3f}\n"
                     f"distance_um = {distance:.3f}\n"
                     f"area_um2 = {vco.dbbox().width() * vco.dbbox().height():.0f}\n")
