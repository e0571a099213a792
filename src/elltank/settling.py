"""How long the VCO takes to settle after en or a bank code change, from the buffer's waveform."""

import numpy as np

from .waveform import RISING, WaveformError, crossings, whole_periods

# half periods in one frequency sample
WINDOW = 8
# the end of a record that gives the settled frequency
HOLD = 10e-9
SWING = 0.4
# longest half period that still counts as oscillating
GAP = 1e-9
# the two halves of the settled record agree within this fraction of the tolerance
DRIFT = 0.1


def code_step(code_from, f_from, code_to, f_to):
    """The frequency step at code_to towards its neighbour on the side of code_from.

    The bank adds the same capacitance for every code, so 1/f^2 is taken as a line over the
    code through the two known points."""
    if code_from == code_to:
        raise WaveformError(f"code {code_to} does not step")
    if not (f_from > 0 and f_to > 0):
        raise WaveformError(f"frequencies {f_from!r} and {f_to!r} Hz")
    slope = (f_to ** -2 - f_from ** -2) / (code_to - code_from)
    if not slope > 0:
        raise WaveformError(f"the frequency does not fall from code {min(code_from, code_to)} "
                            f"to code {max(code_from, code_to)}")
    neighbour = f_to ** -2 + slope * (1 if code_from > code_to else -1)
    if not neighbour > 0:
        raise WaveformError(f"no frequency for the neighbour of code {code_to}")
    return abs(f_to - neighbour ** -0.5)


def mean_frequency(edges, start, stop):
    """From the zero crossings between start and stop."""
    inside = [t for t in edges if start <= t <= stop]
    if len(inside) < 3:
        raise WaveformError(f"{len(inside)} zero crossings from {start * 1e9:.3f} to "
                            f"{stop * 1e9:.3f} ns")
    return whole_periods(inside)


def settled(time, diff, hold=HOLD):
    """The frequency over the last hold of the record, and how far its two halves differ."""
    edges = crossings(time, diff)
    end = time[-1]
    if end - time[0] < hold:
        raise WaveformError(f"the record is shorter than {hold * 1e9:g} ns")
    whole = mean_frequency(edges, end - hold, end)
    early = mean_frequency(edges, end - hold, end - hold / 2)
    late = mean_frequency(edges, end - hold / 2, end)
    return whole, abs(late - early)


def cycle_swings(time, diff):
    """(end, peak-to-peak) of every cycle between rising zero crossings."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    edges = crossings(time, diff, direction=RISING)
    found = []
    for begin, end in zip(edges, edges[1:]):
        inside = diff[(time >= begin) & (time <= end)]
        if inside.size:
            found.append((end, float(inside.max() - inside.min())))
    return found


def least_swing(time, diff, start):
    """The smallest peak-to-peak of the cycles that begin at or after start."""
    time = np.asarray(time, dtype=float)
    keep = time >= start
    cycles = cycle_swings(time[keep], np.asarray(diff, dtype=float)[keep])
    if not cycles:
        raise WaveformError(f"no whole cycle after {start * 1e9:.3f} ns")
    return min(swing for _, swing in cycles)


def settle_time(time, diff, start, reference, tolerance, threshold=SWING, hold=HOLD):
    """Time from start until the frequency stays within tolerance of reference and every cycle
    swings at least threshold; None when that does not hold over the last hold of the record.

    The frequency is sampled over WINDOW half periods at every zero crossing, and a sample or
    a cycle outside the bounds holds the settling time up to its end."""
    edges = crossings(time, diff)
    end = time[-1]
    if not edges or end - edges[-1] > GAP:
        return None
    late = start
    for first, last in zip(edges, edges[1:]):
        if last > start and last - first > GAP:
            late = max(late, last)
    for index in range(len(edges) - WINDOW):
        stop = edges[index + WINDOW]
        if stop <= start:
            continue
        sample = WINDOW / (2 * (stop - edges[index]))
        if abs(sample - reference) > tolerance:
            late = max(late, stop)
    for stop, swing in cycle_swings(time, diff):
        if stop > start and swing < threshold:
            late = max(late, stop)
    if end - late < hold:
        return None
    return late - start
