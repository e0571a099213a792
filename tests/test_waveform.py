import math

import numpy as np
import pytest

from conftest import CASES
from elltank.waveform import (FALLING, RISING, WaveformError, column, crossings, frequency,
                              greatest, least, read_waves, whole_periods)

CROSSINGS = 20


# frequency from crossings
def test_frequency_against_hand_calculation_on_saved_crossings():
    lines = (CASES / "tune_crossings.txt").read_text().splitlines()
    times = [float(line) for line in lines if not line.startswith("#")]
    assert len(times) == 69
    # the last 21 crossings, 18.22156 ns to 19.94683 ns, span 20 half periods
    by_hand = 10 / (19.94683e-9 - 18.22156e-9)
    assert by_hand == pytest.approx(5.7962e9, rel=1e-4)
    assert frequency(times, CROSSINGS) == pytest.approx(by_hand, rel=1e-9)
    # a factor of 2, or counting periods as crossings, is far outside
    assert frequency(times[:-1], CROSSINGS) == pytest.approx(by_hand, rel=0.01)


def test_crossings_of_a_sampled_sine():
    step = 2e-12
    time = [index * step for index in range(3000)]
    wave = [0.3 * math.sin(2 * math.pi * 5.1e9 * t + 0.4) for t in time]
    assert frequency(crossings(time, wave), CROSSINGS) == pytest.approx(5.1e9, rel=1e-4)


def test_too_few_crossings_fail():
    with pytest.raises(WaveformError, match="zero crossings"):
        frequency([index * 1e-10 for index in range(20)], CROSSINGS)


@pytest.mark.parametrize("count", [16, 17])
def test_an_uneven_duty_cycle_does_not_move_whole_periods(count):
    """Half periods of 90 and 110 ps alternate (5 GHz with an offset); an odd count of them,
    taken as is, would read (count - 1) / 2 / (sum of the half periods) and err by about 0.7 %
    at 16 crossings."""
    times = [0.0]
    for index in range(count - 1):
        times.append(times[-1] + (90e-12 if index % 2 == 0 else 110e-12))
    assert whole_periods(times) == pytest.approx(5.0e9, rel=1e-9)
    if count % 2 == 0:
        assert (count - 1) / (2 * (times[-1] - times[0])) != pytest.approx(5.0e9, rel=3e-3)


def test_a_whole_period_needs_three_crossings():
    with pytest.raises(WaveformError, match="3 needed"):
        whole_periods([0.0, 1e-10, 2e-10, 3e-10][:2])
    assert whole_periods([0.0, 1e-10, 2e-10]) == pytest.approx(5e9)


# crossings just either side of the level
@pytest.mark.parametrize("before, after", [(0.3, -0.2), (1e-6, -1e-6), (0.5, -0.5)])
def test_small_falling_steps_through_zero_are_found_in_place(before, after):
    found = crossings([0.0, 1.0], [before, after], direction=FALLING)
    assert found == [pytest.approx(before / (before - after))]
    assert crossings([0.0, 1.0], [before, after], direction=RISING) == []
    assert crossings([0.0, 1.0], [after, before], direction=RISING) == [
        pytest.approx(-after / (before - after))]


@pytest.mark.parametrize("values", [[0.3, 0.1], [-0.1, -0.3], [1e-6, 2e-6]])
def test_steps_that_stay_on_one_side_are_not_crossings(values):
    assert crossings([0.0, 1.0], values) == []


def test_a_sample_on_the_level_counts_once():
    assert crossings([0.0, 1.0, 2.0], [0.4, 0.0, -0.4]) == [1.0]
    assert crossings([0.0, 1.0, 2.0], [0.4, 0.0, 0.4]) == [1.0]


def test_level_shifts_the_crossing():
    assert crossings([0.0, 1.0], [0.0, 1.0], level=0.25, direction=RISING) == [0.25]
    assert crossings([0.0, 1.0], [0.0, 1.0], level=1.5) == []


def test_arrays_and_lists_give_the_same_crossings():
    axis = np.linspace(0, 1, 50)
    values = np.cos(9 * axis)
    assert crossings(axis, values) == crossings(list(axis), list(values))


# picking the worst
@pytest.mark.parametrize("pairs", [[(1.0, "a"), (1.2, "b")], [(1.2, "b"), (1.0, "a")]])
def test_greatest_and_least_in_both_orders(pairs):
    assert greatest(pairs) == (1.2, "b")
    assert least(pairs) == (1.0, "a")


def test_nothing_to_pick_fails():
    with pytest.raises(WaveformError, match="nothing to compare"):
        greatest([])


# inputs
def test_garbled_wave_file_fails():
    with pytest.raises(WaveformError, match="line 3"):
        read_waves(CASES / "tune_garbled")


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot be read"):
        read_waves(tmp_path / "none")


# vectors of an extracted cell
def test_a_net_inside_an_extracted_cell_is_found_by_its_flat_name():
    waves = {"time": [0.0], "v(xdut.xcore_ng)": [1.0]}
    assert column(waves, "v(xdut.xcore.ng)", "run") == [1.0]


@pytest.mark.parametrize("name", ["v(xdut.xcore.tail)", "v(xdut.ng)", "v(ng)"])
def test_a_net_under_neither_name_fails(name):
    waves = {"time": [0.0], "v(xdut.xcore_ng)": [1.0], "v(xdut_ng)": [1.0]}
    with pytest.raises(WaveformError, match="has no vector"):
        column(waves, name, "run")
