import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import vco_fullrc  # noqa: E402
from vco_fullrc import CheckError, Measure, compare  # noqa: E402

LIMIT = 0.4
FREQUENCY = 4.6e9
SWING = 0.7


def full_and_reduced(frequency_difference, swing_difference, code=0):
    full = Measure(FREQUENCY, SWING, 12.0)
    reduced = Measure(FREQUENCY + frequency_difference, SWING + swing_difference, 3.0)
    return {code: reduced}, {code: full}


def write_record(path, frequency, peak, points=3001, start=14e-9):
    """A wrdata record of outp and outn in opposition, 2 ps a sample."""
    rows = [" time v(outp) v(outn)"]
    for index in range(points):
        t = start + index * 2e-12
        half = peak / 4 * math.sin(2 * math.pi * frequency * t)
        rows.append(f" {t:.9e} {0.8 + half:.9e} {0.8 - half:.9e}")
    path.write_text("\n".join(rows) + "\n")


# the comparison
@pytest.mark.parametrize("sign", (1, -1))
def test_frequency_just_inside_and_just_past_2_mhz(sign):
    inside = compare(*full_and_reduced(sign * 1.99e6, 0.0), LIMIT)
    assert inside.rows[0].frequency_passes and inside.passes
    past = compare(*full_and_reduced(sign * 2.01e6, 0.0), LIMIT)
    assert not past.rows[0].frequency_passes and not past.passes
    assert past.rows[0].swing_passes


@pytest.mark.parametrize("sign", (1, -1))
def test_swing_just_inside_and_just_past_3_percent(sign):
    inside = compare(*full_and_reduced(0.0, sign * 0.0299 * SWING), LIMIT)
    assert inside.rows[0].swing_difference_pct == pytest.approx(sign * 2.99)
    assert inside.rows[0].swing_passes and inside.passes
    past = compare(*full_and_reduced(0.0, sign * 0.0301 * SWING), LIMIT)
    assert not past.rows[0].swing_passes and not past.passes
    assert past.rows[0].frequency_passes


def test_swing_past_half_the_margin_misses_inside_3_percent():
    # 420 mV reduced: 10 mV is half the margin, and 2.5 % of the swing
    reduced = {0: Measure(FREQUENCY, 0.420, 3.0)}
    assert compare(reduced, {0: Measure(FREQUENCY, 0.4105, 12.0)}, LIMIT).passes
    missed = compare(reduced, {0: Measure(FREQUENCY, 0.4095, 12.0)}, LIMIT)
    assert abs(missed.rows[0].swing_difference_pct) < 3
    assert not missed.passes


@pytest.mark.parametrize("order", ((0, 15), (15, 0)))
def test_the_worse_code_whichever_order(order):
    cases = {0: full_and_reduced(-1.5e6, 0.01 * SWING, 0),
             15: full_and_reduced(0.5e6, -0.025 * SWING, 15)}
    reduced = {code: cases[code][0][code] for code in order}
    full = {code: cases[code][1][code] for code in order}
    comparison = compare(reduced, full, LIMIT)
    assert [row.code for row in comparison.rows] == [0, 15]
    assert comparison.worst_frequency.code == 0
    assert comparison.worst_frequency.frequency_difference == pytest.approx(-1.5e6)
    assert comparison.worst_swing.code == 15
    assert comparison.worst_swing.swing_difference_pct == pytest.approx(-2.5)
    assert comparison.passes


def test_codes_that_differ_or_a_zero_figure_fail():
    reduced, full = full_and_reduced(0.0, 0.0)
    with pytest.raises(CheckError, match="codes"):
        compare(reduced, {15: full[0]}, LIMIT)
    with pytest.raises(CheckError, match="frequency"):
        compare(reduced, {0: Measure(0.0, SWING, 12.0)}, LIMIT)
    with pytest.raises(CheckError, match="swing"):
        compare(reduced, {0: Measure(FREQUENCY, math.nan, 12.0)}, LIMIT)


# the measures
def test_measure_of_a_sine_over_the_last_6_ns(tmp_path):
    path = tmp_path / "waves"
    write_record(path, 4.6e9, 0.7)
    found = vco_fullrc.measure(path, 240.0)
    assert found.frequency == pytest.approx(4.6e9, rel=1e-4)
    assert found.swing == pytest.approx(0.7, rel=1e-3)
    assert found.seconds_per_ns == pytest.approx(12.0)


