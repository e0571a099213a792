"""Settling of the VCO after a bank code change, from the waveforms that benches/vco_step.sp
writes for each step.

settle_ns runs from the 50% point of the bit that changes to the end of the last frequency
sample outside half the local code step of the settled frequency, or of the last cycle under
400 mVpp. swing_mvpp is the least cycle from 20 ns after the step. A step whose last 10 ns do
not hold still gives no settle_ns, so the row misses."""

import os
import sys
from pathlib import Path

from elltank.settling import (DRIFT, code_step, cycle_swings, least_swing, mean_frequency,
                              settle_time, settled)
from elltank.waveform import WaveformError, column, crossings, emit, greatest, least, read_waves

STEPS = ((15, 0), (0, 15), (7, 8), (8, 7))
SWING_FROM = 20e-9
BEFORE = 5e-9
OFF_LEVEL = "v(xdut.xcore.voff)"
# stretches of the record around the step, in ns, for the datasheet's table
STRETCHES = ((-2, 0), (0, 1), (1, 2), (2, 3), (3, 5), (5, 10), (10, 20), (20, 40), (40, 59))


def step_time(time, bits, code_from, code_to):
    """The 50% point of the first bank bit that changes."""
    changed = [bit for bit in range(4) if (code_from >> bit) & 1 != (code_to >> bit) & 1]
    found = []
    for bit in changed:
        values = bits[bit]
        edges = crossings(time, values, (min(values) + max(values)) / 2)
        if not edges or max(values) - min(values) < 0.5:
            raise WaveformError(f"b{bit} does not step")
        found.append(edges[0])
    return min(found)


def step_figures(waves, path, code_from, code_to):
    time = column(waves, "time", path)
    diff = [p - n for p, n in zip(column(waves, "v(outp)", path), column(waves, "v(outn)", path))]
    bits = [column(waves, f"v(b{bit})", path) for bit in range(4)]
    start = step_time(time, bits, code_from, code_to)
    if start - BEFORE < time[0]:
        raise WaveformError(f"{path} begins less than {BEFORE * 1e9:g} ns before the step")

    before = mean_frequency(crossings(time, diff), start - BEFORE, start)
    after, drift = settled(time, diff)
    tolerance = code_step(code_from, before, code_to, after) / 2
    settle = None
    if drift <= DRIFT * tolerance:
        settle = settle_time(time, diff, start, after, tolerance)
    return {"before": before, "after": after, "tolerance": tolerance, "drift": drift,
            "settle": settle, "swing": least_swing(time, diff, start + SWING_FROM),
            "timeline": timeline(time, diff, start, column(waves, OFF_LEVEL, path))}


def timeline(time, diff, start, level):
    """Mean frequency, least cycle swing and mean off level over each stretch around the
    step."""
    edges = crossings(time, diff)
    every = cycle_swings(time, diff)
    rows = []
    for low, high in STRETCHES:
        begin, end = start + low * 1e-9, start + high * 1e-9
        if end > time[-1]:
            raise WaveformError(f"the record ends {(time[-1] - start) * 1e9:.1f} ns after the step")
        cycles = [swing for stop, swing in every if begin < stop <= end]
        held = [v for t, v in zip(time, level) if begin <= t <= end]
        rows.append((low, high, mean_frequency(edges, begin, end), min(cycles) if cycles else 0.0,
                     sum(held) / len(held)))
    return rows


def name(code_from, code_to):
    return f"{code_from:02d}_{code_to:02d}"


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = {}
        for code_from, code_to in STEPS:
            path = folder / f"step_{name(code_from, code_to)}"
            if not path.exists():
                raise WaveformError(f"{path} is missing: the deck did not finish the step "
                                    f"{code_from} to {code_to}")
            figures[code_from, code_to] = step_figures(read_waves(path), path, code_from, code_to)
    except WaveformError as error:
        print(f"step: error: {error}", file=sys.stderr)
        return 1

    lines, notes = [], []
    for (code_from, code_to), found in figures.items():
        key = name(code_from, code_to)
        notes.append(f"step: {code_from} to {code_to}, ns from the step: GHz, least mVpp, "
                     "mean voff V")
        notes += [f"step: {code_from} to {code_to} {low:>3} to {high:<3} {freq / 1e9:.4f} "
                  f"{swing * 1e3:.0f} {level:.3f}" for low, high, freq, swing, level in found["timeline"]]
        lines += [(f"f_{key}_ghz", found["after"] / 1e9),
                  (f"half_step_{key}_mhz", found["tolerance"] / 1e6),
                  (f"swing_{key}_mvpp", found["swing"] * 1e3)]
        if found["settle"] is None:
            notes.append(f"step: {code_from} to {code_to} never settles (the last 10 ns move by "
                         f"{found['drift'] / 1e6:.2f} MHz, half a code step is "
                         f"{found['tolerance'] / 1e6:.1f} MHz)")
        else:
            lines.append((f"settle_{key}_ns", found["settle"] * 1e9))
    swing, where = least([(found["swing"], steps) for steps, found in figures.items()])
    notes.append(f"step: least swing after {where[0]} to {where[1]}")
    lines.append(("swing_mvpp", swing * 1e3))
    if all(found["settle"] is not None for found in figures.values()):
        settle, where = greatest([(found["settle"], steps) for steps, found in figures.items()])
        notes.append(f"step: slowest settling after {where[0]} to {where[1]}")
        lines.append(("settle_ns", settle * 1e9))
    emit(notes, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
