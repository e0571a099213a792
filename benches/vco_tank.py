"""Resonance and Q of vco's tank at codes 0 and 15, with en low, from an .ac run."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from elltank import join, spice, vco
from elltank.waveform import emit

CODES = (0, 15)
PORTS = ["vdd", "vss", "en", "iref", "b0", "b1", "b2", "b3", "outp", "outn"]
SWEEP = ("dec", 1000, 1e9, 20e9)
FIT_POINTS = 7
SWEEP_FILE = "tank_ac.txt"

# the core's wiring as vco-join flattens it; the feeds and the spiral's model are left as they are
WIRING = re.compile(r"Rw\d+_xcore", re.I)
SPIRAL_NODES = {"tank_a", "tank_b", "vdd", "vss", "0"}
SWITCHES = tuple(f"xcore.xmsw{bit}" for bit in range(4))


class TankError(Exception):
    pass


@dataclass
class Resonance:
    """The tank where B, the susceptance of Y = G + jB between the two tank nodes, rises
    through zero. Q = (omega0 / (2 G)) dB/domega there, which is omega0 R C for a parallel
    RLC and takes the frequency slope of every element, the spiral's included."""
    f0: float
    conductance: float
    slope: float

    @property
    def q(self):
        return self.f0 * self.slope / (2 * self.conductance)

    @property
    def capacitance(self):
        """The differential capacitance that gives the same slope, dB/domega / 2."""
        return self.slope / (4 * math.pi)


# sweep file
def read_sweep(path, names):
    """The columns of one wrdata file of the .ac run, frequency first, as numpy arrays."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TankError(f"{path} cannot be read: {error}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < FIT_POINTS + 1:
        raise TankError(f"{path} holds {max(len(lines) - 1, 0)} points, {FIT_POINTS} needed")
    header = lines[0].split()
    missing = [name for name in ["frequency", *names] if name not in header]
    if missing:
        raise TankError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TankError(f"{path} line {number}: {len(fields)} fields under {len(header)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise TankError(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise TankError(f"{path} line {number}: not a finite number")
        rows.append(row)
    table = np.array(rows)
    columns = {name: table[:, header.index(name)] for name in ["frequency", *names]}
    if not (columns["frequency"][0] > 0 and np.all(np.diff(columns["frequency"]) > 0)):
        raise TankError(f"{path}: the frequencies are not positive and rising")
    return columns


def impedance(columns, name):
    return columns[f"re_{name}"] + 1j * columns[f"im_{name}"]


# measures
def _local(frequency, values, index):
    """A quadratic through the points around index, in f / frequency[index] - 1."""
    first = max(0, min(index - FIT_POINTS // 2, len(frequency) - FIT_POINTS))
    window = slice(first, first + FIT_POINTS)
    scale = frequency[index]
    return np.polyfit(frequency[window] / scale - 1, values[window], 2), scale


def at(frequency, values, f0):
    """A smooth quantity of the sweep at f0, from the quadratic through its neighbours."""
    if not frequency[0] <= f0 <= frequency[-1]:
        raise TankError(f"{f0 / 1e9:.4g} GHz lies outside the sweep")
    index = int(np.clip(np.searchsorted(frequency, f0), 1, len(frequency) - 1))
    fit, scale = _local(frequency, values, index)
    return float(np.polyval(fit, f0 / scale - 1))


def resonance(frequency, z):
    """The lowest frequency where the susceptance rises through zero, from a differential
    impedance sweep; a sweep without one, or with a lossless or active tank there, fails."""
    y = 1 / np.asarray(z)
    susceptance = y.imag
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if not len(rising):
        raise TankError(f"no resonance between {frequency[0] / 1e9:.3g} and "
                        f"{frequency[-1] / 1e9:.3g} GHz")
    index = int(rising[0])
    fit, scale = _local(frequency, susceptance, index)

    # the root of the quadratic between the two samples
    low, high = frequency[index] / scale - 1, frequency[index + 1] / scale - 1
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-12
             and low - 1e-12 <= root.real <= high + 1e-12]
    if len(roots) != 1:
        raise TankError(f"the susceptance near {frequency[index] / 1e9:.4g} GHz has no single "
                        "zero between its samples")
    f0 = scale * (1 + roots[0])
    slope = float(np.polyval(np.polyder(fit), roots[0])) / scale
    conductance = at(frequency, y.real, f0)
    if not conductance > 0:
        raise TankError(f"the tank's conductance at {f0 / 1e9:.4g} GHz is {conductance:.3g} S, "
                        "not a loss")
    if not slope > 0:
        raise TankError(f"the susceptance does not rise at {f0 / 1e9:.4g} GHz")
    return Resonance(f0, conductance, slope)


def spiral_q(frequency, z, f0):
    """Im Z / Re Z of the spiral's differential impedance at f0."""
    real, imaginary = at(frequency, z.real, f0), at(frequency, z.imag, f0)
    if not real > 0:
        raise TankError(f"the spiral's resistance at {f0 / 1e9:.4g} GHz is {real:.3g} ohm")
    return imaginary / real


