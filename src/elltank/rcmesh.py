"""vco_core's resistive extraction, reduced to the nodes that the benches need."""

import heapq
import math
import re
from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

from . import join

ALL_NETS = "all"
EVERY_NET = "every"
CMIM_F_PER_M2 = 1.5e-3

# the design target of each side's weighted series resistance
SERIES_TARGET_OHM = 0.1

_TERMINALS = {"npn13g2": 4, "cap_cmim": 2, "rppd": 3, "rsil": 3, "rhigh": 3}

# terminals that carry only junction current: a MOS's bulk, an npn13G2's substrate and a
# resistor's body
_QUIET = {"npn13g2": 3, "rppd": 2, "rsil": 2, "rhigh": 2, "sg13_lv_nmos": 3, "sg13_lv_pmos": 3,
          "sg13_hv_nmos": 3, "sg13_hv_pmos": 3}
_BANK = re.compile(r"b([ds])(\d+)")
_SIDES = {"a": ("la", "lb", "bd", "base2"), "b": ("lb", "la", "bs", "base1")}


def net_of(node):
    """The net of a node: Magic names a net's other pieces NET__SOMETHING."""
    return node.split("__", 1)[0]


@dataclass
class Device:
    name: str
    model: str
    words: list
    indices: list
    values: dict

    @property
    def nodes(self):
        return [self.words[index] for index in self.indices]

    def line(self, node):
        words = list(self.words)
        for index in self.indices:
            words[index] = node(words[index])
        return " ".join(words)


@dataclass
class Netlist:
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    devices: list = field(default_factory=list)

    def nodes(self):
        found = set()
        for _, first, second, _ in self.resistors + self.capacitors:
            found.update((first, second))
        for device in self.devices:
            found.update(device.nodes)
        found.discard("0")
        return found


@dataclass
class Reduction:
    """The reduced body and the (before, after) counts of resistors, nodes and devices."""
    lines: list
    resistors: tuple
    nodes: tuple
    devices: tuple


@dataclass
class Side:
    """Weighted series resistance of one side of the tank, ohm, with each mesh's part."""
    side: str
    total: float
    parts: dict
    capacitance: float


def _value(name, text):
    try:
        value = join._number(text)
    except join.JoinError:
        raise join.JoinError(f"{name}: cannot read the value {text}") from None
    if not math.isfinite(value):
        raise join.JoinError(f"{name}: the value {text} is not finite")
    return value


def _terminals(model):
    if model in join.MOS_MODELS:
        return 4
    return _TERMINALS.get(model)


def parse(body):
    """Resistors and capacitors as (name, node, node, value), and the other elements as
    devices; a resistor to the ground node 0 counts as a device."""
    netlist = Netlist()
    for line in body:
        words = line.split()
        name, kind = words[0], words[0][0].upper()
        if kind in "RC":
            if len(words) != 4:
                raise join.JoinError(f"{name}: needs two nodes and a value, not '{line}'")
            value = _value(name, words[3])
            if kind == "R" and not value > 0:
                raise join.JoinError(f"{name}: resistance {words[3]} is not positive")
            if kind == "C" and value < 0:
                raise join.JoinError(f"{name}: capacitance {words[3]} is negative")
            if kind == "R" and "0" in words[1:3]:
                netlist.devices.append(Device(name, "", words, [1, 2], {}))
            elif kind == "R":
                netlist.resistors.append((name, words[1], words[2], value))
            else:
                netlist.capacitors.append((name, words[1], words[2], value))
        elif kind == "X":
            positional = [word for word in words if "=" not in word]
            model = positional[-1].lower() if len(positional) > 1 else ""
            needed = _terminals(model)
            if needed is None:
                raise join.JoinError(f"{name}: unknown device model '{model}', so its "
                                     "terminals cannot be told from its parameters")
            indices = join._nets(words)
            if len(indices) != needed:
                raise join.JoinError(f"{name}: {model} has {needed} terminals, the line "
                                     f"gives {len(indices)}")
            values = {key.lower(): value for key, value in
                      (word.split("=", 1) for word in words if "=" in word)}
            netlist.devices.append(Device(name, model, words, indices, values))
        else:
            raise join.JoinError(f"{name}: cannot reduce an element of this kind: '{line}'")
    for name, first, second, _ in netlist.resistors:
        if net_of(first) != net_of(second):
            raise join.JoinError(f"{name} joins {first} of net {net_of(first)} to {second} of "
                                 f"net {net_of(second)}; a resistor must lie inside one net")
    return netlist


