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
MAX_ROW = 170.0

# The pair's collectors and emitters, the supplies and the tail carry milliamps.
WIDE_NETS = {"la": 3.0, "lb": 3.0, "tail": 3.0, "vdd": 3.0, "vss": 3.0}
PAIR = ("XQ1", "XQ2")

# rows from the top of the floorplan, each a list of instance name patterns
ROWS = [
    ("pair", [r"XRB1$", r"XCC1$", r"XQ1$", r"XQ2$", r"XCC2$", r"XRB2$"]),
    ("bank", [r"XC[AB]\d+_\d+$", r"XCF$", r"XMSW\d+$", r"XRB[DS]\d+$"]),
    ("buffer", [r"XQB\d$", r"XMB\d$", r"XMBR$", r"XRBR$", r"XMPB$"]),
    ("bank bias", [r"XMB[IJVN]\d+$"]),
    ("tail", [r"XMT\d+$", r"XMS\d+$", r"XCT$"]),
    ("bias", [r"XRD$", r"XMD$", r"XMDS$", r"XCVB$", r"XMSC$", r"XQR$", r"XMR$", r"XMH\d$",
              r"XMG\d$", r"XMI[PN]$",
              r"XMEN\w*$", r"XMN1$", r"XMP\d$", r"XMOFF$", r"XMO[RFS]$", r"XCOFF$"]),
]