def test_a_flat_line_is_no_oscillation(tmp_path):
    path = tmp_path / "waves"
    write_record(path, 4.6e9, 0.0)
    with pytest.raises(vco_fullrc.WaveformError, match="no oscillation"):
        vco_fullrc.measure(path, 240.0)


def test_a_record_that_stops_early_fails(tmp_path):
    path = tmp_path / "waves"
    write_record(path, 4.6e9, 0.7, points=2000)
    with pytest.raises(vco_fullrc.WaveformError, match="before 20 ns"):
        vco_fullrc.measure(path, 240.0)


def test_a_run_without_oscillation_fails_the_script(tmp_path, monkeypatch, capsys):
    for name in ("reduced.spice", "full.spice"):
        (tmp_path / name).write_text(".subckt vco vdd vss en iref b0 b1 b2 b3 outp outn\n"
                                     "R1 la lb 1\n.ends vco\n")

    def flat(text, folder, init, timeout=None):
        folder.mkdir(parents=True, exist_ok=True)
        write_record(folder / vco_fullrc.WAVES, 4.6e9, 0.0)
        return 240.0

    monkeypatch.setattr(vco_fullrc, "run", flat)
    monkeypatch.setattr(vco_fullrc, "kit_init", lambda: tmp_path / ".spiceinit")
    monkeypatch.setattr(vco_fullrc, "spice_includes", lambda config: [])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.chdir(ROOT)
    status = vco_fullrc.main([str(tmp_path / "reduced.spice"), str(tmp_path / "full.spice"),
                              "--out", str(tmp_path / "runs"), "--codes", "0"])
    assert status != 0
    printed = capsys.readouterr()
    assert "no oscillation" in printed.err
    assert "PASS" not in printed.out


# inputs
def test_a_missing_netlist_fails_before_any_run(tmp_path, monkeypatch, capsys):
    def never(*arguments, **options):
        raise AssertionError("a run started")

    monkeypatch.setattr(vco_fullrc, "run", never)
    monkeypatch.chdir(ROOT)
    status = vco_fullrc.main([str(tmp_path / "reduced.spice"), str(tmp_path / "full.spice")])
    assert status != 0
    assert "reduced.spice is missing" in capsys.readouterr().err


def test_a_netlist_without_the_tank_nets_is_refused(tmp_path):
    path = tmp_path / "vco.spice"
    path.write_text(".subckt vco vdd vss outp outn\nR1 outp outn 1\n.ends vco\n")
    with pytest.raises(CheckError, match="no node la or lb"):
        vco_fullrc.check_netlist(path, "`make`")


def test_a_netlist_with_repeated_instance_names_is_refused(tmp_path):
    path = tmp_path / "vco.spice"
    path.write_text(".subckt vco vdd vss outp outn\n"
                    "xcore.xmsw3 la b3 lb vss sg13_lv_nmos w=1u l=0.13u\n"
                    "xcore.xmsw3 la b3 lb vss sg13_lv_nmos w=1u l=0.13u\n.ends vco\n")
    with pytest.raises(CheckError, match="xcore.xmsw3"):
        vco_fullrc.check_netlist(path, "`make`")


def test_ngspice_faults_in_a_log():
    log = ("Circuit: * vco full netlist, bank code 0\n"
           "Error on line 1943 or its substitute:\n"
           "  n.xdut.xcore.xmsw3.nsg13_lv_nmos a b c d model w=1e-6\n"
           "device already exists, bail out\n"
           "OSDI(debug) n.xdut.xcore.x1.nr1: WARNING: V(i1,c) voltage is greater than vmax\n"
           "Note: Simulation executed from .control section\n")
    found = [match.group(0) for match in vco_fullrc.FAULTS.finditer(log)]
    assert found == ["Error on line 1943 or its substitute:", "device already exists, bail out"]


def test_the_tune_circuit_at_a_code():
    text = (ROOT / "benches" / "vco_tune.sp").read_text()
    lines = vco_fullrc.tune_circuit(text, 5)
    assert ".param bit0=1 bit1=0 bit2=1 bit3=0" in lines
    assert any(line.startswith(".ic v(xdut.la)=") for line in lines)
    assert not any(line.lower().startswith((".save", ".control")) for line in lines)
    with pytest.raises(CheckError, match="does not run"):
        vco_fullrc.tune_circuit(text.replace("tran 2p 20n 14n 2p", "tran 2p 10n"), 5)
