"""Pushing of the VCO from the waveforms that benches/vco_push.sp writes per code and supply."""

import os
import sys
from pathlib import Path

from elltank.waveform import WaveformError, column, emit, greatest, read_waves

from vco_tune import drift

CODES = (0, 8, 15)
STEP = 0.05
# the frequencies of the two windows must agree this closely, in MHz, for a run to count
SETTLED = 0.5


def pushing(first, second):
    """df/dVDD in Hz/V from two (vdd, frequency) points, in either order."""
    (v1, f1), (v2, f2) = first, second
    if v1 == v2:
        raise WaveformError("both points are at the same supply")
    return (f2 - f1) / (v2 - v1)


def wave_frequency(path):
    """The frequency of the later window and its change from the earlier one, in Hz."""
    waves = read_waves(path)
    time = column(waves, "time", path)
    diff = [p - n for p, n in zip(column(waves, "v(outp)", path), column(waves, "v(outn)", path))]
    return drift(time, diff)


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    lines, notes = [], []
    try:
        slopes, moves = [], []
        for code in CODES:
            points, settled = [], True
            for side, dv in ((1, -STEP), (2, STEP)):
                path = folder / f"push_{side}_{code}"
                if not path.exists():
                    raise WaveformError(f"{path} is missing: the deck did not finish code {code}")
                freq, moved = wave_frequency(path)
                moves.append((abs(moved) / 1e6, (code, dv)))
                lines.append((f"f_code{code:02d}_{'low' if dv < 0 else 'high'}_ghz", freq / 1e9))
                if abs(moved) / 1e6 > SETTLED:
                    settled = False
                    notes.append(f"push: code {code} at {dv * 1e3:+.0f} mV moved {moved / 1e6:.3f} MHz "
                                 "between its windows, so it gives no pushing")
                points.append((dv, freq))
            if settled:
                slope = pushing(*points) / 1e6
                slopes.append((abs(slope), code))
                lines.append((f"push_code{code:02d}_mhz_per_v", slope))
        moved, where = greatest(moves)
        lines.append(("drift_mhz", moved))
        notes.append(f"push: largest drift at code {where[0]}, {where[1] * 1e3:+.0f} mV")
        if len(slopes) == len(CODES):
            worst, code = greatest(slopes)
            lines.append(("pushing_mhz_per_v", worst))
            notes.append(f"push: largest at code {code}")
    except WaveformError as error:
        print(f"push: error: {error}", file=sys.stderr)
        return 1
    emit(notes, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