# devices whose drains and sources are joined above them, not each taken to the channel: the
# bank's switches, whose inner nodes add to the tank's capacitance with the bank off, and the
# buffer's sinks, whose outputs would otherwise run beside vss columns
COMBS = [r"XMSW\d+$", r"XMB[12]$"]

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
    x0 = (left + right) / 2 - (across - 1) * (size + space_x) / 2
    y0 = (bottom + top_) / 2 - (up - 1) * (size + space) / 2
    for i in range(across):
        for j in range(up):
            x = snap(x0 + i * (size + space_x))
            y = snap(y0 + j * (size + space))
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
    pcell(block.cell, "cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"})
    width = 0.6

    # bottom plate through a Metal5 tab at the top left
    box(block.cell, METAL5, -0.6, side + 0.5, 0.6, side + 2.2)
    stack_pin(block, bottom_plate, 0.0, side + 1.6, width)

    # top plate through TopMetal1 and TopVia1 to a Metal5 island at the top right
    x = side - 1.21
    y = side + 2.45
    box(block.cell, TOPMETAL1, side - 2.2, side - 1.5, side - 0.22, side + 3.3)
    box(block.cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(block.cell, METAL5, x - 0.39, side + 1.9, x + 0.39, side + 3.0)
    stack_pin(block, top_plate, x, y, width)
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


def ring(name, inner):
    """Blocks side by side in one guard ring."""
    block = Block(name)
    x = 0.0
    for each in inner:
        bbox = each.bbox()
        offset = snap(x - bbox.left)
        block.cell.insert(pya.DCellInstArray(each.cell.cell_index(), pya.DTrans(offset, -bbox.bottom)))
        block.pins += [(net, px + offset, py - bbox.bottom, width) for net, px, py, width in each.pins]
        block.texts += [(text, tx + offset, ty - bbox.bottom) for text, tx, ty in each.texts]
        x += bbox.width() + BLOCK_GAP
    guard(block, block.bbox().enlarged(1.0, 1.0))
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


def bank_rows(names):
    """A row for each bit, highest first: side A's capacitors on the left, then the pull to bb,
    the switch and the other pull, and side B's capacitors mirrored on the right, so that the
    switch's nodes stay on one channel. The fixed capacitor joins the lowest bit's row."""
    bits = sorted({int(match.group(1)) for match in
                   (re.match(r"X(?:C[AB]|MSW|RB[DS])(\d+)", name) for name in names) if match},
                  reverse=True)
    placed_here = set()
    found = []
    for bit in bits:
        side_a = sorted((name for name in names if re.match(rf"XCA{bit}_\d+$", name)), key=natural)
        side_b = sorted((name for name in names if re.match(rf"XCB{bit}_\d+$", name)), key=natural)
        fixed = ["XCF"] if bit == bits[-1] else []
        middle = [name for name in (f"XRBD{bit}", f"XMSW{bit}", *fixed, f"XRBS{bit}")
                  if name in names]
        row = list(reversed(side_a)) + middle + side_b
        found.append(row)
        placed_here.update(row)
    if not bits and "XCF" in names:
        found.append(["XCF"])
        placed_here.add("XCF")
    rest = [name for name in names if name not in placed_here]
    if rest:
        raise RuntimeError(f"no bank row for {', '.join(rest)}")
    return found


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


built = {device.name: BUILDERS[device.model](device) for device in devices}
floor = []
for group, names in rows:
    if not names:
        continue
    if group == "pair":
        pair = [name for name in names if name in PAIR]
        if len(pair) != 2:
            raise RuntimeError(f"the pair {' and '.join(PAIR)} is not in the schematic")
        guarded = ring("pair_ring", [built[name] for name in pair])
        left = [name for name in names if name not in pair][:len(names) // 2 - 1]
        right = [name for name in names if name not in pair and name not in left]
        floor.append([built[name] for name in left] + [guarded] + [built[name] for name in right])
    elif group == "bank":
        floor += [[built[name] for name in row] for row in bank_rows(names)]
    else:
        floor += [[built[name] for name in row] for row in wrap(names)]


def place_row(blocks, y):
    """Blocks centred on x = 0 between two ptap strips, with their pins in top coordinates."""
    halos = [each.halo or each.bbox() for each in blocks]
    total = sum(halo.width() for halo in halos) + BLOCK_GAP * (len(blocks) - 1)
    x = snap(-total / 2)
    height = max(each.bbox().height() for each in blocks)
    devices_bottom = y + TIE + TIE_GAP + 1.0
    pins, texts = [], []
    for each, halo in zip(blocks, halos):
        bbox = each.bbox()
        dx = snap(x - halo.left)
        dy = snap(devices_bottom - bbox.bottom)
        top.insert(pya.DCellInstArray(each.cell.cell_index(), pya.DTrans(dx, dy)))
        pins += [(net, px + dx, py + dy, width) for net, px, py, width in each.pins]
        texts += [(text, tx + dx, ty + dy) for text, tx, ty in each.texts]
        x += halo.width() + BLOCK_GAP
    left = snap(-total / 2 - ROW_MARGIN)
    right = snap(total / 2 + 1.0)
    upper = devices_bottom + height + 1.0 + TIE_GAP
    tie(top, left, y, right, y + TIE)
    tie(top, left, upper, right, upper + TIE)
    tie_x = left + 0.6
    box(top, METAL1, tie_x - 0.145, y + 0.3, tie_x + 0.145, y + 0.7)
    box(top, VIA1, tie_x - 0.095, y + 0.405, tie_x + 0.095, y + 0.595)
    box(top, VIA1, tie_x - 0.095, upper + 0.405, tie_x + 0.095, upper + 0.595)
    pins.append(("vss", tie_x, y + 0.355, COLUMN))
    return pins, texts, upper + TIE, (left, right)


def check_columns(pins):
    ordered = sorted(pins, key=lambda pin: pin[1] - pin[3] / 2)
    for i, (net, x, y, width) in enumerate(ordered):
        for other, ox, oy, owidth in ordered[i + 1:]:
            space = 0.24 if max(width, owidth) > 0.39 else 0.21
            if ox - owidth / 2 >= x + width / 2 + space:
                break
            if other != net:
                raise RuntimeError(f"columns of {net} at x = {x:.3f} and {other} at x = {ox:.3f} "
                                   f"come too close")


def net_width(net):
    return WIDE_NETS.get(net, TRACK)


# rows from the bottom, each with its channel of Metal3 tracks above it
channels = []
y = 0.0
extent = [0.0, 0.0]
for blocks in reversed(floor):
    pins, texts, channel_bottom, (left, right) = place_row(blocks, y)
    check_columns(pins)
    for text, tx, ty in texts:
        top.shapes(layout.layer(*TEXT)).insert(pya.DText(text, tx, ty))
    nets = sorted({pin[0] for pin in pins}, key=lambda net: min(p[1] for p in pins if p[0] == net))
    tracks = {}
    cursor = channel_bottom + TIE_GAP
    for net in nets:
        tracks[net] = (cursor, cursor + net_width(net))
        cursor += net_width(net) + TRACK_SPACE
    channels.append((pins, tracks))
    extent = [min(extent[0], left, min(pin[1] - pin[3] / 2 for pin in pins)),
              max(extent[1], right, max(pin[1] + pin[3] / 2 for pin in pins))]
    y = cursor + 1.0

# Metal4 spines beside the rows, for ports and for nets of more than one channel, each on the
# side where most of its columns lie, so that la and lb mirror each other
rows_of = {}
for index, (pins, tracks) in enumerate(channels):
    for net in tracks:
        rows_of.setdefault(net, []).append(index)
spine_nets = [net for net in ports if net in rows_of]
spine_nets += sorted(net for net in rows_of if len(rows_of[net]) > 1 and net not in spine_nets)
missing = [net for net in ports if net not in rows_of]
if missing:
    raise RuntimeError(f"ports {', '.join(missing)} reach no device")
spines = {}
edges = {-1: snap(extent[0] - 3.0), 1: snap(extent[1] + 3.0)}
for net in spine_nets:
    columns = [pin[1] for pins, tracks in channels for pin in pins if pin[0] == net]
    side = -1 if sum(columns) < 0 else 1
    width = max(SPINE, net_width(net))
    spines[net] = edges[side] + side * width / 2
    edges[side] += side * (width + SPINE_SPACE)

def landings(pins, net):
    """The x spans where the columns of a net meet its track, columns less than 0.6 um apart
    taken together so that their vias form one array."""
    spans = sorted((x - width / 2, x + width / 2) for each, x, y, width in pins if each == net)
    merged = [list(spans[0])]
    for left, right in spans[1:]:
        if left < merged[-1][1] + 0.6:
            merged[-1][1] = max(merged[-1][1], right)
        else:
            merged.append([left, right])
    return merged


for pins, tracks in channels:
    for net, x, y, width in pins:
        box(top, METAL2, x - width / 2, y, x + width / 2, tracks[net][1])
    for net, (bottom, top_) in tracks.items():
        for left, right in landings(pins, net):
            box(top, METAL2, left, bottom, right, top_)
            via_array(top, VIA2, left, bottom, right, top_)
    for net, (bottom, top_) in tracks.items():
        xs = [pin[1] for pin in pins if pin[0] == net]
        widths = [pin[3] for pin in pins if pin[0] == net]
        left = min(x - w / 2 for x, w in zip(xs, widths)) - 0.1
        right = max(x + w / 2 for x, w in zip(xs, widths)) + 0.1
        if net in spines:
            half = max(SPINE, net_width(net)) / 2
            left = min(left, spines[net] - half)
            right = max(right, spines[net] + half)
            via_array(top, VIA3, spines[net] - half, bottom, spines[net] + half, top_)
        box(top, METAL3, left, bottom, right, top_)

for net, x in spines.items():
    half = max(SPINE, net_width(net)) / 2
    spans = [channels[index][1][net] for index in rows_of[net]]
    bottom = min(span[0] for span in spans)
    top_ = max(span[1] for span in spans)
    box(top, METAL4, x - half, bottom, x + half, top_)
    if net in ports:
        top.shapes(layout.layer(*METAL4_TEXT)).insert(pya.DText(net, x, (bottom + top_) / 2))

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
TOPVIA1_SIZE = 0.42
TOPVIA2_SIZE = 0.9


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

    # la, lb and vss on the highest channel
    tracks_top = channels[-1][1]
    for net in ("la", "lb", "vss"):
        if net not in tracks_top:
            raise RuntimeError(f"{net} has no track in the highest channel")

    # the feeds, mirror images on TopMetal1, down to the lower of the two tracks
    feed_bottom = min(tracks_top["la"][0], tracks_top["lb"][0])
    feed_top = pins["la"].bottom
    for net, pin in pins.items():
        bottom, top_ = tracks_top[net]
        stack_up(vco, pin.left, bottom, pin.right, top_, METAL3, TOPMETAL1)
        box(vco, TOPMETAL1, pin.left, feed_bottom, pin.right, pin.top)
    lengths = {net: feed_top - sum(tracks_top[net]) / 2 for net in pins}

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
    spine_top = max(channels[index][1]["vdd"][1] for index in rows_of["vdd"])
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
        spans = [channels[index][1][net] for index in rows_of[net]]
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
