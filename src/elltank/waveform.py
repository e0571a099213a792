"""Waveforms that the benches write with wrdata, and the measures taken on them."""

import re
from pathlib import Path

import numpy as np

RISING = "rising"
FALLING = "falling"


class WaveformError(Exception):
    pass


# wrdata files
def read_waves(path):
    """Columns of one wrdata file (one time scale, names on the first line, # lines left out)."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path} cannot be read: {error}") from None
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number}: {len(fields)} fields under "
                                f"{len(names)} names")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise WaveformError(f"{path} line {number}: not a number") from None
    if "time" not in columns:
        raise WaveformError(f"{path} has no time column")
    return columns


def flat(name):
    """A net's vector as signoff writes it for an extracted cell, whose inner nets are named by
    their path below the cell with underscores: v(xdut.xcore.ng) as v(xdut.xcore_ng)."""
    match = re.fullmatch(r"v\(([^.()]+)\.([^()]+\.[^()]+)\)", name)
    return f"v({match.group(1)}.{match.group(2).replace('.', '_')})" if match else None


def column(waves, name, path):
    if name in waves:
        return waves[name]
    if flat(name) in waves:
        return waves[flat(name)]
    raise WaveformError(f"{path} has no vector {name}")


# crossings
def crossings(axis, values, level=0.0, direction=None):
    """Where values pass level, interpolated linearly between samples.

    direction is RISING, FALLING or None for both. A sample exactly at level counts once, on the
    side it is reached from.
    """
    axis = np.asarray(axis, dtype=float)
    shifted = np.asarray(values, dtype=float) - level
    before, after = shifted[:-1], shifted[1:]
    rise = (before < 0) & (after >= 0)
    fall = (before > 0) & (after <= 0)
    if direction == RISING:
        chosen = rise
    elif direction == FALLING:
        chosen = fall
    elif direction is None:
        chosen = rise | fall
    else:
        raise ValueError(f"direction {direction!r}")
    found = []
    for index in np.flatnonzero(chosen):
        a, b = shifted[index], shifted[index + 1]
        found.append(float(axis[index] + (axis[index + 1] - axis[index]) * a / (a - b)))
    return found


def frequency(times, count):
    """From the last count + 1 zero crossings of either direction: count half periods."""
    if len(times) < count + 1:
        raise WaveformError(f"{len(times)} zero crossings, {count + 1} needed")
    last = times[-(count + 1):]
    return count / (2 * (last[-1] - last[0]))


def whole_periods(times):
    """Frequency from crossings of either direction, over whole periods only.

    An odd count of half periods starts and ends on crossings of opposite direction, and an
    uneven duty cycle (an offset between outp and outn, say) then moves the figure, so the last
    crossing is dropped in that case."""
    if (len(times) - 1) % 2:
        times = times[:-1]
    if len(times) < 3:
        raise WaveformError(f"{len(times)} zero crossings, 3 needed for a whole period")
    return (len(times) - 1) / (2 * (times[-1] - times[0]))


# picking
def _pick(pairs, better):
    if not pairs:
        raise WaveformError("nothing to compare")
    best = pairs[0]
    for pair in pairs[1:]:
        if better(pair[0], best[0]):
            best = pair
    return best


def greatest(pairs):
    """The largest (value, where) of a list; ties keep the first."""
    return _pick(pairs, lambda a, b: a > b)


def least(pairs):
    """The smallest (value, where) of a list; ties keep the first."""
    return _pick(pairs, lambda a, b: a < b)


def mean(values):
    return sum(values) / len(values)


def emit(notes, lines):
    """The notes, then each figure as 'name = number' for signoff."""
    for note in notes:
        print(note)
    for name, value in lines:
        print(f"{name} = {value:.6g}")
