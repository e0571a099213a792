"""Quasi-static solve of the winding's cross-section: filament currents and r(f), L(f)."""

import math
from dataclasses import dataclass

import numpy as np

MU0 = 4e-7 * math.pi  # H/m

# cells across the thickness and the width of every strip
THICKNESS_CELLS = 10
WIDTH_CELLS = 24

# the exact rectangle-to-rectangle integral is used for strips closer than this many widths
NEAR = 3.0


class MeshError(ValueError):
    pass


@dataclass(frozen=True)
class Section:
    """Strips of one layer side by side, each carrying the same series current.

    Edges in um from the axis of the spiral. The far side of the winding is the mirror image
    at -x with the opposite current, so the section as a whole carries no net current.
    """
    strips: tuple
    thickness: float
    resistivity: float  # ohm m

    def __post_init__(self):
        if not self.strips:
            raise MeshError("the section has no strip")
        if not (self.thickness > 0 and math.isfinite(self.thickness)):
            raise MeshError(f"strip thickness {self.thickness} um cannot be meshed")
        if not (self.resistivity > 0 and math.isfinite(self.resistivity)):
            raise MeshError(f"resistivity {self.resistivity} ohm m is not physical")
        last = 0.0
        for left, right in self.strips:
            if not (math.isfinite(left) and math.isfinite(right) and right > left):
                raise MeshError(f"strip from {left} to {right} um has no width")
            if not left > last:
                raise MeshError(f"strip from {left} to {right} um overlaps its neighbour "
                                "or the mirror axis")
            last = right


def winding(turns, width, pitch, inner, thickness, resistivity):
    """The turns of a spiral cut through its centre, inner turn first."""
    strips = tuple((inner / 2 + k * pitch, inner / 2 + k * pitch + width) for k in range(turns))
    return Section(strips, thickness, resistivity)


def lead_pair(width, distance, thickness, resistivity):
    """Two leads of opposite current, centres distance apart."""
    return Section(((distance / 2 - width / 2, distance / 2 + width / 2),), thickness,
                   resistivity)


# mesh
def cosine_edges(length, cells):
    """Cell edges that are finest at both surfaces, where skin and crowding put the current."""
    k = np.arange(cells + 1)
    return length / 2 * (1 - np.cos(math.pi * k / cells))


@dataclass(frozen=True)
class Mesh:
    x0: np.ndarray
    x1: np.ndarray
    y0: np.ndarray
    y1: np.ndarray
    strip: np.ndarray

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)

    @property
    def centre(self):
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2


def mesh(section, thickness_cells=THICKNESS_CELLS, width_cells=WIDTH_CELLS):
    if thickness_cells < 1 or width_cells < 1:
        raise MeshError(f"{thickness_cells} x {width_cells} cells cannot mesh a strip")
    ys = cosine_edges(section.thickness, thickness_cells)
    parts = []
    for index, (left, right) in enumerate(section.strips):
        xs = left + cosine_edges(right - left, width_cells)
        gx0, gy0 = np.meshgrid(xs[:-1], ys[:-1], indexing="ij")
        gx1, gy1 = np.meshgrid(xs[1:], ys[1:], indexing="ij")
        parts.append((gx0.ravel(), gx1.ravel(), gy0.ravel(), gy1.ravel(),
                      np.full(gx0.size, index)))
    x0, x1, y0, y1, strip = (np.concatenate(column) for column in zip(*parts))
    if np.any(x1 - x0 <= 0) or np.any(y1 - y0 <= 0):
        raise MeshError("the mesh has a cell of no size")
    return Mesh(x0, x1, y0, y1, strip)


# partial inductance
def _primitive(x, y):
    """F with d4F / dx2 dy2 = ln sqrt(x2 + y2); the four-fold integral of ln r over two
    rectangles is F summed over their sixteen corner differences."""
    x2, y2 = x * x, y * y
    r2 = x2 + y2
    log = np.log(np.where(r2 > 0, r2, 1.0))
    ax = np.where(x != 0, np.arctan(y / np.where(x != 0, x, 1.0)), 0.0)
    ay = np.where(y != 0, np.arctan(x / np.where(y != 0, y, 1.0)), 0.0)
    return ((x2 * y2 / 4 - x2 * x2 / 24 - y2 * y2 / 24) * log + x2 * x * y * ax / 3
            + x * y2 * y * ay / 3 - 25 / 24 * x2 * y2) / 2


def mean_log_exact(a, b):
    """Mean of ln r (r in um) between every cell of a and every cell of b, exactly."""
    total = 0.0
    for xa, sx in ((a.x0[:, None], -1), (a.x1[:, None], 1)):
        for xb, tx in ((b.x0[None, :], -1), (b.x1[None, :], 1)):
            for ya, sy in ((a.y0[:, None], -1), (a.y1[:, None], 1)):
                for yb, ty in ((b.y0[None, :], -1), (b.y1[None, :], 1)):
                    total = total + sx * tx * sy * ty * _primitive(xa - xb, ya - yb)
    return total / (a.area[:, None] * b.area[None, :])