def _kept_nets(kept, netlist):
    nodes = netlist.nodes()
    nets = {net_of(node) for node in nodes}
    if isinstance(kept, str):
        raise join.JoinError(f"kept nets must be a list of names, '{ALL_NETS}' or "
                             f"'{EVERY_NET}', not '{kept}'")
    by_case = defaultdict(set)
    for net in nets:
        by_case[net.lower()].add(net)
    seen = {}
    for name in kept:
        if "__" in name:
            raise join.JoinError(f"kept net {name} names a piece of net {net_of(name)}, not a net")
        if name == "0":
            raise join.JoinError("the ground node 0 cannot be a kept net")
        if name.lower() in seen:
            raise join.JoinError(f"kept nets {seen[name.lower()]} and {name} are one net, "
                                 "named twice (SPICE ignores case)")
        seen[name.lower()] = name
        spellings = by_case[name.lower()]
        if name not in nets:
            also = f" (the netlist has {', '.join(sorted(spellings))})" if spellings else ""
            raise join.JoinError(f"kept net {name} is not in the netlist{also}")
        if len(spellings) > 1:
            raise join.JoinError(f"kept net {name} is also spelled "
                                 f"{', '.join(sorted(spellings - {name}))} in the netlist, "
                                 "which SPICE would join to it")
    missing = [name for name in kept if name not in nodes]
    if missing:
        raise join.JoinError(f"kept net {', '.join(missing)} has pieces but no node of its "
                             "own name, which the benches probe")
    return set(kept)


class _Union:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while node != root:
            self.parent[node], node = root, self.parent.get(node, node)
        return root

    def join(self, first, second):
        self.parent.setdefault(first, first)
        self.parent.setdefault(second, second)
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


def _lump(netlist, kept):
    """Each MOS's finger terminals on kept nets joined, as node -> joined node."""
    groups = defaultdict(list)
    for device in netlist.devices:
        if device.model not in join.MOS_MODELS:
            continue
        drain, gate, source, bulk = device.nodes
        if net_of(drain) > net_of(source):
            drain, source = source, drain
        rest = tuple(sorted((key, value) for key, value in device.values.items()
                            if key not in join.SUMMED + ("ng", "m")))
        key = (device.model, net_of(drain), net_of(gate), net_of(source), net_of(bulk), rest)
        groups[key].append((drain, gate, source, bulk))

    union = _Union()
    for key, fingers in groups.items():
        positions = [[0], [1], [2], [3]]
        if key[1] == key[3]:
            positions = [[0, 2], [1], [3]]
        for position in positions:
            nodes = [finger[index] for finger in fingers for index in position]
            if net_of(nodes[0]) in kept:
                for node in nodes[1:]:
                    union.join(nodes[0], node)

    members = defaultdict(list)
    for node in list(union.parent):
        members[union.find(node)].append(node)
    joined = {}
    for root, nodes in members.items():
        net = net_of(root)
        name = net if net in nodes else min(nodes)
        for node in nodes:
            joined[node] = name
    return joined


def _eliminate(conductance, keep):
    """Star-mesh transform of every node not in keep, the lowest degree first."""
    heap = [(len(neighbours), node) for node, neighbours in conductance.items()
            if node not in keep]
    heapq.heapify(heap)
    while heap:
        degree, node = heapq.heappop(heap)
        if node not in conductance or degree != len(conductance[node]):
            continue
        neighbours = conductance.pop(node)
        for other in neighbours:
            del conductance[other][node]
        total = sum(neighbours.values())
        items = list(neighbours.items())
        for index, (first, g_first) in enumerate(items):
            for second, g_second in items[index + 1:]:
                added = g_first * g_second / total
                conductance[first][second] = conductance[first].get(second, 0.0) + added
                conductance[second][first] = conductance[second].get(first, 0.0) + added
        for other in neighbours:
            if other not in keep:
                heapq.heappush(heap, (len(conductance[other]), other))


def _names(prefix, taken):
    index = 0
    while True:
        name = f"{prefix}{index}"
        if name.lower() not in taken:
            yield name
        index += 1


