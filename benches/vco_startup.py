"""Start-up time of the VCO from the waveforms that benches/vco_startup.sp writes per code.

t_osc runs from the 50% point of en to the end of the first cycle of v(outp) - v(outn) whose
peak-to-peak reaches 400 mV. A code that never gets there gives no value, so the row misses."""

import os
import sys
from pathlib import Path

from elltank.waveform import RISING, WaveformError, column, crossings, emit, read_waves

THRESHOLD = 0.4
CODES = {"0": 0, "1": 15}
SETTLED = 0.9


def midpoint(time, enable):
    """The 50% point of the first rise of en."""
    found = crossings(time, enable, (min(enable) + max(enable)) / 2, RISING)
    if not found or max(enable) - min(enable) < 0.5:
        raise WaveformError("en does not rise")
    return found[0]


def first_cycle(time, diff, threshold=THRESHOLD):
    """End of the first cycle, between rising zero crossings, whose peak-to-peak reaches
    threshold; None when no cycle does."""
    edges = crossings(time, diff, direction=RISING)
    index = 0
    for start, end in zip(edges, edges[1:]):
        while index < len(time) and time[index] < start:
            index += 1
        stop = index
        while stop < len(time) and time[stop] <= end:
            stop += 1
        window = diff[index:stop]
        if window and max(window) - min(window) >= threshold:
            return end
    return None


def settling(time, values, start, fraction=SETTLED):
    """Time after start at which values first reach fraction of their final value."""
    final = values[-1]
    for t, value in zip(time, values):
        if t >= start and value >= fraction * final:
            return t - start
    return None


def code_figures(waves, path):
    time = column(waves, "time", path)
    enable = midpoint(time, column(waves, "v(en)", path))
    diff = [p - n for p, n in zip(column(waves, "v(outp)", path), column(waves, "v(outn)", path))]
    end = first_cycle(time, diff)
    bias = settling(time, column(waves, "v(xdut.xcore.ng)", path), enable)
    late = [d for t, d in zip(time, diff) if t > time[-1] - 1e-9]
    return {"t_osc": None if end is None else end - enable, "bias": bias,
            "last_pp": max(late) - min(late)}


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    lines, notes = [], []
    try:
        figures = {}
        for bit, code in CODES.items():
            path = folder / f"startup_{bit}"
            if not path.exists():
                raise WaveformError(f"{path} is missing: the deck did not finish code {code}")
            figures[code] = code_figures(read_waves(path), path)
    except WaveformError as error:
        print(f"startup: error: {error}", file=sys.stderr)
        return 1
    for code, found in figures.items():
        if found["bias"] is not None:
            lines.append((f"bias_settle_code{code:02d}_ns", found["bias"] * 1e9))
        if found["t_osc"] is None:
            notes.append(f"startup: code {code} never reached {THRESHOLD * 1e3:.0f} mVpp "
                         f"(last ns {found['last_pp'] * 1e3:.0f} mVpp)")
        else:
            lines.append((f"t_osc_code{code:02d}_ns", found["t_osc"] * 1e9))
    if all(found["t_osc"] is not None for found in figures.values()):
        lines.append(("t_osc_ns", max(found["t_osc"] for found in figures.values()) * 1e9))
    emit(notes, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
