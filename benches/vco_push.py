"""Pushing of the VCO from the waveforms that benches/vco_push.sp writes per code and supply."""

import os
import sys
from pathlib import Path

from elltank.waveform import (WaveformError, column, crossings, emit, frequency, greatest,
                              read_waves)

from vco_tune import CROSSINGS

CODES = (0, 8, 15)
STEP = 0.05


def pushing(first, second):
    """df/dVDD in Hz/V from two (vdd, frequency) points, in either order."""
    (v1, f1), (v2, f2) = first, second
    if v1 == v2:
        raise WaveformError("both points are at the same supply")
    return (f2 - f1) / (v2 - v1)


def wave_frequency(path):
    waves = read_waves(path)
    time = column(waves, "time", path)
    diff = [p - n for p, n in zip(column(waves, "v(outp)", path), column(waves, "v(outn)", path))]
    return frequency(crossings(time, diff), CROSSINGS)


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    lines = []
    try:
        slopes = []
        for code in CODES:
            points = []
            for side, dv in ((1, -STEP), (2, STEP)):
                path = folder / f"push_{side}_{code}"
                if not path.exists():
                    raise WaveformError(f"{path} is missing: the deck did not finish code {code}")
                points.append((dv, wave_frequency(path)))
            slope = pushing(*points) / 1e6
            slopes.append((abs(slope), code))
            lines.append((f"push_code{code:02d}_mhz_per_v", slope))
        worst, code = greatest(slopes)
    except WaveformError as error:
        print(f"push: error: {error}", file=sys.stderr)
        return 1
    emit([f"push: largest at code {code}"], lines + [("pushing_mhz_per_v", worst)])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
