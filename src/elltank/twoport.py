"""Two-port analysis of the spiral: Z, Y and S, the input impedances and Q."""

import math
import re
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, minimize_scalar

from .waveform import FALLING, crossings

Z0 = 50.0
SINGLE_ENDED = "single-ended"
DIFFERENTIAL = "differential"


class TwoPortError(ValueError):
    pass


def frequencies(freqs):
    """Frequencies in Hz as an array; refuse an empty, non-positive or non-increasing list."""
    try:
        values = np.asarray(freqs, dtype=float).reshape(-1)
    except (TypeError, ValueError):
        raise TwoPortError(f"frequency list {freqs!r} is not a list of numbers") from None
    if values.size == 0:
        raise TwoPortError("the frequency list is empty")
    if not np.all(np.isfinite(values)) or values[0] <= 0:
        raise TwoPortError(f"frequencies must be positive and finite (first {values[0]:g} Hz)")
    falls = np.flatnonzero(np.diff(values) <= 0)
    if falls.size:
        index = falls[0]
        raise TwoPortError(f"the frequency list is not increasing: {values[index]:g} Hz "
                           f"is followed by {values[index + 1]:g} Hz")
    return values


# input impedances, eq. (3) and (4), from Z
def zse_from_z(z):
    return z[..., 0, 0] - z[..., 0, 1] * z[..., 1, 0] / z[..., 1, 1]


def zd_from_z(z):
    return z[..., 0, 0] + z[..., 1, 1] - z[..., 0, 1] - z[..., 1, 0]


# the same from S
def zse_from_s(s, z0=Z0):
    # eq. (3) needs the S11 of the one-port left with port 2 shorted (a load of -1)
    s11 = s[..., 0, 0] - s[..., 0, 1] * s[..., 1, 0] / (1 + s[..., 1, 1])
    return z0 * (1 + s11) / (1 - s11)


def zd_from_s(s, z0=Z0):
    # S11 - S21 is the mixed-mode Sdd11 = (S11 - S12 - S21 + S22) / 2 only because the spiral
    # is symmetric. It is referred to the differential port, two Z0 ports in series, so 2 Z0.
    s_d = s[..., 0, 0] - s[..., 1, 0]
    return 2 * z0 * (1 + s_d) / (1 - s_d)


def q_factor(z):
    """Eq. (1) with L taken as Im(Z) / 2 pi f."""
    return z.imag / z.real


@dataclass
class TwoPort:
    freq: np.ndarray
    z: np.ndarray
    y: np.ndarray
    s: np.ndarray

    @classmethod
    def from_model(cls, model, freqs):
        freq = frequencies(freqs)
        z = model.z_matrix(freq)
        return cls(freq, z, model.y_matrix(freq), skrf.network.z2s(z, Z0))

    @classmethod
    def from_s(cls, freqs, s):
        freq = frequencies(freqs)
        s = np.asarray(s, dtype=complex)
        if s.shape != (freq.size, 2, 2):
            raise TwoPortError(f"S has shape {s.shape}, not ({freq.size}, 2, 2)")
        return cls(freq, skrf.network.s2z(s, Z0), skrf.network.s2y(s, Z0), s)

    @property
    def omega(self):
        return 2 * math.pi * self.freq

    @property
    def zse(self):
        return zse_from_z(self.z)

    @property
    def zd(self):
        return zd_from_z(self.z)

    @property
    def zse_s(self):
        return zse_from_s(self.s)

    @property
    def zd_s(self):
        return zd_from_s(self.s)

    @property
    def q_se(self):
        return q_factor(self.zse)

    @property
    def q_d(self):
        return q_factor(self.zd)

    @property
    def series(self):
        """The series branch -1 / Y21, Cs included."""
        return -1 / self.y[:, 1, 0]

    @property
    def l(self):
        return self.series.imag / self.omega

    @property
    def r(self):
        return self.series.real

    def at(self, freqs):
        """The two-port at other frequencies inside its own span, S interpolated linearly."""
        freq = frequencies(freqs)
        low, high = self.freq[0], self.freq[-1]
        outside = freq[(freq < low * (1 - 1e-12)) | (freq > high * (1 + 1e-12))]
        if outside.size:
            raise TwoPortError(f"{outside[0] / 1e9:g} GHz is outside the data "
                               f"({low / 1e9:g} to {high / 1e9:g} GHz)")
        s = np.empty((freq.size, 2, 2), dtype=complex)
        for i in range(2):
            for j in range(2):
                s[:, i, j] = (np.interp(freq, self.freq, self.s[:, i, j].real)
                              + 1j * np.interp(freq, self.freq, self.s[:, i, j].imag))
        return TwoPort.from_s(freq, s)


