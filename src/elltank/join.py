"""The extracted netlist of vco, joined from the extracted core, the spiral's model and the feeds."""

import re
import tomllib
from collections import defaultdict
from pathlib import Path

from . import rcmesh, spiral

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
FEED_NODES = ("tank_a", "tank_b")

# nets whose wiring resistance the benches see, each with the current it carries; every
# other net of an RC extraction becomes one node
KEPT_NETS = {
    "la": "the tank's current",
    "lb": "the tank's current",
    "bd0": "the tank's current through bank bit 0",
    "bd1": "the tank's current through bank bit 1",
    "bd2": "the tank's current through bank bit 2",
    "bd3": "the tank's current through bank bit 3",
    "bs0": "the tank's current through bank bit 0",
    "bs1": "the tank's current through bank bit 1",
    "bs2": "the tank's current through bank bit 2",
    "bs3": "the tank's current through bank bit 3",
    "b0": "the off switch's gate current; as one node it put code 0 2.3 MHz high at slow_hot",
    "b1": "the off switch's gate current",
    "b2": "the off switch's gate current",
    "b3": "the off switch's gate current",
    "base1": "the feedback current from lb",
    "base2": "the feedback current from la",
    "tail": "the tail's current",
    "st2": "the tail's current through segment 2",
    "st3": "the tail's current through segment 3",
    "ng": "the tail gates' drive",
    "vss": "the tail's return; as one node it overstates slow_hot's swing by about 18 %",
    "outp": "the buffer's current",
    "outn": "the buffer's current",
}


class JoinError(ValueError):
    pass


def _number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    if not match or match.group(2).lower() not in scale:
        raise JoinError(f"cannot read the value {text}")
    return float(match.group(1)) * scale[match.group(2).lower()]


def read_subckt(path, name):
    """Ports and instance lines of one subcircuit, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise JoinError(f"cannot read {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    if ports is None:
        raise JoinError(f"{path} has no subcircuit {name}")
    raise JoinError(f"{path}: subcircuit {name} has no .ends")


def _instance(line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    values = dict(word.split("=", 1) for word in words if "=" in word)
    return positional[0], positional[1:-1], positional[-1], values


def _mos_key(model, nets, length):
    drain, gate, source, bulk = nets
    return model.lower(), min(drain, source), gate, max(drain, source), bulk, round(length * 1e9)


def schematic_names(path):
    """The schematic's name of each MOS of vco_core, by model, nets and length."""
    _, body = read_subckt(path, "vco_core")
    names = {}
    for line in body:
        if line[0] not in "Xx":
            continue
        name, nets, model, values = _instance(line)
        if model.lower() in MOS_MODELS:
            names[_mos_key(model, nets, _number(values.get("l", "0")))] = name
    return names


def merge_fingers(body, names=None):
    """MOS fingers in parallel, with the same nets, length and model, as one instance each.

    Drain and source are exchanged where a finger is drawn the other way round, with their
    areas and perimeters. The widths, areas and perimeters add up and ng counts the fingers.
    A merged instance takes the schematic's name where names holds one, so that benches can
    probe it. Returns the new lines and the device counts before and after.
    """
    names = names or {}
    groups, order, others = defaultdict(list), [], []
    devices = 0
    for line in body:
        if line[0] not in "Xx":
            others.append(line)
            continue
        devices += 1
        name, nets, model, values = _instance(line)
        if model.lower() not in MOS_MODELS:
            others.append(line)
            continue
        if len(nets) != 4:
            raise JoinError(f"{name}: a MOS needs four nets, not {len(nets)}")
        drain, gate, source, bulk = nets
        values = {key.lower(): value for key, value in values.items()}
        if drain > source:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                values[first], values[second] = values.get(second, "0"), values.get(first, "0")
        rest = tuple(sorted((key, value) for key, value in values.items()
                            if key not in SUMMED + ("ng", "m")))
        key = (model, drain, gate, source, bulk, rest)
        if key not in groups:
            order.append(key)
        groups[key].append((name, values))

    merged, named = [], set()
    for key in order:
        model, drain, gate, source, bulk, rest = key
        fingers = groups[key]
        totals = {name: 0.0 for name in SUMMED}
        count = 0
        for name, values in fingers:
            copies = int(_number(values.get("m", "1")))
            fingers_each = int(_number(values.get("ng", "1")))
            if copies < 1 or fingers_each < 1:
                raise JoinError(f"{name}: m and ng must be at least 1")
            for each in SUMMED:
                totals[each] += _number(values.get(each, "0")) * copies
            count += fingers_each * copies
        if not totals["w"] > 0:
            raise JoinError(f"{fingers[0][0]}: no width")
        length = _number(dict(rest).get("l", "0"))
        # fingers left on separate pieces stay apart, and only the first takes the name
        nets = [rcmesh.net_of(node) for node in (drain, gate, source, bulk)]
        name = names.get(_mos_key(model, nets, length), fingers[0][0])
        if name in named:
            name = fingers[0][0]
        named.add(name)
        words = [name, drain, gate, source, bulk, model,
                 f"w={totals['w']:.6g}", *(f"{name}={value}" for name, value in rest),
                 f"ng={count}",
                 *(f"{name}={totals[name]:.6g}" for name in SUMMED[1:])]
        merged.append(" ".join(words))
    others_devices = sum(1 for line in others if line[0] in "Xx")
    return merged + others, devices, len(merged) + others_devices


