"""Netlists from templates, and ngspice runs through spicelib."""

import os
import re
from pathlib import Path

import jinja2
import numpy as np

from . import spiral
from .stack import TEMPCO
from .spiral import T0

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("elltank", "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class SimulationError(RuntimeError):
    pass


def render(template, **context):
    return _ENV.get_template(template).render(**context)


def _half_ladders(model, side):
    """Element lines of one half of the series branch, from node f{side} behind the port's feed
    to node n{side}: each metal's ladder at half its impedance, then half the via arrays."""
    lines, node, count = [], f"f{side}", 0
    for metal, ladder in (("tm2", model.winding), ("tm1", model.underpass)):
        for k, (r, l) in enumerate(((ladder.r0, None),) + ladder.sections):
            count += 1
            following = f"{side}{count}"
            lines.append(f"R{side}_{metal}_{k} {node} {following} {{k_{metal} * {r / 2!r}}}")
            if l is not None:
                lines.append(f"L{side}_{metal}_{k} {node} {following} {l / 2!r}")
            node = following
    lines.append(f"R{side}_via {node} n{side} {model.r_via / 2!r}")
    return lines


def model_context(model, stack, header):
    reference = spiral.CORNERS[spiral.REFERENCE]
    return dict(
        header=header, g=model.geometry, m=model, stack=stack, t0=T0,
        tempco_tm2=repr(TEMPCO["TopMetal2"]), tempco_tm1=repr(TEMPCO["TopMetal1"]),
        reference_tm2=repr(spiral.DRAWN.sheet("TopMetal2", reference, stack)),
        reference_tm1=repr(spiral.DRAWN.sheet("TopMetal1", reference, stack)),
        half_a=_half_ladders(model, "a"), half_b=_half_ladders(model, "b"))


def write_tank_views(model, stack, folder, header):
    """The series-branch subcircuit and the extracted netlist of the spiral cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    context = model_context(model, stack, header)
    written = {}
    for name in ("inductor3.spice", "spiral.extracted.spice"):
        path = folder / name
        path.write_text(render(name + ".j2", **context))
        written[name] = path
    return written


def schematic(model, header):
    return render("spiral.spice.j2", header=header, g=model.geometry)


def _execute(deck, folder, name, init, timeout=None):
    """Write the deck and its .spiceinit into folder and run ngspice there on one thread;
    return the exit code and the netlist's path."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    netlist = (folder / f"{name}.sp").resolve()
    netlist.write_text(deck)
    NGspiceSimulator.set_compatibility_mode("")
    try:
        code = NGspiceSimulator.run(netlist, cwd=str(folder), exe_log=True, timeout=timeout)
    except Exception as error:
        raise SimulationError(f"ngspice did not finish {netlist}: {error}") from None
    return code, netlist


def _faults(text, pattern):
    return [line.strip() for line in text.splitlines()
            if re.match(r"\s*error", line, re.I) or re.search(pattern, line)]


def run(deck, folder, name="deck"):
    """Run one ngspice deck in batch mode in its own folder, one thread; return the raw file."""
    from spicelib.raw.raw_read import RawRead

    folder = Path(folder)
    code, netlist = _execute(deck, folder, name, ["set num_threads=1", "set ngbehavior=std"])
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    raw = folder / f"{name}.raw"
    # ngspice drops a bad element line with a warning and simulates the rest, so that fails too
    faults = _faults(text, r"ignored|not a valid")
    if code != 0 or not raw.exists() or faults:
        raise SimulationError(f"ngspice failed on {netlist} (exit {code}): "
                              + ("; ".join(faults[:5]) or "no raw file"))
    try:
        return RawRead(str(raw), dialect="ngspice", verbose=False)
    except Exception as error:
        raise SimulationError(f"cannot read {raw}: {error}") from None


def ac_z11(folder, include, params, temp, freqs, cell="spiral"):
    """Z11 of a cell with port 2 and the centre tap open, from an .ac run at the given points."""
    freqs = np.asarray(freqs, dtype=float)
    lines = [f"* Z11 of {cell}", f".include {Path(include[0]).resolve()}"]
    lines += [f".include {Path(path).resolve()}" for path in include[1:]]
    lines += [f".param {key} = {value!r}" for key, value in params.items()]
    lines += [f".temp {temp}", "X1 p nc nb 0 " + cell, "I1 0 p dc 0 ac 1",
              ".ac lin 1 {0} {0}"]
    values = []
    for index, freq in enumerate(freqs):
        deck = "\n".join(lines).format(repr(float(freq))) + "\n.end\n"
        raw = run(deck, folder, f"z11_{index}")
        values.append(raw.get_wave("v(p)")[0])
    return np.array(values)


def ac_impedances(folder, include, freqs, params=None, temp=27.0, cell="spiral"):
    """Zse (port 2 at the substrate node) and Zd (a floating source between the ports) of a
    cell with the pin order la lc lb vss, the centre tap open, from one .ac run per frequency."""
    freqs = np.asarray(freqs, dtype=float)
    params = {"rs_tm2": 0.011, "rs_tm1": 0.018} if params is None else params
    lines = [f"* Zse and Zd of {cell}"]
    lines += [f".include {Path(path).resolve()}" for path in include]
    lines += [f".param {key} = {value!r}" for key, value in params.items()]
    lines += [f".temp {temp}",
              f"Xse sa cse 0 0 {cell}", "Ise 0 sa dc 0 ac 1",
              f"Xd da cd db 0 {cell}", "Id db da dc 0 ac 1",
              "* the differential side has no DC path to ground without this",
              "Rdc da 0 1e15",
              ".ac lin 1 {0} {0}"]
    zse, zd = [], []
    for index, freq in enumerate(freqs):
        deck = "\n".join(lines).format(repr(float(freq))) + "\n.end\n"
        raw = run(deck, folder, f"zin_{index}")
        zse.append(raw.get_wave("v(sa)")[0])
        zd.append(raw.get_wave("v(da)")[0] - raw.get_wave("v(db)")[0])
    return np.array(zse), np.array(zd)


KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def kit_osdi():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    paths = [folder / name for name in KIT_OSDI]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise SimulationError(f"the kit's compiled models are missing: {', '.join(missing)}")
    return paths


def run_control(deck, folder, name="deck", osdi=(), timeout=600):
    """Run a deck with its own .control block, one thread, in its own folder; return its output.

    The control block prints its results, so the output is parsed instead of a raw file."""
    folder = Path(folder)
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    init += [f"osdi {path}" for path in osdi]
    code, netlist = _execute(deck, folder, name, init, timeout)
    text = ""
    for log in (folder / f"{name}.log", folder / f"{name}.exe.log"):
        if log.exists():
            text += log.read_text(errors="replace")
    faults = _faults(text, r" - ignored|not a valid|no such vector")
    if code != 0 or faults:
        raise SimulationError(f"ngspice failed on {netlist} (exit {code}): "
                              + ("; ".join(faults[:5]) or "see its log"))
    return text


class Simulator:
    """ngspice runs of a sizing: one folder, one thread each, one deck at a time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.osdi = kit_osdi()
        self.count = 0

    def run_deck(self, deck, names):
        """Run a deck whose .control block prints names; two run folders take turns."""
        self.count += 1
        text = run_control(deck, self.folder / f"run{self.count % 2}", "deck", self.osdi)
        return printed(text, names)


def printed(text, names, source="ngspice"):
    """The values printed as 'name = number'; a name that was not printed is an error."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not found:
            raise SimulationError(f"{source} printed no value for {name}")
        values[name] = float(found[-1])
    return values