# excitation choice
@dataclass(frozen=True)
class Choice:
    freq: float
    q_se: float
    q_d: float

    @property
    def excitation(self):
        return DIFFERENTIAL if self.q_d > self.q_se else SINGLE_ENDED

    @property
    def gain(self):
        """100 (Qd - Qse) / Qse in percent; NaN where the single-ended spiral is not inductive."""
        if not self.q_se > 0:
            return math.nan
        return 100 * (self.q_d - self.q_se) / self.q_se


def choose(freq, q_se, q_d):
    if not (q_se > 0 or q_d > 0):
        raise TwoPortError(f"the spiral is not inductive at {freq / 1e9:g} GHz "
                           f"(Qse {q_se:.3g}, Qd {q_d:.3g})")
    return Choice(float(freq), float(q_se), float(q_d))


# peaks and self-resonances
def grid_peak(freq, q):
    k = int(np.argmax(q))
    return float(freq[k]), float(q[k])


@dataclass(frozen=True)
class Landmarks:
    peak_se: tuple
    peak_d: tuple
    srf_se: float
    srf_d: float


def data_landmarks(twoport):
    """Peaks and self-resonances on the data's own points."""
    srf_se = crossings(twoport.freq, twoport.zse.imag, direction=FALLING)
    srf_d = crossings(twoport.freq, twoport.zd.imag, direction=FALLING)
    return Landmarks(grid_peak(twoport.freq, twoport.q_se), grid_peak(twoport.freq, twoport.q_d),
                     srf_se[0] if srf_se else math.nan, srf_d[0] if srf_d else math.nan)


SEARCH = (0.05e9, 500e9, 3000)


def model_landmarks(model):
    """Peaks and first self-resonances of the model, refined between the points of a log sweep."""
    grid = TwoPort.from_model(model, np.geomspace(*SEARCH))

    def impedance(route, freq):
        return route(model.z_matrix(np.array([freq]))[0])

    def refine_peak(route, q):
        k = int(np.clip(np.argmax(q), 1, q.size - 2))
        found = minimize_scalar(lambda f: -q_factor(impedance(route, f)),
                                bounds=(grid.freq[k - 1], grid.freq[k + 1]), method="bounded",
                                options={"xatol": grid.freq[k] * 1e-9})
        return float(found.x), float(-found.fun)

    def refine_zero(route, x):
        found = crossings(grid.freq, x, direction=FALLING)
        if not found:
            return math.nan
        k = int(np.searchsorted(grid.freq, found[0])) - 1
        return brentq(lambda f: impedance(route, f).imag, grid.freq[k], grid.freq[k + 1],
                      xtol=1e-3, rtol=1e-12)

    return Landmarks(refine_peak(zse_from_z, grid.q_se), refine_peak(zd_from_z, grid.q_d),
                     refine_zero(zse_from_z, grid.zse.imag), refine_zero(zd_from_z, grid.zd.imag))


def series_resonance(model):
    """Where the series branch (the ladder and L with Cs across) stops being inductive, Hz;
    zero when it never is."""
    grid = np.geomspace(*SEARCH)
    reactance = model.series(grid).imag
    found = crossings(grid, reactance, direction=FALLING)
    if not found:
        return 0.0 if reactance[0] <= 0 else math.inf
    k = int(np.searchsorted(grid, found[0])) - 1
    return brentq(lambda f: model.series(f).imag, grid[k], grid[k + 1], xtol=1e-3, rtol=1e-12)


def data_resonance(twoport):
    """Where the series branch of the data first stops being inductive, Hz (inf if never)."""
    found = crossings(twoport.freq, twoport.series.imag, direction=FALLING)
    return found[0] if found else math.inf


def check_inductive(freqs, resonance):
    """Refuse frequencies at or above the series branch's resonance, where L turns negative."""
    past = np.asarray(freqs)[np.asarray(freqs) >= resonance]
    if past.size:
        raise TwoPortError(f"{past[0] / 1e9:g} GHz is past {resonance / 1e9:.4g} GHz, where the "
                           "series branch stops being inductive and L turns negative")


# Touchstone
def write_touchstone(path, twoport, comment):
    network = skrf.Network(frequency=skrf.Frequency.from_f(twoport.freq, unit="hz"),
                           s=twoport.s, z0=Z0, name=Path(path).stem, comments=comment)
    text = network.write_touchstone(return_string=True, skrf_comment=False, form="ri")
    Path(path).write_text(text)
    return Path(path)