def capacitors(core_path):
    """(first net, second net, F) of every capacitor of the extracted vco_core, each end taken
    to its net where an RC extraction put it on a piece of the net."""
    _, body = read_subckt(core_path, "vco_core")
    found = []
    for line in body:
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise JoinError(f"{core_path}: cannot read the capacitor {words[0]}")
        found.append((rcmesh.net_of(words[1]), rcmesh.net_of(words[2]), _number(words[3])))
    return found


def tank_wiring(core_path):
    """Differential wiring capacitance between la and lb, F.

    Every net but la and lb counts as ground, the bank's inner nodes too, so the figure errs
    high: the coupling across, plus the two capacitances to ground in series.
    """
    across, to_ground = 0.0, {"la": 0.0, "lb": 0.0}
    for first, second, value in capacitors(core_path):
        nets = {first, second}
        if nets == {"la", "lb"}:
            across += value
        else:
            for net in nets & {"la", "lb"}:
                to_ground[net] += value
    if not all(to_ground.values()):
        empty = [net for net, value in to_ground.items() if not value]
        raise JoinError(f"{core_path}: no wiring capacitance on {' and '.join(empty)}")
    first, second = to_ground["la"], to_ground["lb"]
    return across + first * second / (first + second)


def bank_wiring(core_path):
    """Wiring capacitance of one bank unit, F: (across, to ground).

    across is the capacitance between bd and bs, and to ground the mean of the rest on bd and
    on bs, each summed over the bits and divided by the units (bit k holds 2^k). The couplings
    to la and lb count as ground, which errs high."""
    across, to_ground = {}, {}
    for first, second, value in capacitors(core_path):
        inner = [(match.group(1), int(match.group(2))) for match in
                 (re.fullmatch(r"b([ds])(\d+)", net) for net in (first, second)) if match]
        if len(inner) == 2 and {side for side, _ in inner} == {"d", "s"} and \
                inner[0][1] == inner[1][1]:
            across[inner[0][1]] = across.get(inner[0][1], 0.0) + value
        else:
            for _, bit in inner:
                to_ground[bit] = to_ground.get(bit, 0.0) + value / 2
    bits = sorted(set(across) | set(to_ground))
    if not bits:
        raise JoinError(f"{core_path}: no wiring capacitance on the bank's inner nodes")
    missing = [bit for bit in range(bits[-1] + 1) if not (across.get(bit) and to_ground.get(bit))]
    if missing:
        raise JoinError(f"{core_path}: no wiring capacitance on bd or bs of bit "
                        f"{', '.join(str(bit) for bit in missing)}")
    units = sum(2 ** bit for bit in bits)
    return sum(across.values()) / units, sum(to_ground.values()) / units


