"""The fitted lumped model of Table 2 in A Q-Factor Enhancement Technique for MMIC Inductors."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from .twoport import DIFFERENTIAL, SINGLE_ENDED, q_factor

# section IV: the simulated low-frequency values that the fit used
L = 8.3e-9
R = 7.9
SPAN = (0.1e9, 10e9)


@dataclass(frozen=True)
class Fit:
    c1: float
    c2: float
    r1: float
    paper: str
    quoted: tuple


# Table 2, and the peak Q quoted in section IV
FITS = {
    SINGLE_ENDED: Fit(135e-15, 162e-15, 358.0, "6.6 at 1.6 GHz, measured and simulated",
                      (("measured", 6.6, 1.6e9), ("simulated", 6.6, 1.6e9))),
    DIFFERENTIAL: Fit(95e-15, 62e-15, 1000.0, "9.7 measured and 10.3 simulated at 2.5 GHz",
                      (("measured", 9.7, 2.5e9), ("simulated", 10.3, 2.5e9))),
}


def impedance(fit, freq):
    """L and r in series, in parallel with C1 in series with R1 parallel to C2.

    Fig. 9 is not in our copy of the paper, so this topology is our reading of the text.
    """
    omega = 2 * math.pi * np.asarray(freq, dtype=float)
    inductor = R + 1j * omega * L
    parasitic = 1 / (1j * omega * fit.c1) + fit.r1 / (1 + 1j * omega * fit.r1 * fit.c2)
    return inductor * parasitic / (inductor + parasitic)


def peak(fit, low=SPAN[0], high=SPAN[1], points=2000):
    """Peak Q and its frequency, refined between the points of a log sweep."""
    freq = np.geomspace(low, high, points)
    k = int(np.clip(np.argmax(q_factor(impedance(fit, freq))), 1, points - 2))
    found = minimize_scalar(lambda f: -q_factor(impedance(fit, f)),
                            bounds=(freq[k - 1], freq[k + 1]), method="bounded",
                            options={"xatol": 1e3})
    return float(found.x), float(-found.fun)


def comparison():
    return {name: (fit, *peak(fit)) for name, fit in FITS.items()}