ROW = 9  # frequency and four complex S values
_OPTION = re.compile(r"^#\s*(?:(?:[kmg]?hz)\s*|s\s*|ri\s*|ma\s*|db\s*|r\s+[-+0-9.eE]+\s*)*$", re.I)


def read_touchstone(path):
    """A two-port Touchstone file (S, any unit and format) as a TwoPort at Z0."""
    path = Path(path)
    suffix = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if not suffix:
        raise TwoPortError(f"{path}: not a Touchstone file name (a two-port ends in .s2p)")
    ports = int(suffix.group(1))
    if ports != 2:
        raise TwoPortError(f"{path}: a {ports}-port Touchstone file, but a two-port is needed")
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise TwoPortError(f"cannot read {path}: {error.strerror}") from None

    if "\0" in text:
        raise TwoPortError(f"{path}: not a Touchstone file (not text)")

    # check every line first, because the reader's own errors give no line number and it
    # silently drops points that are out of order
    rows = 0
    options = 0
    last = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            options += 1
            if not _OPTION.match(line):
                raise TwoPortError(f"{path}:{number}: cannot read the option line '{line}' "
                                   "(S parameters in RI, MA or DB are read)")
            continue
        if line.startswith("["):
            keyword = re.match(r"\[number of ports\]\s*(\S+)", line, re.I)
            if keyword and keyword.group(1) != "2":
                raise TwoPortError(f"{path}:{number}: {keyword.group(1)} ports, but a two-port "
                                   "is needed")
            continue

        tokens = line.split()
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise TwoPortError(f"{path}:{number}: cannot read '{raw.strip()}'") from None
        if len(values) != ROW:
            raise TwoPortError(f"{path}:{number}: {len(values)} numbers, but a two-port row "
                               f"holds {ROW} (frequency and four complex S values)")
        for token, value in zip(tokens, values):
            if not math.isfinite(value):
                raise TwoPortError(f"{path}:{number}: '{token}' is not a finite number")
        if not values[0] > 0:
            raise TwoPortError(f"{path}:{number}: frequency {tokens[0]} is not positive")
        if last is not None and values[0] <= last:
            raise TwoPortError(f"{path}:{number}: frequency {tokens[0]} does not rise above "
                               f"the {last:g} before it")
        last = values[0]
        rows += 1
    if options != 1:
        raise TwoPortError(f"{path}: {options} option lines ('# ...'), exactly one is needed")
    if rows == 0:
        raise TwoPortError(f"{path}: no data rows")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise TwoPortError(f"{path}: {error}") from None
    if network.nports != 2:
        raise TwoPortError(f"{path}: {network.nports} ports, but a two-port is needed")
    if network.f.size != rows:
        raise TwoPortError(f"{path}: scikit-rf read {network.f.size} of {rows} points")
    if not np.allclose(network.z0, Z0):
        network.renormalize(Z0)
    return TwoPort.from_s(network.f, network.s)


# report
def table(twoport, freqs):
    """L and r of the series branch, Qse, Qd and the gain at the asked frequencies."""
    points = twoport.at(freqs)
    rows = []
    for k, freq in enumerate(points.freq):
        choice = Choice(freq, points.q_se[k], points.q_d[k])
        rows.append(dict(freq=freq, l=points.l[k], r=points.r[k], q_se=choice.q_se,
                         q_d=choice.q_d, gain=choice.gain))
    return rows


def report(twoport, freqs, operating, landmarks):
    lines = [f"{'f GHz':>8} {'L nH':>8} {'r ohm':>8} {'Qse':>7} {'Qd':>7} {'gain %':>8}"]
    for row in table(twoport, freqs):
        lines.append(f"{row['freq'] / 1e9:8.3f} {row['l'] * 1e9:8.4f} {row['r']:8.3f} "
                     f"{row['q_se']:7.2f} {row['q_d']:7.2f} {row['gain']:8.2f}")
    point = twoport.at([operating])
    choice = choose(operating, point.q_se[0], point.q_d[0])
    lines.append(f"excitation at {operating / 1e9:g} GHz: {choice.excitation} "
                 f"(Qse {choice.q_se:.2f}, Qd {choice.q_d:.2f}, gain {choice.gain:+.2f} %)")
    for name, (freq, q) in (("single-ended", landmarks.peak_se), ("differential", landmarks.peak_d)):
        lines.append(f"peak Q {name}: {q:.2f} at {freq / 1e9:.3f} GHz")
    for name, freq in (("single-ended", landmarks.srf_se), ("differential", landmarks.srf_d)):
        where = f"{freq / 1e9:.2f} GHz" if math.isfinite(freq) else "not in the data"
        lines.append(f"self-resonance {name}: {where}")
    return "\n".join(lines)