def read_feeds(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise JoinError(f"cannot read the feeds of {path}: {error}") from None
    try:
        lengths = data["length_la_um"], data["length_lb_um"]
        return spiral.FeedLines(sum(lengths) / 2, data["width_um"], data["distance_um"],
                                data.get("layer", "TopMetal1")), lengths
    except (KeyError, TypeError) as error:
        raise JoinError(f"{path}: the feeds need length_la_um, length_lb_um, width_um and "
                        f"distance_um ({error})") from None


def _nets(words):
    """Indices of the net words of an element line."""
    if words[0][0] in "Xx":
        positional = [index for index, word in enumerate(words) if "=" not in word]
        return positional[1:-1]
    return [1, 2]


def _within(line, instance, ports, rename=None):
    """An element of a subcircuit instance, flattened: its nets as instance_net and its name
    as instance.name, the names that a bench's probes of the schematic reach."""
    words = line.split()
    rename = rename or {}
    for index in _nets(words):
        net = words[index]
        if net in rename:
            words[index] = rename[net]
        elif net not in ports and net != "0":
            words[index] = f"{instance}_{net}"
    if words[0][0] in "Xx":
        words[0] = f"{instance}.{words[0].lower()}"
    else:
        words[0] = f"{words[0]}_{instance}"
    return " ".join(words)


def join(core_path, spiral_path, feeds_path, stack, ports, header, schematic=None, kept=None):
    """The netlist of vco as text, and the device counts of the core before and after merging.

    The core and the spiral take the instance names XCORE and XL of vco's schematic. kept None
    takes the core as it is; a list of nets (KEPT_NETS) reduces an RC extraction of the core to
    the resistance of those nets, rcmesh.EVERY_NET keeps every net's resistance with the fingers
    lumped, and rcmesh.ALL_NETS keeps it with every finger on its own."""
    core_ports, core_body = read_subckt(core_path, "vco_core")
    if core_ports[:2] != ["la", "lb"]:
        raise JoinError(f"{core_path}: vco_core must begin with la and lb, not "
                        f"{' '.join(core_ports[:2])}")
    missing = [port for port in ports if port not in core_ports]
    if missing:
        raise JoinError(f"{core_path}: vco_core has no port {', '.join(missing)}")
    spiral_ports, spiral_body = read_subckt(spiral_path, "spiral")
    if sorted(spiral_ports) != ["la", "lb", "lc", "vss"]:
        raise JoinError(f"{spiral_path}: the spiral's ports are {' '.join(spiral_ports)}")
    feed, lengths = read_feeds(feeds_path)
    loop, resistance, capacitance = spiral.feed_lines(feed, stack)

    core_nets = {word for line in core_body for word in line.split()[1:] if "=" not in word}
    taken = [name for name in FEED_NODES if name in core_nets]
    if taken:
        raise JoinError(f"{core_path}: the core already uses the net {', '.join(taken)}")
    notes = []
    if kept is not None:
        reduction = rcmesh.reduce(core_body, kept)
        core_body = reduction.lines
        nets = "the nets " + " ".join(kept)
        if kept == rcmesh.ALL_NETS:
            nets = "every net, every finger on its own"
        elif kept == rcmesh.EVERY_NET:
            nets = "every net, the fingers lumped"
        notes.append(f"* vco_core: {reduction.resistors[0]} resistors on {reduction.nodes[0]} "
                     f"nodes reduced to {reduction.resistors[1]} on {reduction.nodes[1]}, with "
                     f"the resistance of {nets}")
    names = schematic_names(schematic) if schematic else {}
    merged, before, after = merge_fingers(core_body, names)
    core_lines = [_within(line, "xcore", core_ports) for line in merged]

    # the spiral's nets: its ports onto the feeds and vdd, its own nodes kept apart
    rename = {"la": "tank_a", "lb": "tank_b", "lc": "vdd", "vss": "vss"}
    spiral_lines, inductors = [], 0
    for line in spiral_body:
        flat = _within(line, "xl", (), rename)
        if line[0] in "Xx" and _instance(line)[2] == "inductor3":
            flat += f" lfeed={loop:.6g}"
            inductors += 1
        spiral_lines.append(flat)
    if inductors != 1:
        raise JoinError(f"{spiral_path}: the spiral holds {inductors} inductor3 instances, not one")

    lines = [f"* {header}",
             f"* vco: vco_core as extracted, {before} devices merged to {after}, the spiral's "
             "model and the feeds",
             *notes,
             f".subckt vco {' '.join(ports)}",
             "* vco_core",
             *core_lines,
             "* feeds: each lead's series R and its capacitance to the substrate at both ends; "
             "the loop inductance is the spiral model's lfeed, which models the drawn wire like "
             "the rest of the spiral's model",
             f"* {feed.layer}, {lengths[0]:.2f} and {lengths[1]:.2f} um long, {feed.width:g} um "
             f"wide, centres {feed.distance:g} um apart: loop {loop * 1e12:.2f} pH",
             f"Rfeeda la tank_a {resistance:.6g}",
             f"Cfeeda1 la vss {capacitance / 2:.6g}",
             f"Cfeeda2 tank_a vss {capacitance / 2:.6g}",
             f"Rfeedb lb tank_b {resistance:.6g}",
             f"Cfeedb1 lb vss {capacitance / 2:.6g}",
             f"Cfeedb2 tank_b vss {capacitance / 2:.6g}",
             "* spiral: the inductor3 instance and its shunt branches",
             *spiral_lines,
             ".ends vco", ""]
    return "\n".join(lines), before, after
