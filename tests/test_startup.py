import math
import re
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import vco_push  # noqa: E402
import vco_startup  # noqa: E402
import vco_tune  # noqa: E402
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
SCHEMATIC = """.subckt vco_core la lb vdd vss en iref b0 b1 b2 b3 outp outn
XQ1 la base1 tail vss npn13G2 Nx=3
XM1 outp b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


@pytest.fixture
def small_schematic(tmp_path, monkeypatch):
    path = tmp_path / "vco_core.spice"
    path.write_text(SCHEMATIC)
    monkeypatch.setattr(vco_startup, "SCHEMATIC", path)
    return vco_tune.devices(SCHEMATIC)


def test_start_time_on_a_saved_envelope():
    waves = read_waves(CASES / "startup_known")
    found = vco_startup.code_figures(waves, "startup_known")
    # en passes 0.6 V at 1.05 ns; the first 500 mVpp cycle ends at the crossing at 5.2 ns
    assert found["t_osc"] == pytest.approx(5.2e-9 - 1.05e-9, abs=2e-12)


def test_a_start_that_never_reaches_400_mvpp_gives_no_value(tmp_path, small_schematic, capsys):
    waves = read_waves(CASES / "startup_never")
    assert vco_startup.code_figures(waves, "startup_never")["t_osc"] is None

    as_record(CASES / "startup_known", tmp_path / "startup_0")
    as_record(CASES / "startup_never", tmp_path / "startup_1")
    with_settled(tmp_path)
    assert vco_startup.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "t_osc_code00_ns = 4.15" in printed
    assert "code 15 never reached 400 mVpp" in printed
    assert not re.search(r"^t_osc_ns =", printed, re.M)


def test_a_code_that_does_not_oscillate_with_en_high_gives_no_settling(tmp_path, small_schematic,
                                                                      capsys):
    as_record(CASES / "startup_never", tmp_path / "startup_0")
    as_record(CASES / "startup_never", tmp_path / "startup_1")
    with_settled(tmp_path)
    write_sines(tmp_path / "settled_1", 4.6e9, 0.0, 0.8, 3001)
    assert vco_startup.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "code 15 has no settling time, since a code does not oscillate with en high" in printed
    assert not re.search(r"^(t_osc|settle)_", printed, re.M)
    assert re.search(r"^bias_error_pct = ", printed, re.M)


def write_sines(path, freq, peak, middle, points):
    """A wrdata record of outp and outn swinging in opposition from 14 ns, 2 ps a sample."""
    rows = [" time v(outp) v(outn)"]
    for index in range(points):
        t = 14e-9 + index * 2e-12
        half = peak * math.sin(2 * math.pi * freq * t)
        rows.append(f" {t:.9e} {middle + half:.9e} {middle - half:.9e}")
    path.write_text("\n".join(rows) + "\n")


def with_settled(folder):
    """Runs of codes 0 and 15 with en high: 5.2 and 4.6 GHz sines of 600 mVpp over 6 ns."""
    for bit, freq in (("0", 5.2e9), ("1", 4.6e9)):
        write_sines(folder / f"settled_{bit}", freq, 0.15, 0.8, 3001)


def as_record(source, target, samples=0):
    """The saved envelope as a whole start record: the outputs samples later, held to 41 ns,
    with the bias, tail, supply and device nets that the post reads beside them."""
    waves = read_waves(source)
    for name in ("v(outp)", "v(outn)"):
        waves[name] = [waves[name][0]] * samples + waves[name][:len(waves[name]) - samples]
    step = waves["time"][1] - waves["time"][0]
    while waves["time"][-1] < 41e-9:
        for name in waves:
            waves[name].append(waves[name][-1] + (step if name == "time" else 0.0))
    waves["v(xdut.la)"] = [0.8 + value for value in waves["v(outp)"]]
    waves["v(xdut.xcore.base1)"] = [1.1] * len(waves["time"])
    waves["v(xdut.xcore.tail)"] = [0.3] * len(waves["time"])
    waves["v(vss)"] = waves["v(b0)"] = [0.0] * len(waves["time"])
    waves[vco_startup.BIAS] = [0.0 if t < 2e-9 else 1e-4 for t in waves["time"]]
    for name in vco_tune.TAIL:
        waves[name] = [1e-3] * len(waves["time"])
    waves["i(vdd)"] = [-5e-3] * len(waves["time"])
    names = list(waves)
    rows = [" " + " ".join(names)]
    rows += [" " + " ".join(f"{waves[name][i]:.6e}" for name in names) for i in range(len(waves["time"]))]
    target.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("late_code", [0, 15])
def test_start_time_takes_the_later_code_in_both_orders(tmp_path, small_schematic, capsys, late_code):
    early, late = ("startup_1", "startup_0") if late_code == 0 else ("startup_0", "startup_1")
    as_record(CASES / "startup_known", tmp_path / early)
    as_record(CASES / "startup_known", tmp_path / late, samples=100)
    with_settled(tmp_path)
    assert vco_startup.main([str(tmp_path)]) == 0
    found = dict(re.findall(r"^(\S+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(found[f"t_osc_code{late_code:02d}_ns"]) == pytest.approx(5.15, abs=0.01)
    assert float(found["t_osc_ns"]) == pytest.approx(5.15, abs=0.01)


def test_missing_startup_file_fails(tmp_path):
    with_settled(tmp_path)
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
            write_sines(tmp_path / f"push_{side}_{code}", freq, 0.2, 0.4, 3000)
    assert vco_push.main([str(tmp_path)]) == 0
    found = dict(re.findall(r"^(\S+) = (\S+)$", capsys.readouterr().out, re.M))
    # code 8 falls by 3 MHz over 100 mV, the largest magnitude
    assert float(found["pushing_mhz_per_v"]) == pytest.approx(30.0, rel=0.01)
    assert float(found["push_code08_mhz_per_v"]) == pytest.approx(-30.0, rel=0.01)


def test_en_that_never_rises_fails():
    with pytest.raises(WaveformError, match="en does not rise"):
        vco_startup.midpoint([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0])


# the start's bias, supply and peaks
STEP = 10e-12
RECORD = 41e-9


def synthetic_start(path, bias_step=1.5e-9, overshoot=0.0, supply_pulse=6e-3, early_vce=0.0):
    """A start record with one pair device and one lv device: en rises at 1 ns, the bias steps
    to 0.1 mA bias_step after en and is overshoot high from 3 to 4 ns after en, the supply draws
    5 mA with supply_pulse for 1 ns from 2 ns after en, and the collector peaks early_vce higher
    before en."""
    rows = []
    for index in range(int(RECORD / STEP) + 1):
        t = index * STEP
        after = t - 1.05e-9
        enable = min(1.2, max(0.0, (t - 1e-9) / 0.1e-9 * 1.2))
        bias = 0.0 if after < bias_step else 1e-4 * (1 + (overshoot if 3e-9 <= after < 4e-9 else 0.0))
        supply = -5e-3 - (supply_pulse - 5e-3 if 2e-9 <= after < 3e-9 else 0.0)
        wave = 0.3 * math.sin(2 * math.pi * 5e9 * t) * min(1.0, max(0.0, after / 2e-9))
        collector = 1.2 + wave + (early_vce if t < 0.5e-9 else 0.0)
        rows.append([t, enable, 0.4 + wave, 0.4 - wave, collector, 1.1 - 0.5 * wave, 0.3,
                     0.0, 0.4, 0.0, bias, 1e-3, 1e-3, 1e-3, supply])
    names = ["time", "v(en)", "v(outp)", "v(outn)", "v(xdut.la)", "v(xdut.xcore.base1)",
             "v(xdut.xcore.tail)", "v(vss)", "v(xdut.xcore.ng)", "v(b0)", vco_startup.BIAS,
             *vco_tune.TAIL, "i(vdd)"]
    text = [" " + " ".join(names)] + [" " + " ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(text) + "\n")
    return path


def start_figures(path, devices):
    npn, lv = devices
    return vco_startup.code_figures(read_waves(path), path, npn, lv)


@pytest.mark.parametrize("overshoot, past", [(0.049, False), (0.051, True)])
def test_bias_overshoot_just_inside_and_past_5_percent(tmp_path, small_schematic, overshoot, past):
    found = start_figures(synthetic_start(tmp_path / "start", overshoot=overshoot), small_schematic)
    # the 1 ns bump holds its full height over the 0.5 ns mean
    assert found["error"] == pytest.approx(overshoot, abs=1e-4)
    assert (found["error"] > 0.05) == past


@pytest.mark.parametrize("step, past", [(2.5e-9, False), (2.6e-9, True)])
def test_bias_rise_just_inside_and_past_3_ns(tmp_path, small_schematic, step, past):
    found = start_figures(synthetic_start(tmp_path / "start", bias_step=step), small_schematic)
    # a step reaches 90 % of the 0.5 ns trailing mean 0.45 ns after it
    assert found["rise"] == pytest.approx(step + 0.45e-9, abs=2 * STEP)
    assert (found["rise"] > 3e-9) == past


def test_supply_peak_and_early_mean_by_hand(tmp_path, small_schematic):
    found = start_figures(synthetic_start(tmp_path / "start", supply_pulse=9e-3), small_schematic)
    assert found["supply_peak"] == pytest.approx(9e-3, rel=1e-3)
    # 10 ns from en at 5 mA with 1 ns at 9 mA
    assert found["supply_mean"] == pytest.approx((9 * 5e-3 + 9e-3) / 10, rel=5e-3)


def test_peaks_count_only_from_en(tmp_path, small_schematic):
    quiet = start_figures(synthetic_start(tmp_path / "quiet"), small_schematic)
    early = start_figures(synthetic_start(tmp_path / "early", early_vce=0.5), small_schematic)
    # collector 1.2 + 0.3 V over the tail at 0.3 V, whatever came before en
    assert quiet["vce_peak"][0] == pytest.approx(1.2, abs=2e-3)
    assert early["vce_peak"] == quiet["vce_peak"]
    # base 1.1 + 0.15 V over the collector at 1.2 - 0.3 V
    assert quiet["vbc_forward"][0] == pytest.approx(0.35, abs=2e-3)


@pytest.mark.parametrize("late_code", [0, 15])
def test_start_post_takes_the_worse_code_in_both_orders(tmp_path, small_schematic, capsys, late_code):
    worse, better = ("startup_0", "startup_1") if late_code == 0 else ("startup_1", "startup_0")
    synthetic_start(tmp_path / worse, overshoot=0.04)
    synthetic_start(tmp_path / better, overshoot=0.02)
    with_settled(tmp_path)
    assert vco_startup.main([str(tmp_path)]) == 0
    found = dict(re.findall(r"^(\S+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(found["bias_error_pct"]) == pytest.approx(4.0, abs=0.01)
    assert float(found[f"bias_error_code{late_code:02d}_pct"]) == pytest.approx(4.0, abs=0.01)
    assert float(found["vce_peak_v"]) == pytest.approx(1.2, abs=2e-3)


def test_start_record_without_the_bias_current_fails(tmp_path, small_schematic, capsys):
    for name in ("startup_0", "startup_1"):
        path = synthetic_start(tmp_path / name)
        lines = path.read_text().splitlines()
        names = lines[0].split()
        drop = names.index(vco_startup.BIAS)
        path.write_text("\n".join(" " + " ".join(w for k, w in enumerate(line.split()) if k != drop)
                                  for line in lines) + "\n")
    with_settled(tmp_path)
    assert vco_startup.main([str(tmp_path)]) == 1
    assert "no vector" in capsys.readouterr().err


def test_start_record_that_ends_early_fails(tmp_path, small_schematic):
    path = synthetic_start(tmp_path / "start")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2000]) + "\n")
    with pytest.raises(WaveformError):
        start_figures(path, small_schematic)


# settling of the frequency measure
def two_frequencies(first, second, span=10e-9, step=2e-12):
    """A sine at first over the first half of span and second over the rest, in phase."""
    time, wave, phase = [], [], 0.0
    for index in range(int(span / step)):
        t = index * step
        time.append(t)
        wave.append(math.sin(phase + 0.3))
        phase += 2 * math.pi * (first if t < span / 2 else second) * step
    return time, wave


@pytest.mark.parametrize("moved", [0.4e6, -0.6e6])
def test_drift_between_windows_by_hand(moved):
    time, wave = two_frequencies(5.0e9, 5.0e9 + moved)
    freq, found = vco_tune.drift(time, wave)
    assert freq == pytest.approx(5.0e9 + moved, abs=0.05e6)
    assert found == pytest.approx(moved, abs=0.05e6)


def test_drift_of_an_offset_sine_is_none():
    """outp and outn apart by a fifth of the swing: the zero crossings of their difference are
    no longer evenly spaced, but the frequency holds still. Counting half periods as they come,
    53 crossings in the first window and 54 in the second read a drift of about 13 MHz."""
    time, wave = two_frequencies(5.35e9, 5.35e9)
    freq, found = vco_tune.drift(time, [value + 0.2 for value in wave])
    assert freq == pytest.approx(5.35e9, abs=0.05e6)
    assert found == pytest.approx(0.0, abs=0.05e6)


def test_drift_without_crossings_fails():
    with pytest.raises(WaveformError, match="zero crossings"):
        vco_tune.drift([index * 1e-11 for index in range(1000)], [0.1] * 1000)


@pytest.mark.parametrize("moved, settled", [(0.45e6, True), (0.55e6, False)])
def test_push_post_gives_no_pushing_for_an_unsettled_run(tmp_path, capsys, moved, settled):
    for code in (0, 8, 15):
        for side in (1, 2):
            shift = moved if (code, side) == (8, 2) else 0.0
            time, wave = two_frequencies(5.0e9 + side * 1e6, 5.0e9 + side * 1e6 + shift)
            lines = [" time v(outp) v(outn)"]
            lines += [f" {10e-9 + t:.12e} {0.4 + 0.2 * w:.9e} {0.4 - 0.2 * w:.9e}" for t, w in zip(time, wave)]
            (tmp_path / f"push_{side}_{code}").write_text("\n".join(lines) + "\n")
    assert vco_push.main([str(tmp_path)]) == 0
    found = dict(re.findall(r"^(\S+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(found["drift_mhz"]) == pytest.approx(moved / 1e6, abs=0.03)
    assert ("pushing_mhz_per_v" in found) == settled
    assert ("push_code08_mhz_per_v" in found) == settled
    assert float(found["push_code00_mhz_per_v"]) == pytest.approx(10.0, abs=0.3)
