import math

import numpy as np
import pytest

from elltank import cli, spice, spiral, table2, twoport
from elltank.stack import SUBSTRATE_OHM_CM, SUBSTRATE_OHM_CM_RANGE, read as read_stack
from conftest import CASES, built

CHECK_FREQS = [0.5e9, 5.2e9, 12e9]


@pytest.fixture(scope="module")
def tank_model(tank_geometry, kit_stack):
    return spiral.model(tank_geometry, kit_stack, spiral.CORNERS["tt"], 5.2e9)


def relative(a, b):
    return np.max(np.abs(np.asarray(a) / np.asarray(b) - 1))


# two routes and ngspice
def test_routes_agree(tank_model):
    sweep = twoport.TwoPort.from_model(tank_model, np.geomspace(0.1e9, 90e9, 60))
    assert relative(sweep.zse_s, sweep.zse) < 1e-9
    assert relative(sweep.zd_s, sweep.zd) < 1e-9


def test_cross_check_with_ngspice(tmp_path, tank_model):
    include = [built("tank/inductor3.spice"), built("tank/spiral.extracted.spice")]
    zse, zd = spice.ac_impedances(tmp_path, include, CHECK_FREQS)
    points = twoport.TwoPort.from_model(tank_model, CHECK_FREQS)
    for name, simulated, by_z, by_s in (("Zse", zse, points.zse, points.zse_s),
                                        ("Zd", zd, points.zd, points.zd_s)):
        assert relative(by_z, by_s) < 1e-9, name
        assert relative(simulated, by_z) < 1e-4, (name, simulated, by_z)
        assert relative(simulated, by_s) < 1e-4, (name, simulated, by_s)


def test_cross_check_q_is_not_degenerate(tank_model):
    # Zse and Zd differ by a few percent in Q at 5.2 GHz, well above the 1e-4 of the check
    points = twoport.TwoPort.from_model(tank_model, [5.2e9])
    assert points.q_d[0] / points.q_se[0] - 1 > 1e-2


# the admittance form, in closed form
def test_q_against_admittance_form(tank_model):
    m, freq = tank_model, 5.2e9
    omega = 2 * math.pi * freq
    y_b = 1 / m.conductor(freq) + 1j * omega * m.cs
    y_a = 1 / (1 / (1j * omega * m.cox) + m.rsi / (1 + 1j * omega * m.rsi * m.csi))
    z_se, z_d = 1 / (y_b + y_a), 1 / (y_b + y_a / 2)
    points = twoport.TwoPort.from_model(m, [freq])
    assert points.q_se[0] == pytest.approx(z_se.imag / z_se.real, rel=1e-9)
    assert points.q_d[0] == pytest.approx(z_d.imag / z_d.real, rel=1e-9)
    assert points.q_se[0] == pytest.approx(13.17, abs=0.005)
    assert points.q_d[0] == pytest.approx(13.59, abs=0.005)


# differential Q never below single-ended Q
def random_geometries(count, seed=20261225):
    rng = np.random.default_rng(seed)
    low, high = SUBSTRATE_OHM_CM_RANGE
    stacks = {rho: read_stack(None, rho) for rho in (low, SUBSTRATE_OHM_CM, high)}
    corners = list(spiral.CORNERS.values())
    drawn = []
    while len(drawn) < count:
        turns = int(rng.integers(2, 6))
        width = round(rng.uniform(2.0, 20.0) / spiral.GRID) * spiral.GRID
        spacing = round(rng.uniform(2.1, 6.0) / spiral.GRID) * spiral.GRID
        least = spiral.minimum_inner(width, spacing, turns)
        inner = round((least + rng.uniform(0.0, 250.0)) / spiral.GRID) * spiral.GRID
        shape = spiral.SHAPES[int(rng.integers(len(spiral.SHAPES)))]
        g = spiral.Geometry(turns, round(width, 3), round(spacing, 3), round(inner, 3), shape)
        stack = stacks[list(stacks)[int(rng.integers(len(stacks)))]]
        metals = corners[int(rng.integers(len(corners)))]
        drawn.append(spiral.model(g, stack, metals, float(rng.uniform(1e9, 20e9)),
                                  spiral.CLOSED))
    return drawn


def test_never_below():
    for model in random_geometries(200):
        top = twoport.series_resonance(model)
        assert top > 0.1e9, model.geometry
        freqs = np.geomspace(0.1e9, top * 0.999, 300)
        # the argument needs a series branch of no negative conductance, which the ladder keeps
        assert np.all((1 / model.series(freqs)).real >= 0), model.geometry
        sweep = twoport.TwoPort.from_model(model, freqs)
        below = np.flatnonzero(sweep.q_d < sweep.q_se)
        if below.size:
            k = below[0]
            pytest.fail(f"Qd {sweep.q_d[k]:.6g} < Qse {sweep.q_se[k]:.6g} at "
                        f"{sweep.freq[k] / 1e9:.4g} GHz for {model.geometry}")


