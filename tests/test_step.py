import math
import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import vco_startup  # noqa: E402
import vco_step  # noqa: E402
from elltank.settling import code_step, settle_time  # noqa: E402
from elltank.waveform import WaveformError, read_waves  # noqa: E402

SAMPLE = 2e-12
BEGIN, END = 10e-9, 80e-9
EDGE = 20e-9
MIDPOINT = EDGE + 50e-12
# codes 7 and 8 at tt, half a step apart by 55 MHz
BEFORE, AFTER = 5.148e9, 5.037e9
HALF = (BEFORE - AFTER) / 2


def write_step(path, code_from, code_to, frequency, amplitude):
    """A differential sine whose frequency and peak-to-peak follow the two functions of time,
    with the bank bits stepping in 100 ps at 20 ns."""
    lines = [" time v(b0) v(b1) v(b2) v(b3) v(outp) v(outn) v(xdut.xcore.voff)"]
    phase, t = 0.0, BEGIN
    while t <= END + SAMPLE / 2:
        ramp = min(1.0, max(0.0, (t - EDGE) / 100e-12))
        bits = [1.2 * (((code_from >> k) & 1) * (1 - ramp) + ((code_to >> k) & 1) * ramp)
                for k in range(4)]
        half = amplitude(t) / 4 * math.sin(phase)
        lines.append(f" {t:.9e} " + " ".join(f"{b:.4e}" for b in bits)
                     + f" {0.8 + half:.6e} {0.8 - half:.6e} 0.45")
        phase += 2 * math.pi * frequency(t) * SAMPLE
        t += SAMPLE
    path.write_text("\n".join(lines) + "\n")


def stepped(until, early, late=AFTER):
    return lambda t: BEFORE if t < MIDPOINT else early if t < MIDPOINT + until else late


def steady(value):
    return lambda t: value


def figures(printed):
    return {key: float(value) for key, value in re.findall(r"^(\S+) = (\S+)$", printed, re.M)}


def one_step(tmp_path, frequency, amplitude):
    path = tmp_path / "step_07_08"
    write_step(path, 7, 8, frequency, amplitude)
    return vco_step.step_figures(read_waves(path), path, 7, 8)


# the local code step
def test_code_step_against_hand_calculation():
    # 1/f^2 from 6.100 GHz at code 0 to 4.468 GHz at code 15 puts code 1 at 5.932 GHz
    assert code_step(15, 4.468e9, 0, 6.100e9) == pytest.approx(168e6, rel=0.01)
    assert code_step(0, 6.100e9, 15, 4.468e9) == pytest.approx(71e6, rel=0.02)
    assert code_step(7, BEFORE, 8, AFTER) == pytest.approx(BEFORE - AFTER, rel=1e-9)


@pytest.mark.parametrize("points", [(7, 5.0e9, 8, 5.1e9), (3, 5.0e9, 3, 5.0e9), (0, 0.0, 1, 5e9)])
def test_code_step_refuses_a_bank_that_does_not_tune(points):
    with pytest.raises(WaveformError):
        code_step(*points)


# settling
@pytest.mark.parametrize("until, inside", [(19.7e-9, True), (20.3e-9, False)])
def test_swing_held_low_either_side_of_the_limit(tmp_path, until, inside):
    amplitude = lambda t: 0.3 if MIDPOINT <= t < MIDPOINT + until else 0.6  # noqa: E731
    found = one_step(tmp_path, stepped(0, AFTER), amplitude)
    assert found["settle"] == pytest.approx(until, abs=0.25e-9)
    assert (found["settle"] <= 20e-9) == inside


@pytest.mark.parametrize("until, inside", [(19.5e-9, True), (20.1e-9, False)])
def test_frequency_held_off_either_side_of_the_limit(tmp_path, until, inside):
    found = one_step(tmp_path, stepped(until, AFTER + 2 * HALF), steady(0.6))
    assert until < found["settle"] < until + 0.5e-9
    assert (found["settle"] <= 20e-9) == inside


def test_frequency_just_inside_half_a_step_is_settled(tmp_path):
    found = one_step(tmp_path, stepped(30e-9, AFTER + 0.9 * HALF), steady(0.6))
    assert found["tolerance"] == pytest.approx(HALF, rel=0.01)
    assert found["settle"] < 1e-9


def test_a_frequency_still_moving_never_settles(tmp_path):
    drift = lambda t: AFTER if t < MIDPOINT else AFTER - 2e5 * (t - MIDPOINT) * 1e9  # noqa: E731
    assert one_step(tmp_path, drift, steady(0.6))["settle"] is None


def test_a_swing_that_stays_low_never_settles(tmp_path):
    amplitude = lambda t: 0.6 if t < MIDPOINT else 0.35  # noqa: E731
    found = one_step(tmp_path, stepped(0, AFTER), amplitude)
    assert found["settle"] is None
    assert found["swing"] == pytest.approx(0.35, abs=0.01)


def test_an_oscillation_that_stops_never_settles():
    time = [k * 1e-11 for k in range(8001)]
    diff = [0.3 * math.sin(2 * math.pi * 5e9 * t) if t < 40e-9 else 0.0 for t in time]
    assert settle_time(time, diff, 20e-9, 5e9, 30e6, hold=10e-9) is None