def reduce(body, kept):
    """vco_core's RC body with only the kept nets' resistance, as a Reduction.

    A net that is not kept becomes its main node. On a kept net the pieces under the fingers
    of one MOS are joined, terminal by terminal, a MOS's bulk, an npn13G2's substrate and a
    resistor's body go to the main node, and every piece that then holds no device, no
    capacitor and is not the main node is eliminated exactly (star-mesh). Capacitors follow
    their nodes; those whose ends meet are dropped and parallel ones summed. With kept
    ALL_NETS the body is checked and returned as it is, and with EVERY_NET every net that has
    a node of its own name is kept, lumped and reduced as a kept net is.

    Each kept name must be a net of the body, spelled as there, named once and with a node
    of its own name; any other name would leave a net both kept and merged, and is refused.
    """
    netlist = parse(body)
    nodes = len(netlist.nodes())
    if kept == ALL_NETS:
        resistors = len(netlist.resistors)
        return Reduction(list(body), (resistors, resistors), (nodes, nodes),
                         join.merge_fingers(body)[1:])
    if kept == EVERY_NET:
        kept = sorted({net_of(node) for node in netlist.nodes()} & netlist.nodes() - {"0"})
    kept = _kept_nets(kept, netlist)
    joined = _lump(netlist, kept)

    def node(name):
        net = net_of(name)
        if name == "0":
            return name
        if net not in kept:
            return net
        return joined.get(name, name)

    # resistors as conductances, the shorted ones gone
    conductance = defaultdict(dict)
    for _, first, second, ohms in netlist.resistors:
        first, second = node(first), node(second)
        if first != second:
            conductance[first][second] = conductance[first].get(second, 0.0) + 1 / ohms
            conductance[second][first] = conductance[second].get(first, 0.0) + 1 / ohms

    # capacitors between the new nodes
    summed = {}
    for _, first, second, farads in netlist.capacitors:
        first, second = node(first), node(second)
        if first != second:
            pair = (first, second) if (second, first) not in summed else (second, first)
            summed[pair] = summed.get(pair, 0.0) + farads

    # A bulk, a substrate or a resistor's body joins its net's main node, which keeps the
    # kept nets' meshes small; the full RC netlist holds the check of that.
    def terminal(device, position, name):
        if position == _QUIET.get(device.model) and name != "0":
            return net_of(name)
        return node(name)

    device_words = []
    for device in netlist.devices:
        words = list(device.words)
        for position, index in enumerate(device.indices):
            words[index] = terminal(device, position, words[index])
        device_words.append((device, words))

    # inner pieces eliminated
    device_lines = [" ".join(words) for _, words in device_words]
    keep = {words[index] for device, words in device_words for index in device.indices}
    keep.update(each for pair in summed for each in pair)
    keep.update(each for each in conductance if each == net_of(each))
    _eliminate(conductance, keep)

    taken = {device.name.lower() for device in netlist.devices}
    resistor_names, capacitor_names = _names("Rw", taken), _names("Cw", taken)
    resistor_lines = [f"{next(resistor_names)} {first} {second} {1 / siemens:.12g}"
                      for first in sorted(conductance)
                      for second, siemens in sorted(conductance[first].items())
                      if first < second]
    capacitor_lines = [f"{next(capacitor_names)} {first} {second} {farads:.6g}"
                       for (first, second), farads in summed.items()]
    lines = device_lines + resistor_lines + capacitor_lines
    nodes_after = (keep | set(conductance)) - {"0"}
    return Reduction(lines, (len(netlist.resistors), len(resistor_lines)),
                     (nodes, len(nodes_after)), join.merge_fingers(lines)[1:])


def _tank_capacitance(device):
    width, length = (_value(device.name, device.values.get(key, "0")) for key in ("w", "l"))
    copies = _value(device.name, device.values.get("m", "1"))
    if not (width > 0 and length > 0 and copies >= 1):
        raise join.JoinError(f"{device.name}: cap_cmim needs a positive w and l and m of at "
                             "least 1")
    return CMIM_F_PER_M2 * width * length * copies


