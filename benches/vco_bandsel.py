"""Figures of the VCO band-select bench from the waveforms that benches/vco_bandsel.sp writes.

Run after each run of the deck, in the project's root, with SIGNOFF_DIR at the run's folder and
SIGNOFF_FTARGET at the target in Hz. Exits non-zero when a figure cannot be made."""

import os
import re
import sys
from pathlib import Path

from elltank.waveform import RISING, WaveformError, column, crossings, emit, read_waves

CODES = Path("design/bandsel/codes_tt.txt")
WINDOW_NS = 32.0
BITS = ("v(b0)", "v(b1)", "v(b2)", "v(b3)")
COUNT = tuple(f"v(c{bit})" for bit in range(9))


# inputs
def read_codes(path):
    """The bank's frequencies in GHz by code, from lines f_codeNN_ghz = value after a header."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path} cannot be read: {error}") from None
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        match = re.fullmatch(r"f_code(\d\d)_ghz = (\S+)", line.strip())
        try:
            code, value = int(match[1]), float(match[2])
        except (TypeError, ValueError):
            raise WaveformError(f"{path} line {number} is not f_codeNN_ghz = GHz") from None
        if code > 15 or code in found or not 1.0 < value < 20.0:
            raise WaveformError(f"{path} line {number} is not f_codeNN_ghz = GHz")
        found[code] = value
    if sorted(found) != list(range(16)):
        raise WaveformError(f"{path} lacks codes {sorted(set(range(16)) - set(found))}")
    frequencies = [found[code] for code in range(16)]
    for code in range(15):
        if not frequencies[code] > frequencies[code + 1]:
            raise WaveformError(f"{path} does not fall from code {code} to {code + 1}")
    return frequencies


def target_ghz(environment):
    text = environment.get("SIGNOFF_FTARGET")
    if text is None:
        raise WaveformError("SIGNOFF_FTARGET is not set")
    try:
        value = float(text) / 1e9
    except ValueError:
        raise WaveformError(f"SIGNOFF_FTARGET is not a number: {text!r}") from None
    if not 1.0 < value < 20.0:
        raise WaveformError(f"SIGNOFF_FTARGET is not a frequency in Hz: {text!r}")
    return value


# measures
def nearest_code(frequencies, ghz):
    """The code whose frequency is nearest the target; a tie keeps the lower code."""
    best = 0
    for code in range(1, len(frequencies)):
        if abs(frequencies[code] - ghz) < abs(frequencies[best] - ghz):
            best = code
    return best


def word(waves, names, index, level, path):
    return sum(1 << bit for bit, name in enumerate(names) if column(waves, name, path)[index] > level)


def sample(time, when):
    """The index of the last sample at or before a time."""
    index = 0
    while index + 1 < len(time) and time[index + 1] <= when:
        index += 1
    return index


def search(waves, path):
    """The code and flags once done rises, and every trial's code and count."""
    time = column(waves, "time", path)
    done = column(waves, "v(done)", path)
    level = max(column(waves, "v(b3)", path)) / 2
    if not level > 0.1:
        raise WaveformError("b3 never rose, so the logic never ran")
    rises = crossings(time, done, level, RISING)
    if not rises:
        raise WaveformError(f"the search did not finish in {time[-1] * 1e9:.0f} ns")
    last = len(time) - 1
    if time[last] - rises[0] < 1e-9:
        raise WaveformError("the run ends less than 1 ns after done")

    # Each decision changes the code, the count or done on one reference edge, so a trial's code
    # is read 1 ns before it and its count 1 ns after.
    decisions, before = [], (word(waves, BITS, 0, level, path), word(waves, COUNT, 0, level, path))
    for index in range(1, len(time)):
        now = (word(waves, BITS, index, level, path), word(waves, COUNT, index, level, path))
        if now != before and time[index] > 1e-9 and (not decisions or time[index] - decisions[-1] > 1e-9):
            decisions.append(time[index])
        before = now
    decisions = [when for when in decisions if when < rises[0] - 1e-9] + [rises[0]]
    trials = [(word(waves, BITS, sample(time, when - 1e-9), level, path),
               word(waves, COUNT, sample(time, when + 1e-9), level, path)) for when in decisions[1:]]
    return {"code": word(waves, BITS, last, level, path),
            "above": column(waves, "v(above)", path)[last] > level,
            "below": column(waves, "v(below)", path)[last] > level,
            "search_ns": rises[0] * 1e9,
            "trials": trials}


def figures(found, frequencies, ghz):
    nearest = nearest_code(frequencies, ghz)
    notes = [f"bandsel: target {ghz:.4f} GHz, nearest code {nearest} at {frequencies[nearest]:.4f} GHz"]
    for code, count in found["trials"]:
        notes.append(f"bandsel: code {code:2d} counted {count}, tune table {frequencies[code]:.4f} GHz "
                     f"x {WINDOW_NS:g} ns = {frequencies[code] * WINDOW_NS:.2f}")
    notes.append(f"bandsel: found code {found['code']}, above {int(found['above'])}, below {int(found['below'])}")
    lines = [("code_error", abs(found["code"] - nearest)), ("code", found["code"]),
             ("nearest_code", nearest), ("search_ns", found["search_ns"])]
    return notes, lines


def main(arguments, environment=os.environ):
    folder = Path(arguments[0] if arguments else environment.get("SIGNOFF_DIR", "."))
    try:
        frequencies = read_codes(CODES)
        ghz = target_ghz(environment)
        path = folder / "bandsel"
        if not path.exists():
            raise WaveformError(f"{path} is missing: the deck did not finish")
        notes, lines = figures(search(read_waves(path), path), frequencies, ghz)
    except WaveformError as error:
        print(f"bandsel: error: {error}", file=sys.stderr)
        return 1
    emit(notes, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
