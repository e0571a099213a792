"""Layer stack of the kit, read from its ITF file."""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

# SG13G2 Process Specification, section 2.13 (RSBLK min, typ, max)
SUBSTRATE_OHM_CM = 50.0
SUBSTRATE_OHM_CM_RANGE = (37.5, 62.5)

# SG13G2 Process Specification, section 2.13 (TC1 of the thick metals, per kelvin)
TEMPCO = {"TopMetal2": 3800e-6, "TopMetal1": 3700e-6}

EPS0 = 8.8541878128e-18  # F/um
EPS_SI = 11.9


class StackError(ValueError):
    pass


@dataclass
class Dielectric:
    name: str
    thickness: float
    er: float
    bottom: float = 0.0


@dataclass
class Conductor:
    name: str
    thickness: float
    rpsq: float
    bottom: float = 0.0

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass
class Via:
    name: str
    lower: str
    upper: str
    rpv: float


@dataclass
class Stack:
    path: str
    dielectrics: list = field(default_factory=list)
    conductors: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)
    substrate_ohm_cm: float = SUBSTRATE_OHM_CM
    substrate_um: float = math.inf

    def conductor(self, name):
        if name not in self.conductors:
            raise StackError(f"{self.path}: unknown layer '{name}' "
                             f"(known: {', '.join(self.conductors)})")
        return self.conductors[name]

    def via_between(self, lower, upper):
        for via in self.vias.values():
            if via.lower == lower and via.upper == upper:
                return via
        raise StackError(f"{self.path}: no via from '{lower}' to '{upper}'")

    def dielectric_between(self, z_low, z_high):
        """Thickness and series-average permittivity of the oxide from z_low to z_high."""
        if z_high <= z_low:
            raise StackError(f"empty dielectric span {z_low} to {z_high} um")
        inverse = 0.0
        for layer in self.dielectrics:
            low = max(z_low, layer.bottom)
            high = min(z_high, layer.bottom + layer.thickness)
            if high > low:
                inverse += (high - low) / layer.er
        return z_high - z_low, (z_high - z_low) / inverse


def default_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StackError("PDK_ROOT is not set, so the kit's ITF file cannot be found")
    return Path(root) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"


_LINE = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}\s*$")
_PAIR = re.compile(r"(\w+)\s*=\s*(\S+)")


def _fields(path, number, body, needed):
    values = dict(_PAIR.findall(body))
    missing = [key for key in needed if key not in values]
    if missing:
        raise StackError(f"{path}:{number}: missing {', '.join(missing)}")
    return values


def _number(path, number, values, key):
    try:
        return float(values[key])
    except ValueError:
        raise StackError(f"{path}:{number}: {key}={values[key]} is not a number") from None


def read(path=None, substrate_ohm_cm=SUBSTRATE_OHM_CM, substrate_um=math.inf):
    """Read an ITF file. Layers are listed top first; heights count up from the substrate."""
    path = Path(path) if path else default_path()
    try:
        text = path.read_text()
    except OSError as error:
        raise StackError(f"cannot read layer stack {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise StackError(f"{path}: not a layer-stack file (not text)") from None
    if not (substrate_ohm_cm > 0 and math.isfinite(substrate_ohm_cm)):
        raise StackError(f"substrate resistivity {substrate_ohm_cm} ohm cm is not physical")
    if not substrate_um > 0:
        raise StackError(f"substrate thickness {substrate_um} um is not physical")

    stack = Stack(str(path), substrate_ohm_cm=substrate_ohm_cm, substrate_um=substrate_um)
    order = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("TECHNOLOGY"):
            continue
        match = _LINE.match(line)
        if not match:
            raise StackError(f"{path}:{number}: cannot parse '{raw.strip()}'")
        kind, name, body = match.groups()

        if kind == "DIELECTRIC":
            values = _fields(path, number, body, ("THICKNESS", "ER"))
            order.append(Dielectric(name, _number(path, number, values, "THICKNESS"),
                                    _number(path, number, values, "ER")))
        elif kind == "CONDUCTOR":
            values = _fields(path, number, body, ("THICKNESS", "RPSQ"))
            conductor = Conductor(name, _number(path, number, values, "THICKNESS"),
                                  _number(path, number, values, "RPSQ"))
            order.append(conductor)
        else:
            values = _fields(path, number, body, ("FROM", "TO", "RPV"))
            stack.vias[name] = Via(name, values["FROM"], values["TO"],
                                   _number(path, number, values, "RPV"))

    # heights from the bottom: a conductor sits on the dielectric listed below it
    height = 0.0
    for layer in reversed(order):
        layer.bottom = height
        if isinstance(layer, Dielectric):
            height += layer.thickness
            stack.dielectrics.insert(0, layer)
        else:
            stack.conductors[layer.name] = layer

    if not stack.dielectrics or not stack.conductors:
        raise StackError(f"{path}: no dielectric or no conductor found")
    for layer in stack.conductors.values():
        if layer.thickness <= 0 or layer.rpsq <= 0:
            raise StackError(f"{path}: layer {layer.name} has no thickness or sheet resistance")
    for via in stack.vias.values():
        for name in (via.lower, via.upper):
            if name not in stack.conductors:
                raise StackError(f"{path}: via {via.name} names unknown layer '{name}'")
    return stack