# the bench's figures
def write_all(folder, late=None, slow=()):
    """Every step settled at once and swinging 600 mVpp, except the steps in slow, which take
    8 ns, and late, whose swing stays under 400 mVpp."""
    tune = {0: 6.100e9, 7: 5.148e9, 8: 5.037e9, 15: 4.468e9}
    for code_from, code_to in vco_step.STEPS:
        def frequency(t, a=tune[code_from], b=tune[code_to], hold=8e-9 if (code_from, code_to) in slow else 0):
            return a if t < MIDPOINT else b + 1e9 if t < MIDPOINT + hold else b
        swing = 0.35 if (code_from, code_to) == late else 0.6
        write_step(folder / f"step_{code_from:02d}_{code_to:02d}", code_from, code_to,
                   frequency, lambda t, s=swing: 0.6 if t < MIDPOINT else s)


@pytest.mark.parametrize("slow", [(15, 0), (8, 7)])
def test_bench_takes_the_slowest_step_in_either_place(tmp_path, capsys, slow):
    write_all(tmp_path, slow=(slow,))
    assert vco_step.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    found = figures(printed)
    assert 8.0 < found["settle_ns"] < 9.0
    assert found[f"settle_{slow[0]:02d}_{slow[1]:02d}_ns"] == found["settle_ns"]
    assert f"slowest settling after {slow[0]} to {slow[1]}" in printed
    assert found["swing_mvpp"] == pytest.approx(600, abs=5)


@pytest.mark.parametrize("late", [(0, 15), (7, 8)])
def test_bench_takes_the_least_swing_and_drops_settle_in_either_place(tmp_path, capsys, late):
    write_all(tmp_path, late=late)
    assert vco_step.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    found = figures(printed)
    assert found["swing_mvpp"] == pytest.approx(350, abs=5)
    assert f"least swing after {late[0]} to {late[1]}" in printed
    assert f"{late[0]} to {late[1]} never settles" in printed
    assert "settle_ns" not in found


def test_missing_step_fails(tmp_path, capsys):
    write_all(tmp_path)
    (tmp_path / "step_08_07").unlink()
    assert vco_step.main([str(tmp_path)]) == 1
    assert "step_08_07 is missing" in capsys.readouterr().err


def test_garbled_step_fails(tmp_path, capsys):
    write_all(tmp_path)
    path = tmp_path / "step_07_08"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert vco_step.main([str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_step_without_a_changing_bit_fails(tmp_path):
    path = tmp_path / "step_07_08"
    write_step(path, 7, 7, steady(BEFORE), steady(0.6))
    with pytest.raises(WaveformError, match="does not step"):
        vco_step.step_figures(read_waves(path), path, 7, 8)


# settling from en
def write_start(path, frequency, amplitude, stop=41e-9):
    """en rising through its 50 % point at 1.05 ns, and a differential sine after it."""
    lines = [" time v(en) v(outp) v(outn)"]
    phase, t = 0.0, 0.0
    while t <= stop + SAMPLE / 2:
        enable = 0.0 if t <= 1e-9 else 1.2 if t >= 1.1e-9 else 1.2 * (t - 1e-9) / 1e-10
        half = amplitude(t) / 4 * math.sin(phase)
        lines.append(f" {t:.9e} {enable:.4e} {0.8 + half:.6e} {0.8 - half:.6e}")
        phase += 2 * math.pi * frequency(t) * SAMPLE
        t += SAMPLE
    path.write_text("\n".join(lines) + "\n")


def write_settled(folder, low=6.100e9, high=4.468e9):
    for bit, freq in (("0", low), ("1", high)):
        write_start(folder / f"settled_{bit}", steady(freq), steady(0.6), stop=6e-9)


def test_settled_frequencies_and_half_steps_against_hand_calculation(tmp_path):
    write_settled(tmp_path)
    found = vco_startup.settled(tmp_path)
    assert found[0][0] == pytest.approx(6.100e9, rel=1e-4)
    assert found[15][0] == pytest.approx(4.468e9, rel=1e-4)
    # half of 168 MHz from code 0 to 1 and of 71 MHz from code 15 to 14
    assert found[0][1] == pytest.approx(84e6, rel=0.02)
    assert found[15][1] == pytest.approx(35.5e6, rel=0.03)


def test_missing_settled_run_fails(tmp_path):
    write_settled(tmp_path)
    (tmp_path / "settled_1").unlink()
    with pytest.raises(WaveformError, match="settled_1 is missing"):
        vco_startup.settled(tmp_path)


def test_garbled_settled_run_fails(tmp_path):
    write_settled(tmp_path)
    path = tmp_path / "settled_0"
    path.write_text(path.read_text().replace("e-", "x-", 3))
    with pytest.raises(WaveformError):
        vco_startup.settled(tmp_path)


@pytest.mark.parametrize("until, inside", [(19.5e-9, True), (20.1e-9, False)])
def test_settle_from_en_either_side_of_the_limit(tmp_path, until, inside):
    enable = 1.05e-9
    frequency = lambda t: 6.2e9 if t < enable + until else 6.1e9  # noqa: E731
    path = tmp_path / "startup_0"
    write_start(path, frequency, steady(0.6))
    found = vco_startup.code_figures(read_waves(path), path, reference=(6.1e9, 42e6))
    assert until < found["settle"] < until + 0.5e-9
    assert (found["settle"] <= 20e-9) == inside


def test_a_start_still_drifting_never_settles(tmp_path):
    drift = lambda t: 6.0e9 + 5e6 * t * 1e9  # noqa: E731
    path = tmp_path / "startup_0"
    write_start(path, drift, steady(0.6))
    found = vco_startup.code_figures(read_waves(path), path, reference=(6.1e9, 42e6))
    assert found["settle"] is None
