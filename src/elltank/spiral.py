"""Symmetric spiral (SG13_dev inductor3) to its lumped two-port model."""

import math
from dataclasses import dataclass

import numpy as np

from . import section
from .stack import EPS0, EPS_SI, TEMPCO, read as read_stack

MU0 = section.MU0
MU0_PH_PER_UM = 4e-1 * math.pi  # pH/um
T0 = 27.0                     # process spec measurement temperature, C

# inductor3 PCell as drawn by the kit (SG13_dev)
WIDTH_MIN = 2.0
SPACING_MIN = 2.1
TURNS_MIN = 2
GRID = 0.005
PITCH_EXTRA = 0.01            # the PCell adds 10 nm to every turn pitch
LEAD_BELOW = 1.0              # pins sit at y = -1 .. 1
WINDING_OFFSET = 30.0         # the outer turn starts 30 um above the pins
KEEPOUT = 30.0                # IND and keep-out reach 30 um beyond the outer turn
VIA_PITCH = 1.96

SHAPES = ("octagon", "square")
OCTAGON_PERIMETER = 8 * math.tan(math.pi / 8)

# current-sheet coefficients (c1, c2, c3, c4), modified Wheeler (K1, K2),
# monomial (beta, d_out, w, d_avg, n, s), for square and octagon
CURRENT_SHEET = {"square": (1.27, 2.07, 0.18, 0.13), "octagon": (1.07, 2.29, 0.0, 0.19)}
WHEELER = {"square": (2.34, 2.75), "octagon": (2.25, 3.55)}
MONOMIAL = {"square": (1.62e-3, -1.21, -0.147, 2.40, 1.78, -0.030),
            "octagon": (1.33e-3, -1.21, -0.163, 2.43, 1.75, -0.049)}

# the three-terminal form splits L into two halves with this coupling
HALF_COUPLING = 0.6


class GeometryError(ValueError):
    pass


def grid_fix(x):
    return math.floor(x / GRID + 1e-9) * GRID


def minimum_inner(width, spacing, turns):
    """Smallest inner diameter that inductor3 draws; it silently enlarges a smaller one."""
    root2 = math.sqrt(2)
    corner = grid_fix(width / root2 + spacing / 2) + grid_fix(spacing * 0.4143)
    if turns == 2:
        return grid_fix((corner + 0.02 + width) * 2 * (1 + root2) + 0.01)
    return grid_fix((corner * 2 + 2 * spacing + 4 * width) * (1 + root2))


@dataclass(frozen=True)
class Geometry:
    """Dimensions in um; inner is the PCell's d, flat to flat inside the inner turn."""
    turns: int = 2
    width: float = 8.0
    spacing: float = 2.1
    inner: float = 120.0
    shape: str = "octagon"

    def __post_init__(self):
        if self.shape not in SHAPES:
            raise GeometryError(f"shape '{self.shape}' is not one of {', '.join(SHAPES)}")
        if int(self.turns) != self.turns or self.turns < TURNS_MIN:
            raise GeometryError(f"turns = {self.turns}: inductor3 draws whole turns, "
                                f"at least {TURNS_MIN}")
        if not self.width >= WIDTH_MIN - 1e-9:
            raise GeometryError(f"width = {self.width} um is under the PCell's minimum "
                                f"{WIDTH_MIN} um")
        if not self.spacing >= SPACING_MIN - 1e-9:
            raise GeometryError(f"spacing = {self.spacing} um is under the PCell's minimum "
                                f"{SPACING_MIN} um (at 2.0 um it draws gaps that fail TM2.b)")
        for name in ("width", "spacing", "inner"):
            value = getattr(self, name)
            if not math.isfinite(value) or abs(value / GRID - round(value / GRID)) > 1e-6:
                raise GeometryError(f"{name} = {value} um is not on the {GRID} um grid")
        least = minimum_inner(self.width, self.spacing, self.turns)
        if self.inner < least - 1e-9:
            raise GeometryError(f"inner diameter {self.inner} um is too small for {self.turns} "
                                f"turns of {self.width} um at {self.spacing} um spacing "
                                f"(at least {least} um)")

    @classmethod
    def from_outer(cls, outer, turns=2, width=8.0, spacing=2.1, shape="octagon"):
        inner = outer - 2 * (turns - 1) * (width + spacing + PITCH_EXTRA) - 2 * width
        if inner <= 0:
            raise GeometryError(f"outer size {outer} um leaves no room inside {turns} turns")
        return cls(turns, width, spacing, round(inner / GRID) * GRID, shape)

    @property
    def pitch(self):
        return self.width + self.spacing + PITCH_EXTRA

    @property
    def outer(self):
        return self.inner + 2 * (self.turns - 1) * self.pitch + 2 * self.width

    @property
    def average(self):
        return (self.outer + self.inner) / 2

    @property
    def fill(self):
        return (self.outer - self.inner) / (self.outer + self.inner)

    @property
    def perimeter_factor(self):
        return OCTAGON_PERIMETER if self.shape == "octagon" else 4.0

    # drawn lengths in um
    @property
    def underpass(self):
        return (2 + math.sqrt(2)) * self.pitch

    @property
    def lead(self):
        return LEAD_BELOW + WINDING_OFFSET + (self.turns - 1) * self.pitch + self.width / 2

    @property
    def tm2_length(self):
        turns = range(self.turns)
        winding = sum(self.perimeter_factor * (self.inner + self.width + 2 * k * self.pitch)
                      for k in turns)
        return winding - (self.turns - 1) * self.underpass

    @property
    def tm1_length(self):
        return 2 * self.lead + (self.turns - 1) * self.underpass

    @property
    def via_arrays(self):
        return 2 * self.turns

    @property
    def vias_per_array(self):
        side = max(1, round((self.width + 0.06) / VIA_PITCH - 0.5))
        return side * side

    @property
    def footprint(self):
        """Keep-out (IND) size, flat to flat."""
        return self.outer + 2 * KEEPOUT

    def pcell(self):
        return {"w": f"{self.width:g}u", "s": f"{self.spacing:g}u",
                "d": f"{self.inner:g}u", "nr_r": self.turns}