# excitation choice
def test_choice_prefers_differential():
    choice = twoport.choose(5.2e9, 8.0, 10.0)
    assert choice.excitation == twoport.DIFFERENTIAL
    assert choice.gain == pytest.approx(25.0)


def test_choice_prefers_single_ended():
    choice = twoport.choose(5.2e9, 10.0, 8.0)
    assert choice.excitation == twoport.SINGLE_ENDED
    assert choice.gain == pytest.approx(-20.0)


def test_choice_refuses_a_capacitive_spiral():
    with pytest.raises(twoport.TwoPortError, match="not inductive"):
        twoport.choose(80e9, -1.0, -0.5)


@pytest.mark.parametrize("freqs", [[], [1e9, 1e9], [2e9, 1e9], [0.0, 1e9], ["one"]])
def test_bad_frequency_list(freqs, tank_model):
    with pytest.raises(twoport.TwoPortError):
        twoport.TwoPort.from_model(tank_model, freqs)


# Touchstone
def test_touchstone_round_trip(tmp_path, tank_model):
    sweep = twoport.TwoPort.from_model(tank_model, np.geomspace(0.1e9, 50e9, 101))
    path = twoport.write_touchstone(tmp_path / "tank.s2p", sweep, "round trip")
    back = twoport.read_touchstone(path)
    assert relative(back.freq, sweep.freq) < 1e-12
    assert relative(back.q_se, sweep.q_se) < 1e-6
    assert relative(back.q_d, sweep.q_d) < 1e-6


def test_touchstone_other_reference(tmp_path, tank_model):
    import skrf
    sweep = twoport.TwoPort.from_model(tank_model, np.geomspace(1e9, 20e9, 21))
    network = skrf.Network(frequency=skrf.Frequency.from_f(sweep.freq, unit="hz"),
                           s=skrf.network.z2s(sweep.z, 75.0), z0=75.0)
    network.write_touchstone(str(tmp_path / "tank75"), form="ma")
    back = twoport.read_touchstone(tmp_path / "tank75.s2p")
    assert relative(back.q_d, sweep.q_d) < 1e-6


def test_touchstone_one_port_fails():
    with pytest.raises(twoport.TwoPortError, match="1-port"):
        twoport.read_touchstone(CASES / "one_port.s1p")


def test_touchstone_garbled_line_fails():
    with pytest.raises(twoport.TwoPortError, match=r"garbled.s2p:4: cannot read"):
        twoport.read_touchstone(CASES / "garbled.s2p")


def test_touchstone_missing_file_fails(tmp_path):
    with pytest.raises(twoport.TwoPortError, match="cannot read"):
        twoport.read_touchstone(tmp_path / "none.s2p")


def test_touchstone_outside_span_fails(tmp_path, tank_model):
    sweep = twoport.TwoPort.from_model(tank_model, np.geomspace(1e9, 10e9, 11))
    with pytest.raises(twoport.TwoPortError, match="outside the data"):
        sweep.at([12e9])


# command line
def test_tank_command_reports_the_choice(tmp_path, capsys):
    out = tmp_path / "tank.s2p"
    assert cli.main(["tank", "--freq", "5.2", "--s2p-out", str(out),
                     "--sweep", "0.1", "100", "201"]) == 0
    text = capsys.readouterr().out
    assert "excitation at 5.2 GHz: differential (Qse 13.17, Qd 13.59, gain +3.14 %)" in text
    assert "self-resonance differential: 61.66 GHz" in text
    assert cli.main(["tank", "--freq", "5.2", "--s2p-in", str(out)]) == 0
    assert "excitation at 5.2 GHz: differential" in capsys.readouterr().out


def test_tank_command_refuses_one_port(capsys):
    assert cli.main(["tank", "--s2p-in", str(CASES / "one_port.s1p")]) == 2
    assert "two-port is needed" in capsys.readouterr().err


def test_tank_command_refuses_unknown_layer(capsys):
    assert cli.main(["tank", "--winding", "Metal9"]) == 2
    assert "unknown layer 'Metal9'" in capsys.readouterr().err


def test_tank_command_refuses_both_sizes(capsys):
    assert cli.main(["tank", "--inner", "100", "--outer", "150"]) == 2
    assert "not both" in capsys.readouterr().err


# the paper's Table 2 model, a comparison only
def test_table2_low_frequency_q_is_omega_l_over_r():
    for fit in table2.FITS.values():
        freq = 0.05e9
        z = table2.impedance(fit, freq)
        assert twoport.q_factor(z) == pytest.approx(2 * math.pi * freq * table2.L / table2.R,
                                                    rel=0.01)


def test_table2_peaks_are_printed_beside_the_paper(capsys):
    assert cli.main(["table2"]) == 0
    text = capsys.readouterr().out
    assert "6.6 at 1.6 GHz" in text and "9.7 measured and 10.3 simulated at 2.5 GHz" in text