def mean_log_centres(a, b, mirror=False):
    (xa, ya), (xb, yb) = a.centre, b.centre
    xb = -xb if mirror else xb
    return 0.5 * np.log((xa[:, None] - xb[None, :]) ** 2 + (ya[:, None] - yb[None, :]) ** 2)


def _subset(m, keep):
    return Mesh(m.x0[keep], m.x1[keep], m.y0[keep], m.y1[keep], m.strip[keep])


def inductance_matrix(section, m):
    """Partial inductance per length between the cells with the mirrored far side, H/m."""
    near = NEAR * max(right - left for left, right in section.strips)
    logs = np.empty((m.strip.size, m.strip.size))
    for i, (left_i, right_i) in enumerate(section.strips):
        rows = m.strip == i
        a = _subset(m, rows)
        for j, (left_j, right_j) in enumerate(section.strips):
            columns = m.strip == j
            b = _subset(m, columns)
            gap = max(left_j - right_i, left_i - right_j)
            block = mean_log_exact(a, b) if gap < near else mean_log_centres(a, b)
            logs[np.ix_(rows, columns)] = block
    far = mean_log_centres(m, m, mirror=True)
    return MU0 / (2 * math.pi) * (far - logs)


# the solve
@dataclass(frozen=True)
class Solution:
    """Per-length impedance of each strip at each frequency, ohm/m, with the DC values."""
    freq: np.ndarray
    impedance: np.ndarray  # (frequencies, strips)
    r_dc: np.ndarray
    l_dc: np.ndarray

    @property
    def r(self):
        return self.impedance.real

    @property
    def l(self):
        return self.impedance.imag / (2 * math.pi * self.freq[:, None])