def wiring_loss_pct(q_tank, q_ideal):
    """The share of the tank's loss, 1 / Q, that the core's wiring adds."""
    return 100 * (1 / q_tank - 1 / q_ideal) / (1 / q_tank)


# netlists
def _node_indices(words):
    if words[0][0] in "Xx":
        return [index for index, word in enumerate(words) if index and "=" not in word][:-1]
    return [1, 2]


def _nodes(words):
    return [words[index] for index in _node_indices(words)]


def shorted(body):
    """The body with every core wiring resistor a short, and their count.

    The pieces of each net are merged into its main node, the one without "__", and capacitors
    whose two ends meet are dropped. Resistors of a micro-ohm instead leave the operating point
    singular."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    count = 0
    for line in body:
        words = line.split()
        if WIRING.fullmatch(words[0]):
            if len(words) != 4:
                raise TankError(f"{words[0]}: needs two nodes and a value, not '{line}'")
            first, second = root(words[1]), root(words[2])
            if first != second:
                keep, drop = sorted((first, second), key=lambda node: ("__" in node, node))
                if "__" not in drop:
                    raise TankError(f"{words[0]} joins the nets {keep} and {drop}")
                parent[drop] = keep
            count += 1
    if not count:
        raise TankError("the netlist holds no core wiring resistor (Rw..._xcore)")

    lines = []
    for line in body:
        words = line.split()
        if WIRING.fullmatch(words[0]):
            continue
        for index in _node_indices(words):
            words[index] = root(words[index])
        if words[0][0] in "CcRr" and words[1] == words[2]:
            continue
        lines.append(" ".join(words))
    return lines, count


def spiral(body):
    """The inductor3 instance of vco and its shunt branches, as vco-join names them."""
    lines = [line for line in body if line.split()[0].lower().startswith("xl.")
             or line.split()[0].lower().endswith("_xl")]
    inductors = [line for line in lines if line[0] in "Xx"
                 and [word for word in line.split() if "=" not in word][-1] == "inductor3"]
    if len(inductors) != 1:
        raise TankError(f"the netlist holds {len(inductors)} inductor3 instances, not one")
    for line in lines:
        words = line.split()
        strange = [node for node in _nodes(words)
                   if node not in SPIRAL_NODES and not node.startswith("xl_")]
        if strange:
            raise TankError(f"{words[0]} of the spiral reaches {', '.join(strange)}")
    return lines


def cells(netlist):
    """vco with la and lb as ports, as it is and with its wiring shorted, and the spiral."""
    ports, body = join.read_subckt(netlist, "vco")
    if ports != PORTS:
        raise TankError(f"{netlist}: vco's ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    nets = {node for line in body for node in _nodes(line.split())}
    if not {"la", "lb"} <= nets:
        raise TankError(f"{netlist}: vco has no net la or lb")
    ideal, count = shorted(body)
    outer = " ".join(PORTS + ["la", "lb"])
    text = [f".subckt tank_wired {outer}", *body, ".ends tank_wired",
            f".subckt tank_ideal {outer}", *ideal, ".ends tank_ideal",
            ".subckt tank_spiral tank_a tank_b vdd vss", *spiral(body), ".ends tank_spiral", ""]
    return "\n".join(text), count


def deck(header, cells_path, probes=()):
    """Each tank at both codes with en low and a 1 A source across la and lb, and the spiral
    alone, all on one sweep; probes are printed at the operating point before it."""
    lines = ["* vco tank admittance, en low", f".param cload={vco.CLOAD!r}",
             f".include {Path(header).resolve()}", f".include {Path(cells_path).resolve()}",
             "Vdd vdd 0 {vdd}"]
    columns, saves = [], []

    # en low: the pair, the tail and the buffer are off; 1 A into la and out of lb, so that
    # v(la) - v(lb) is the tank's impedance
    for kind in ("wired", "ideal"):
        for code in CODES:
            name = f"{kind}{code}"
            bits = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(4))
            lines += [f"X{name} vdd 0 0 iref_{name} {bits} outp_{name} outn_{name} "
                      f"la_{name} lb_{name} tank_{kind}",
                      f"Iref_{name} 0 iref_{name} {{iref_design}}",
                      f"Cp_{name} outp_{name} 0 {{cload}}", f"Cn_{name} outn_{name} 0 {{cload}}",
                      f"I_{name} lb_{name} la_{name} dc 0 ac 1"]
            saves.append((name, f"v(la_{name}) - v(lb_{name})"))

    # the spiral alone
    lines += ["Xspiral sa sb vdd 0 tank_spiral", "I_spiral sb sa dc 0 ac 1"]
    saves.append(("spiral", "v(sa) - v(sb)"))

    # the sweep
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    if probes:
        lines += ["op", *(f"print {probe}" for probe in probes)]
    scale, points, start, stop = SWEEP
    lines.append(f"ac {scale} {points} {start:g} {stop:g}")
    for name, difference in saves:
        lines += [f"let re_{name} = real({difference})", f"let im_{name} = imag({difference})"]
        columns += [f"re_{name}", f"im_{name}"]
    lines += [f"wrdata {SWEEP_FILE} {' '.join(columns)}", ".endc", ".end", ""]
    return "\n".join(lines)


def switch_probes():
    """gds of each bank switch at code 15 with the wiring."""
    return [f"@n.xwired15.{switch}.nsg13_lv_nmos[gds]" for switch in SWITCHES]


def printed(text, probe):
    values = re.findall(rf"^{re.escape(probe)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    try:
        value = float(values[-1])
    except (IndexError, ValueError):
        raise TankError(f"the run printed no value of {probe}") from None
    if not math.isfinite(value):
        raise TankError(f"the run printed {values[-1]} for {probe}")
    return value


# the run
def run(netlist, header, folder, probes=()):
    """Write the cells and the deck into folder, run them and read the sweep; returns the
    columns, the count of shorted resistors and the run's log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, count = cells(netlist)
    (folder / "tank_cells.spice").write_text(text)
    log = spice.run_control(deck(header, folder / "tank_cells.spice", probes), folder, "tank",
                            spice.kit_osdi())
    aborted = re.findall(r"^.*(?:simulation\(s\) aborted|Timestep too small).*$", log, re.M)
    if aborted:
        raise TankError(f"ngspice: {aborted[0].strip()}")
    names = [f"{part}_{kind}{code}" for kind in ("wired", "ideal") for code in CODES
             for part in ("re", "im")] + ["re_spiral", "im_spiral"]
    return read_sweep(folder / SWEEP_FILE, names), count, log


def figures(columns):
    """The printed figures from the sweep."""
    frequency = columns["frequency"]
    lines = []
    found = {(kind, code): resonance(frequency, impedance(columns, f"{kind}{code}"))
             for kind in ("wired", "ideal") for code in CODES}
    for code in CODES:
        wired, ideal = found["wired", code], found["ideal", code]
        lines += [(f"q_tank_code{code}", float(wired.q)), (f"q_ideal_code{code}", float(ideal.q)),
                  (f"f_tank_code{code}_ghz", float(wired.f0) / 1e9),
                  (f"q_spiral_code{code}", spiral_q(frequency, impedance(columns, "spiral"),
                                                    wired.f0))]
    lines.append(("wiring_loss_code15_pct", float(wiring_loss_pct(found["wired", 15].q,
                                                                  found["ideal", 15].q))))
    return lines, found


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
    except KeyError as error:
        print(f"tank: error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        columns, count, _ = run(netlist, header, folder)
        lines, _ = figures(columns)
    except (TankError, join.JoinError, spice.SimulationError) as error:
        print(f"tank: error: {error}", file=sys.stderr)
        return 1
    emit([f"tank: {count} core wiring resistors shorted for q_ideal"], lines)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