def _mesh(resistors, grounded, weights, net):
    """c^T L^-1 c of one net's resistor mesh, L grounded at the given nodes."""
    neighbours = defaultdict(list)
    for _, first, second, ohms in resistors:
        neighbours[first].append(second)
        neighbours[second].append(first)
    reached, front = set(grounded), list(grounded)
    while front:
        for other in neighbours[front.pop()]:
            if other not in reached:
                reached.add(other)
                front.append(other)
    cut = sorted(node for node in weights if node not in reached)
    if cut:
        raise join.JoinError(f"net {net}: {', '.join(cut)} has no resistive path to "
                             f"{', '.join(sorted(grounded))}")

    index = {node: number for number, node in enumerate(sorted(reached - set(grounded)))}
    if not any(node in index for node in weights):
        return 0.0
    rows, columns, entries = [], [], []
    for _, first, second, ohms in resistors:
        for one, other in ((first, second), (second, first)):
            if one in index:
                rows.append(index[one])
                columns.append(index[one])
                entries.append(1 / ohms)
                if other in index:
                    rows.append(index[one])
                    columns.append(index[other])
                    entries.append(-1 / ohms)
    laplacian = coo_matrix((entries, (rows, columns)), shape=(len(index), len(index))).tocsc()
    charge = np.zeros(len(index))
    for node, farads in weights.items():
        if node in index:
            charge[index[node]] += farads
    potential = np.atleast_1d(spsolve(laplacian, charge))
    return float(charge @ potential)


def series_resistance(body):
    """Weighted series resistance of each side of the tank at code 15, as {"a": Side, "b": Side}.

    Side a is la with bd0..bdN, side b lb with bs0..bsN. Each cap_cmim counts with its area
    capacitance, CMIM_F_PER_M2 w l (the perimeter term left out): the bank units and the
    coupling capacitor to the opposite base at their value, the capacitor across the tank at
    twice its value, which is its capacitance to the virtual ground. R = sum over the meshes
    of c^T L^-1 c / C^2, with c each capacitor's weight at its node, L the mesh's conductance
    Laplacian grounded at the main node of la or lb, or at every piece under the bank bit's
    switch, and C the side's total. This is the resistance that, in series with C, dissipates
    the same power as the meshes.
    """
    netlist = parse(body)
    resistors = defaultdict(list)
    for resistor in netlist.resistors:
        resistors[net_of(resistor[1])].append(resistor)
    capacitors = [(device, _tank_capacitance(device)) for device in netlist.devices
                  if device.model == "cap_cmim"]
    switches = defaultdict(set)
    for device in netlist.devices:
        if device.model in join.MOS_MODELS:
            drain, _, source, _ = device.nodes
            bank = [_BANK.fullmatch(net_of(node)) for node in (drain, source)]
            if all(bank) and {match.group(1) for match in bank} == {"d", "s"} and \
                    bank[0].group(2) == bank[1].group(2):
                switches[net_of(drain)].add(drain)
                switches[net_of(source)].add(source)

    sides = {}
    for side, (tank, across, bank, base) in _SIDES.items():
        weights = defaultdict(lambda: defaultdict(float))
        for device, farads in capacitors:
            nodes = device.nodes
            nets = [net_of(node) for node in nodes]
            if tank not in nets:
                continue
            here = nodes[nets.index(tank)]
            other = nets[1 - nets.index(tank)]
            if other == across:
                weights[tank][here] += 2 * farads
            elif other == base:
                weights[tank][here] += farads
            elif re.fullmatch(rf"{bank}\d+", other):
                weights[tank][here] += farads
                weights[other][nodes[nets.index(other)]] += farads
        total = sum(weights[tank].values())
        if not total > 0:
            raise join.JoinError(f"no tank capacitor on {tank}: no cap_cmim to {across}, "
                                 f"{base} or the bank")

        parts = {}
        for net in sorted(weights, key=lambda net: (net != tank, len(net), net)):
            if net == tank:
                grounded = {tank}
            elif switches[net]:
                grounded = switches[net]
            else:
                raise join.JoinError(f"bank node {net} has no switch between "
                                     f"{net} and its other side")
            parts[net] = _mesh(resistors[net], grounded, weights[net], net) / total ** 2
        sides[side] = Side(side, sum(parts.values()), parts, total)
    return sides


def within_target(sides, target=SERIES_TARGET_OHM):
    """Whether each side's weighted series resistance is at most the target, by side."""
    return {side: result.total <= target for side, result in sides.items()}