def solve(section, freqs, thickness_cells=THICKNESS_CELLS, width_cells=WIDTH_CELLS):
    """Every strip carries 1 A; the cells of a strip share its voltage drop per length."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MeshError(f"solve frequencies {freqs} must be positive")
    m = mesh(section, thickness_cells, width_cells)
    inductance = inductance_matrix(section, m)
    resistance = section.resistivity / (m.area * 1e-12)
    count = len(section.strips)
    incidence = np.zeros((m.strip.size, count))
    incidence[np.arange(m.strip.size), m.strip] = 1.0

    areas = incidence.T @ m.area
    uniform = incidence * (m.area / areas[m.strip])[:, None]
    r_dc = section.resistivity / (areas * 1e-12)
    l_dc = uniform.T @ inductance @ uniform.sum(axis=1)

    impedance = np.empty((freqs.size, count), dtype=complex)
    for k, freq in enumerate(freqs):
        z = np.diag(resistance).astype(complex) + 2j * math.pi * freq * inductance
        admittance = np.linalg.solve(z, incidence)
        voltage = np.linalg.solve(incidence.T @ admittance, np.ones(count))
        impedance[k] = voltage
    return Solution(freqs, impedance, r_dc, l_dc)


# low-frequency moments
def moments(section, weights, thickness_cells=THICKNESS_CELLS, width_cells=WIDTH_CELLS):
    """alpha and beta of R(omega) / R_dc = 1 + alpha omega^2 + beta omega^4 for the strips in
    series, each counted over its own length (weights).

    The strip admittance (B' (R + sM)^-1 B) is expanded in s and inverted as a power series,
    so only the DC matrices are needed.
    """
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (len(section.strips),) or not np.all(weights > 0):
        raise MeshError(f"strip lengths {weights} do not fit {len(section.strips)} strips")
    m = mesh(section, thickness_cells, width_cells)
    inductance = inductance_matrix(section, m)
    conductance = m.area * 1e-12 / section.resistivity
    count = len(section.strips)
    incidence = np.zeros((m.strip.size, count))
    incidence[np.arange(m.strip.size), m.strip] = 1.0

    admittance = []
    term = conductance[:, None] * incidence
    for k in range(5):
        admittance.append((-1) ** k * (incidence.T @ term))
        term = conductance[:, None] * (inductance @ term)
    inverse = np.linalg.inv(admittance[0])
    impedance = [inverse]
    for k in range(1, 5):
        total = sum(admittance[j] @ impedance[k - j] for j in range(1, k + 1))
        impedance.append(-inverse @ total)
    z = [weights @ block @ np.ones(count) for block in impedance]
    # at s = j omega only the even terms are real: z0 - z2 omega^2 + z4 omega^4
    return -z[2] / z[0], z[4] / z[0]


def strip_factor(thickness, depth):
    """R(f) / R(DC) of a slab with the field on both faces, exactly."""
    u = np.asarray(thickness / depth, dtype=float)
    return u / 2 * (np.sinh(u) + np.sin(u)) / (np.cosh(u) - np.cos(u))


def skin_depth(resistivity, freq):
    """m, for resistivity in ohm m."""
    return np.sqrt(resistivity / (math.pi * np.asarray(freq, dtype=float) * MU0))


@dataclass(frozen=True)
class Crowding:
    """R(f) / R(DC) = strip factor of the thickness times 1 + height u / (1 + u), u = (f / corner)^2.

    The two constants are the first two low-frequency moments of the section once the strip
    factor's own are divided out, so the one-pole term is their Pade form (tank datasheet,
    section Closed form).
    """
    thickness: float   # m
    resistivity: float
    height: float
    corner: float      # Hz

    def factor(self, freq):
        freq = np.asarray(freq, dtype=float)
        depth = skin_depth(self.resistivity, np.where(freq > 0, freq, 1.0))
        strip = np.where(freq > 0, strip_factor(self.thickness, depth), 1.0)
        u = (freq / self.corner) ** 2
        return strip * (1 + self.height * u / (1 + u))


def crowding(section, weights, thickness_cells=4, width_cells=8):
    alpha, beta = moments(section, weights, thickness_cells, width_cells)
    # the field lies along the wider faces, so the strip factor takes the thinner dimension
    thickness = min(section.thickness, min(right - left for left, right in section.strips)) * 1e-6
    # strip factor 1 + x / 180 - x^2 / 75600 with x = (t / delta)^4 = q omega^2
    q = (MU0 * thickness ** 2 / (2 * section.resistivity)) ** 2
    first = alpha - q / 180
    second = beta + q ** 2 / 75600 - q / 180 * first
    if not (first > 0 and second < 0):
        # a turn about as wide as it is thick: the field wraps round every face, so the strip
        # factor alone is taken, of the thickness that gives the section's own first moment
        if not alpha > 0:
            raise MeshError(f"the section's first moment {alpha:.3g} s^2 is not positive, "
                            "so no closed form holds for it")
        thickness = math.sqrt(2 * section.resistivity * math.sqrt(180 * alpha) / MU0)
        return Crowding(thickness, section.resistivity, 0.0, math.inf)
    corner = math.sqrt(-first / second) / (2 * math.pi)
    return Crowding(thickness, section.resistivity, -first ** 2 / second, corner)


# capacitance to the substrate, a second opinion on the closed form
PANELS = (24, 8)  # along the width and the thickness of every strip


def _segment_log(u, v, length):
    """Integral of ln r over a segment of the given length, for a point at u along it and v off."""
    def primitive(a):
        r2 = a * a + v * v
        log = np.where(r2 > 0, 0.5 * np.log(np.where(r2 > 0, r2, 1.0)), 0.0)
        angle = np.where(v > 0, v * np.arctan(a / np.where(v > 0, v, 1.0)), 0.0)
        return a * log - a + angle
    return primitive(length - u) - primitive(-u)


def capacitance(section, height, er, panels=PANELS):
    """Capacitance per um of the strips, all at one potential, to a plane height um below them,
    in one dielectric; charge panels on every face and the plane as an image, F/um."""
    from .stack import EPS0

    if not height > 0:
        raise MeshError(f"height {height} um over the substrate cannot be meshed")
    starts, ends = [], []
    for left, right in section.strips:
        bottom, top = height, height + section.thickness
        corners = [(left, bottom), (right, bottom), (right, top), (left, top), (left, bottom)]
        for (xa, ya), (xb, yb), count in zip(corners, corners[1:], panels * 2):
            cuts = cosine_edges(1.0, count)
            for c0, c1 in zip(cuts, cuts[1:]):
                starts.append((xa + (xb - xa) * c0, ya + (yb - ya) * c0))
                ends.append((xa + (xb - xa) * c1, ya + (yb - ya) * c1))
    starts, ends = np.array(starts), np.array(ends)
    lengths = np.hypot(*(ends - starts).T)
    direction = (ends - starts) / lengths[:, None]
    middle = (starts + ends) / 2

    def logs(mirror):
        sign = np.array([1.0, -1.0 if mirror else 1.0])
        origin, along = starts * sign, direction * sign
        offset = middle[:, None, :] - origin[None, :, :]
        u = offset[..., 0] * along[None, :, 0] + offset[..., 1] * along[None, :, 1]
        v = np.abs(offset[..., 0] * along[None, :, 1] - offset[..., 1] * along[None, :, 0])
        return _segment_log(u, v, lengths[None, :])

    potential = (logs(True) - logs(False)) / (2 * math.pi * EPS0 * er)
    charge = np.linalg.solve(potential, np.ones(lengths.size))
    return float(charge @ lengths)
