import math
import re
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import vco_push  # noqa: E402
import vco_startup  # noqa: E402
from elltank.waveform import WaveformError, read_waves  # noqa: E402

BOLTZMANN = 1.380649e-23


# the start stimulus
def test_noise_source_against_the_tank_thermal_noise():
    # 4kT/Rp at 233.15 K and 600 ohm, the bound that the bench's source is set to
    by_hand = 4 * BOLTZMANN * 233.15 / 600
    assert by_hand == pytest.approx(2.146e-23, rel=1e-3)

    deck = (ROOT / "benches" / "vco_startup.sp").read_text()
    found = re.search(r"^Inoise xdut\.la xdut\.lb dc 0 trrandom\(2 (\S+)p 0 (\S+)u 0\)", deck, re.M)
    step, sigma = float(found.group(1)) * 1e-12, float(found.group(2)) * 1e-6

    # a sample held for a step has a one-sided density of 2 sigma^2 step at low frequency
    lines = (CASES / "trrandom_sample.txt").read_text().splitlines()
    values = [float(line.split()[1]) for line in lines[2:] if not line.startswith("#")]
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / len(values)
    assert 2 * sigma ** 2 * step == pytest.approx(by_hand, rel=0.10)
    assert 2 * variance * step == pytest.approx(by_hand, rel=0.10)


# start-up time
def test_start_time_on_a_saved_envelope():
    waves = read_waves(CASES / "startup_known")
    found = vco_startup.code_figures(waves, "startup_known")
    # en passes 0.6 V at 1.05 ns; the first 500 mVpp cycle ends at the crossing at 5.2 ns
    assert found["t_osc"] == pytest.approx(5.2e-9 - 1.05e-9, abs=2e-12)


def test_a_start_that_never_reaches_400_mvpp_gives_no_value(tmp_path, capsys):
    waves = read_waves(CASES / "startup_never")
    assert vco_startup.code_figures(waves, "startup_never")["t_osc"] is None

    (tmp_path / "startup_0").write_text((CASES / "startup_known").read_text())
    (tmp_path / "startup_1").write_text((CASES / "startup_never").read_text())
    assert vco_startup.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "t_osc_code00_ns = 4.15" in printed
    assert "code 15 never reached 400 mVpp" in printed
    assert not re.search(r"^t_osc_ns =", printed, re.M)


def delayed(source, target, samples=100):
    """The saved envelope with the outputs 1 ns (100 samples) later and en where it was."""
    waves = read_waves(source)
    for name in ("v(outp)", "v(outn)"):
        waves[name] = [waves[name][0]] * samples + waves[name][:-samples]
    names = list(waves)
    rows = [" " + " ".join(names)]
    rows += [" " + " ".join(f"{waves[name][i]:.6e}" for name in names) for i in range(len(waves["time"]))]
    target.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("late_code", [0, 15])
def test_start_time_takes_the_later_code_in_both_orders(tmp_path, capsys, late_code):
    early, late = ("startup_1", "startup_0") if late_code == 0 else ("startup_0", "startup_1")
    (tmp_path / early).write_text((CASES / "startup_known").read_text())
    delayed(CASES / "startup_known", tmp_path / late)
    assert vco_startup.main([str(tmp_path)]) == 0
    found = dict(re.findall(r"^(\S+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(found[f"t_osc_code{late_code:02d}_ns"]) == pytest.approx(5.15, abs=0.01)
    assert float(found["t_osc_ns"]) == pytest.approx(5.15, abs=0.01)


def test_missing_startup_file_fails(tmp_path):
    assert vco_startup.main([str(tmp_path)]) == 1


# pushing
@pytest.mark.parametrize("points", [((-0.05, 5.000e9), (0.05, 5.002e9)),
                                    ((0.05, 5.002e9), (-0.05, 5.000e9))])
def test_pushing_against_hand_calculation_in_both_orders(points):
    # 2 MHz over 100 mV
    assert vco_push.pushing(*points) == pytest.approx(20e6)


def test_pushing_needs_two_supplies():
    with pytest.raises(WaveformError, match="same supply"):
        vco_push.pushing((0.05, 5e9), (0.05, 5.1e9))


def test_pushing_post_on_saved_sines(tmp_path, capsys):
    for code, (low, high) in {0: (6.0e9, 6.001e9), 8: (5.0e9, 4.997e9), 15: (4.5e9, 4.5004e9)}.items():
        for side, freq in ((1, low), (2, high)):
            lines = [" time v(outp) v(outn)"]
            for index in range(3000):
                t = 14e-9 + index * 2e-12
                half = 0.2 * math.sin(2 * math.pi * freq * t)
                lines.append(f" {t:.9e} {0.4 + half:.9e} {0.4 - half:.9e}")
            (tmp_path / f"push_{side}_{code}").write_text("\n".join(lines) + "\n")
    assert vco_push.main([str(tmp_path)]) == 0
    found = dict(re.findall(r"^(\S+) = (\S+)$", capsys.readouterr().out, re.M))
    # code 8 falls by 3 MHz over 100 mV, the largest magnitude
    assert float(found["pushing_mhz_per_v"]) == pytest.approx(30.0, rel=0.01)
    assert float(found["push_code08_mhz_per_v"]) == pytest.approx(-30.0, rel=0.01)


def test_en_that_never_rises_fails():
    with pytest.raises(WaveformError, match="en does not rise"):
        vco_startup.midpoint([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0])