# inductance, nH
def l_current_sheet(g):
    c1, c2, c3, c4 = CURRENT_SHEET[g.shape]
    rho = g.fill
    return (MU0_PH_PER_UM * g.turns ** 2 * g.average * c1 / 2
            * (math.log(c2 / rho) + c3 * rho + c4 * rho ** 2)) / 1e3


def l_wheeler(g):
    k1, k2 = WHEELER[g.shape]
    return MU0_PH_PER_UM * k1 * g.turns ** 2 * g.average / (1 + k2 * g.fill) / 1e3


def l_monomial(g):
    beta, a_out, a_w, a_avg, a_n, a_s = MONOMIAL[g.shape]
    return (beta * g.outer ** a_out * g.width ** a_w * g.average ** a_avg
            * g.turns ** a_n * g.spacing ** a_s)


def strip_self(length, width, thickness):
    """Partial self inductance of a straight bar, pH (Grover)."""
    a = width + thickness
    return MU0_PH_PER_UM / (2 * math.pi) * length * (
        math.log(2 * length / a) + 0.5 + 0.2235 * a / length)


def strip_mutual(length, distance):
    """Mutual inductance of two parallel filaments, pH (Grover)."""
    ratio = length / distance
    return MU0_PH_PER_UM / (2 * math.pi) * length * (
        math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def feed_loop(g, stack):
    """Loop inductance of the two TopMetal1 leads, nH; centres 2 (w + s) apart."""
    return _feed_loop(g, stack, DRAWN)


def _feed_loop(g, stack, layers):
    thickness = stack.conductor(layers.underpass).thickness
    distance = 2 * (g.width + g.spacing)
    return 2 * (strip_self(g.lead, g.width, thickness) - strip_mutual(g.lead, distance)) / 1e3


# resistance
@dataclass(frozen=True)
class Metals:
    """Corner values: sheet resistances in ohm/sq at T0, temperature in C."""
    rs_tm2: float = 0.011
    rs_tm1: float = 0.018
    temp: float = 27.0

    def __post_init__(self):
        if not (self.rs_tm2 > 0 and self.rs_tm1 > 0):
            raise GeometryError(f"sheet resistance {self.rs_tm2}, {self.rs_tm1} ohm/sq "
                                "is not physical")
        if not -273.15 < self.temp < 400:
            raise GeometryError(f"temperature {self.temp} C is not physical")


# winding and underpass layers
@dataclass(frozen=True)
class Layers:
    """The winding and the underpass (with the leads) of the spiral, by the stack's names.

    The kit gives corner sheet resistances and temperature coefficients for the thick metals
    alone, so any other conductor takes its stack file's RPSQ and is modelled at T0 only.
    """
    winding: str = "TopMetal2"
    underpass: str = "TopMetal1"

    def __post_init__(self):
        if self.winding == self.underpass:
            raise GeometryError(f"winding and underpass are both on {self.winding}")

    def sheet(self, name, metals, stack):
        if name in LAYER_SHEETS:
            return sheet_at(getattr(metals, LAYER_SHEETS[name]), TEMPCO[name], metals.temp)
        if metals.temp != T0:
            raise GeometryError(f"{name} has no temperature coefficient in the kit, so it is "
                                f"modelled at {T0:g} C only, not at {metals.temp:g} C")
        return stack.conductor(name).rpsq


LAYER_SHEETS = {"TopMetal2": "rs_tm2", "TopMetal1": "rs_tm1"}
DRAWN = Layers()


CORNERS = {
    "tt": Metals(0.011, 0.018, 27.0),
    "slow_hot": Metals(0.0145, 0.021, 125.0),
    "fast_cold": Metals(0.0075, 0.015, -40.0),
}


def sheet_at(rs, tempco, temp):
    return rs * (1 + tempco * (temp - T0))


def resistivity(layers, name, stack, metals):
    """Corner resistivity of a layer, ohm m."""
    return layers.sheet(name, metals, stack) * stack.conductor(name).thickness * 1e-6


def turn_lengths(g):
    """TopMetal2 length of each turn, inner first, um; the underpass gaps are shared out."""
    perimeters = np.array([g.perimeter_factor * (g.inner + g.width + 2 * k * g.pitch)
                           for k in range(g.turns)])
    return perimeters * g.tm2_length / perimeters.sum()


def sections(g, stack, metals, layers=DRAWN):
    """The winding cut through the spiral's centre, and the pair of underpass leads."""
    winding = section.winding(g.turns, g.width, g.pitch, g.inner,
                              stack.conductor(layers.winding).thickness,
                              resistivity(layers, layers.winding, stack, metals))
    leads = section.lead_pair(g.width, 2 * (g.width + g.spacing),
                              stack.conductor(layers.underpass).thickness,
                              resistivity(layers, layers.underpass, stack, metals))
    return winding, leads


def via_resistance(g, stack, layers=DRAWN):
    lower, upper = sorted((stack.conductor(layers.winding), stack.conductor(layers.underpass)),
                          key=lambda layer: layer.bottom)
    return g.via_arrays * stack.via_between(lower.name, upper.name).rpv / g.vias_per_array


@dataclass(frozen=True)
class Response:
    """r(f) in ohm and the change of internal inductance from DC in H of one layer's path."""
    freq: np.ndarray
    r: np.ndarray
    dl: np.ndarray
    r_dc: float


def solved(g, stack, metals, freqs, layers=DRAWN):
    """The winding and the underpass by the filament solve, each over its drawn length."""
    winding, leads = sections(g, stack, metals, layers)
    responses = []
    for part, lengths in ((winding, turn_lengths(g)), (leads, np.array([g.tm1_length]))):
        solution = section.solve(part, freqs)
        metres = lengths * 1e-6
        responses.append(Response(solution.freq, solution.r @ metres,
                                  (solution.l - solution.l_dc) @ metres,
                                  float(solution.r_dc @ metres)))
    return tuple(responses)


def closed_form(g, stack, metals, freqs, layers=DRAWN):
    """The same r(f) from the strip factor and the crowding term; dl is not given (NaN)."""
    winding, leads = sections(g, stack, metals, layers)
    freqs = np.asarray(freqs, dtype=float)
    responses = []
    for part, lengths in ((winding, turn_lengths(g)), (leads, np.array([g.tm1_length]))):
        r_dc = part.resistivity * float(lengths.sum()) / (part.thickness * g.width * 1e-6)
        factor = section.crowding(part, lengths).factor(freqs)
        responses.append(Response(freqs, r_dc * factor, np.full(freqs.shape, np.nan), r_dc))
    return tuple(responses)


def resistance_parts(g, stack, metals, freq=0.0):
    """Series resistance of TopMetal2, TopMetal1 and the TopVia2 arrays at freq, ohm,
    from the closed form."""
    winding, underpass = closed_form(g, stack, metals, [freq])
    return float(winding.r[0]), float(underpass.r[0]), via_resistance(g, stack)


def resistance(g, stack, metals, freq=0.0):
    return sum(resistance_parts(g, stack, metals, freq))


# wideband ladder of the series branch
LADDER_SPAN = (0.05e9, 50e9, 25)   # Hz, wide enough for every corner's scaling
LADDER_POLES = np.geomspace(0.1e9, 200e9, 7)


@dataclass(frozen=True)
class Ladder:
    """r0 in series with parallel R-L sections. The offset (negative) is the inductance that
    takes the sections' DC inductance back out, and it joins the coupled halves."""
    r0: float
    sections: tuple   # (r, l) pairs
    offset: float

    def impedance(self, freq, scale=1.0):
        """Scale multiplies every resistance, which is how the ladder follows the sheet."""
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        z = np.full(s.shape, scale * self.r0, dtype=complex)
        for r, l in self.sections:
            z = z + scale * r * s * l / (scale * r + s * l)
        return z


def fit_ladder(response, poles=LADDER_POLES):
    """Section inductances (none negative) for fixed poles r / l, by least squares on the
    impedance relative to r(f); the inductance part is left out where dl is not given."""
    from scipy.optimize import lsq_linear

    omega = 2 * math.pi * response.freq
    pole = 2 * math.pi * np.asarray(poles)
    s = 1j * omega[:, None]
    # per unit section inductance, less the unit of offset that keeps DC at zero
    basis = s * pole / (pole + s) - s
    weight = 1 / response.r
    rows = [basis.real * weight[:, None]]
    values = [(response.r - response.r_dc) * weight]
    if np.all(np.isfinite(response.dl)):
        rows.append(basis.imag * weight[:, None])
        values.append(omega * response.dl * weight)
    inductances = lsq_linear(np.vstack(rows), np.concatenate(values), bounds=(0, np.inf)).x
    # sections the fit leaves near zero are dropped from the netlist
    least = 1e-6 * inductances.sum()
    kept = tuple((float(l * p), float(l)) for l, p in zip(inductances, pole) if l > least)
    return Ladder(response.r_dc, kept, -sum(l for _, l in kept))


# capacitance
def line_to_ground(width, thickness, height, er):
    """Capacitance of a line over a plane per um, area and fringe terms, F/um (Simple Formulas
    for Two- and Three-Dimensional Capacitances, Sakurai and Tamaru)."""
    return EPS0 * er * (1.15 * width / height + 2.80 * (thickness / height) ** 0.222)


def winding_to_ground(turns, width, spacing, thickness, height, er):
    """Turns side by side as one line from the inner edge to the outer one, F/um.

    The gaps are far narrower than the oxide below, so the neighbours share their fringe
    field and only the outer edges of the winding keep theirs.
    """
    span = turns * width + (turns - 1) * spacing
    return line_to_ground(span, thickness, height, er)


def oxide_capacitance(g, stack):
    """Capacitance of the whole spiral to the substrate surface, F."""
    return _oxide_capacitance(g, stack, DRAWN)


def _oxide_capacitance(g, stack, layers):
    winding = stack.conductor(layers.winding)
    underpass = stack.conductor(layers.underpass)
    height, er = stack.dielectric_between(0.0, winding.bottom)
    per_turn = g.tm2_length / g.turns
    total = winding_to_ground(g.turns, g.width, g.pitch - g.width, winding.thickness,
                              height, er) * per_turn
    height, er = stack.dielectric_between(0.0, underpass.bottom)
    return total + line_to_ground(g.width, underpass.thickness, height, er) * g.tm1_length


def crossing_capacitance(g, stack):
    """Overlap of the TopMetal1 underpasses and leads with the turns they cross, F."""
    return _crossing_capacitance(g, stack, DRAWN)


def _crossing_capacitance(g, stack, layers):
    tm1, tm2 = sorted((stack.conductor(layers.underpass), stack.conductor(layers.winding)),
                      key=lambda layer: layer.bottom)
    height, er = stack.dielectric_between(tm1.top, tm2.bottom)
    area = (g.turns - 1) * (math.sqrt(2) + 2) * g.width ** 2
    return EPS0 * er * area / height


def substrate(g, stack):
    """Rsi and Csi of one port: half the metal area over an equivalent depth of silicon."""
    area = g.width * (g.tm2_length + g.tm1_length)
    radius = math.sqrt(area / math.pi)
    depth = min(math.pi * radius / 4, stack.substrate_um)  # spreading from a disk, rho / 4a
    rho = stack.substrate_ohm_cm * 1e4  # ohm um
    rsi = rho * depth / (area / 2)
    csi = EPS0 * EPS_SI * (area / 2) / depth
    return rsi, csi


@dataclass
class Model:
    """Lumped two-port of Fig. 1, SI units; the shunt values are per port.

    The series branch is the two ladders (at the reference sheets, scaled to the corner's),
    the via arrays and the coupled inductance, with Cs across them.
    """
    geometry: Geometry
    metals: Metals
    freq: float
    l: float
    cs: float
    cox: float
    rsi: float
    csi: float
    winding: Ladder
    underpass: Ladder
    scales: tuple
    r_via: float
    coupling: float = HALF_COUPLING

    @property
    def l_coupled(self):
        return self.l + self.winding.offset + self.underpass.offset

    @property
    def l_half(self):
        return self.l_coupled / (2 * (1 + self.coupling))

    def conductor(self, freq):
        """r and L of the series branch without Cs, as one impedance."""
        omega = 2 * math.pi * np.asarray(freq, dtype=float)
        return (self.winding.impedance(freq, self.scales[0])
                + self.underpass.impedance(freq, self.scales[1])
                + self.r_via + 1j * omega * self.l_coupled)

    def resistance(self, freq):
        return self.conductor(freq).real

    @property
    def r(self):
        return float(self.resistance(self.freq))

    @property
    def r_dc(self):
        return self.scales[0] * self.winding.r0 + self.scales[1] * self.underpass.r0 + self.r_via

    def series(self, freq):
        """Z_B: the conductor with Cs across it."""
        omega = 2 * math.pi * np.asarray(freq, dtype=float)
        return 1 / (1 / self.conductor(freq) + 1j * omega * self.cs)

    def shunt(self, freq):
        """Z_A of one port: Cox in series with Rsi parallel to Csi."""
        omega = 2 * math.pi * np.asarray(freq, dtype=float)
        return 1 / (1j * omega * self.cox) + self.rsi / (1 + 1j * omega * self.rsi * self.csi)

    def y_matrix(self, freq):
        y_b = 1 / self.series(freq)
        y_a = 1 / self.shunt(freq)
        y = np.empty(np.shape(y_b) + (2, 2), dtype=complex)
        y[..., 0, 0] = y[..., 1, 1] = y_a + y_b
        y[..., 0, 1] = y[..., 1, 0] = -y_b
        return y

    def z_matrix(self, freq):
        return np.linalg.inv(self.y_matrix(freq))


REFERENCE = "tt"
SOLVE = "solve"
CLOSED = "closed"
ROUTES = (SOLVE, CLOSED)


def ladders(g, stack, layers, route):
    """The two ladders at the reference corner, fitted to the solve or to the closed form."""
    if route not in ROUTES:
        raise GeometryError(f"route '{route}' is not one of {', '.join(ROUTES)}")
    # the fit depends on the stack only through the two thicknesses
    key = (g, layers, route) + tuple(stack.conductor(name).thickness
                                     for name in (layers.winding, layers.underpass))
    if key not in _LADDERS:
        response = solved if route == SOLVE else closed_form
        freqs = np.geomspace(*LADDER_SPAN)
        _LADDERS[key] = tuple(fit_ladder(part) for part in
                              response(g, stack, CORNERS[REFERENCE], freqs, layers))
    return _LADDERS[key]


_LADDERS = {}


def model(g, stack=None, metals=None, freq=5.2e9, route=SOLVE):
    """The lumped model; freq is the operating point where r is reported."""
    return layered_model(g, DRAWN, stack, metals, freq, route)


def layered_model(g, layers, stack=None, metals=None, freq=5.2e9, route=SOLVE):
    """The lumped model with the winding and the underpass on the given layers."""
    stack = stack or read_stack()
    metals = metals or CORNERS["tt"]
    if not freq > 0:
        raise GeometryError(f"model frequency {freq} Hz must be positive")
    reference = CORNERS[REFERENCE]
    scales = tuple(layers.sheet(name, metals, stack) / layers.sheet(name, reference, stack)
                   for name in (layers.winding, layers.underpass))
    winding, underpass = ladders(g, stack, layers, route)
    inductance = (l_current_sheet(g) + _feed_loop(g, stack, layers)) * 1e-9
    rsi, csi = substrate(g, stack)
    return Model(g, metals, freq, inductance, _crossing_capacitance(g, stack, layers),
                 _oxide_capacitance(g, stack, layers) / 2, rsi, csi, winding, underpass,
                 scales, via_resistance(g, stack, layers))
