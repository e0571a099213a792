"""Writes the saved start-up waveforms startup_known and startup_never for tests/test_startup.py.

Run from the project's root: python3 tests/cases/startup_cases.py. A 5 GHz differential sine of
300 mVpp at the buffer steps to 500 mVpp at 5.0 ns, after en rises through its 50% point at
1.05 ns; the other file stays at 300 mVpp."""

import math
from pathlib import Path

STEP = 10e-12
STOP = 8e-9
FREQ = 5e9


def write(path, step_at):
    lines = [f"# written by `python3 tests/cases/startup_cases.py`",
             " time v(en) v(outp) v(outn) v(xdut.xcore.ng)"]
    for index in range(int(round(STOP / STEP)) + 1):
        t = index * STEP
        enable = 0.0 if t <= 1e-9 else 1.2 if t >= 1.1e-9 else 1.2 * (t - 1e-9) / 1e-10
        amplitude = 0.25 if step_at is not None and t >= step_at else 0.15
        half = amplitude * math.sin(2 * math.pi * FREQ * t) / 2
        gate = 0.0 if t <= 1e-9 else 0.33 * min(1.0, (t - 1e-9) / 1e-9)
        lines.append(f" {t:.6e} {enable:.6e} {0.4 + half:.6e} {0.4 - half:.6e} {gate:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    write(folder / "startup_known", 5e-9)
    write(folder / "startup_never", None)
