import math
import sys

import numpy as np
import pytest

from conftest import ROOT, built

sys.path.insert(0, str(ROOT / "benches"))
import vco_tank  # noqa: E402
from elltank import join, rcmesh, vco  # noqa: E402

SWEEP = np.logspace(9, math.log10(20e9), 1302)


def parallel(frequency, resistance, inductance, capacitance):
    """Impedance of a parallel RLC."""
    omega = 2 * np.pi * frequency
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def write_sweep(path, frequency, columns):
    names = ["frequency", *columns]
    rows = [" ".join(f"{value:.8e}" for value in row)
            for row in zip(frequency, *columns.values())]
    path.write_text("\n".join([" ".join(names), *rows]) + "\n")


# the Q of a parallel tank
@pytest.mark.parametrize("resistance, inductance, capacitance", [
    (500, 1e-9, 1e-12), (300, 0.8e-9, 2e-12), (2000, 1.2e-9, 0.5e-12)])
def test_parallel_rlc_gives_its_q(resistance, inductance, capacitance):
    found = vco_tank.resonance(SWEEP, parallel(SWEEP, resistance, inductance, capacitance))
    assert found.q == pytest.approx(resistance * math.sqrt(capacitance / inductance), rel=0.01)
    assert found.f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * capacitance)),
                                     rel=1e-5)
    assert found.capacitance == pytest.approx(capacitance, rel=0.01)
    assert 1 / found.conductance == pytest.approx(resistance, rel=0.01)


@pytest.mark.parametrize("low_q, high_q", [(10, 30), (30, 10)])
def test_the_lowest_resonance_is_the_tank_whichever_has_the_higher_q(low_q, high_q):
    # two parallel tanks in series, at 4 and 9 GHz
    low = parallel(SWEEP, low_q * math.sqrt(1e-9 / 1.583e-12), 1e-9, 1.583e-12)
    high = parallel(SWEEP, high_q * math.sqrt(0.5e-9 / 0.6254e-12), 0.5e-9, 0.6254e-12)
    found = vco_tank.resonance(SWEEP, low + high)
    assert found.f0 == pytest.approx(4e9, rel=0.05)
    assert found.q == pytest.approx(low_q, rel=0.15)


@pytest.mark.parametrize("impedance", [
    pytest.param(lambda f: 1j * 2 * np.pi * f * 1e-9, id="inductor"),
    pytest.param(lambda f: 1 / (1j * 2 * np.pi * f * 1e-12), id="capacitor"),
    pytest.param(lambda f: parallel(f, -500, 1e-9, 1e-12), id="active"),
])
def test_a_sweep_without_a_lossy_resonance_gives_no_value(impedance):
    with pytest.raises(vco_tank.TankError):
        vco_tank.resonance(SWEEP, impedance(SWEEP))


def test_spiral_q_of_a_series_rl():
    z = 2.3 + 1j * 2 * np.pi * SWEEP * 1e-9
    assert vco_tank.spiral_q(SWEEP, z, 5.2e9) == pytest.approx(2 * math.pi * 5.2e9 * 1e-9 / 2.3,
                                                               rel=1e-6)
    with pytest.raises(vco_tank.TankError, match="outside the sweep"):
        vco_tank.spiral_q(SWEEP, z, 25e9)


@pytest.mark.parametrize("q_tank, q_ideal, share", [(9, 10, 10.0), (10, 9, -100 / 9)])
def test_wiring_loss_in_both_orders(q_tank, q_ideal, share):
    assert vco_tank.wiring_loss_pct(q_tank, q_ideal) == pytest.approx(share, rel=1e-12)


def test_figures_from_a_synthetic_sweep():
    columns = {"frequency": SWEEP}
    tanks = {"wired0": (450, 0.7e-12), "ideal0": (500, 0.7e-12),
             "wired15": (270, 1.2e-12), "ideal15": (300, 1.2e-12)}
    for name, (resistance, capacitance) in tanks.items():
        z = parallel(SWEEP, resistance, 1e-9, capacitance)
        columns[f"re_{name}"], columns[f"im_{name}"] = z.real, z.imag
    columns["re_spiral"] = np.full(len(SWEEP), 2.0)
    columns["im_spiral"] = 2 * np.pi * SWEEP * 1e-9
    lines, _ = vco_tank.figures(columns)
    printed = dict(lines)
    assert printed["q_tank_code15"] == pytest.approx(270 * math.sqrt(1.2e-12 / 1e-9), rel=0.01)
    assert printed["q_ideal_code0"] == pytest.approx(500 * math.sqrt(0.7e-12 / 1e-9), rel=0.01)
    assert printed["f_tank_code0_ghz"] == pytest.approx(
        1 / (2 * math.pi * math.sqrt(0.7e-21)) / 1e9, rel=1e-5)
    assert printed["q_spiral_code15"] == pytest.approx(
        2 * math.pi * printed["f_tank_code15_ghz"] * 1e9 * 1e-9 / 2, rel=1e-6)
    assert printed["wiring_loss_code15_pct"] == pytest.approx(10.0, rel=0.01)


# the sweep file
def test_sweep_file_read_back(tmp_path):
    z = parallel(SWEEP, 500, 1e-9, 1e-12)
    write_sweep(tmp_path / "sweep", SWEEP, {"re_wired0": z.real, "im_wired0": z.imag})
    columns = vco_tank.read_sweep(tmp_path / "sweep", ["re_wired0", "im_wired0"])
    found = vco_tank.resonance(columns["frequency"], vco_tank.impedance(columns, "wired0"))
    assert found.q == pytest.approx(500 * math.sqrt(1e-3), rel=0.01)


def sixth(change):
    """A change of line 6 of a sweep file."""
    return lambda lines: lines[:5] + [change(lines[5])] + lines[6:]


@pytest.mark.parametrize("change, says", [
    (lambda lines: lines[:1], "holds 0 points"),
    (lambda lines: [lines[0].replace("im_wired0", "im_other")] + lines[1:], "no column im_wired0"),
    (sixth(lambda line: line.rsplit(" ", 1)[0]), "line 6: 2 fields"),
    (sixth(lambda line: line.replace("e+", "x+", 1)), "line 6: not a number"),
    (sixth(lambda line: line.rsplit(" ", 1)[0] + " nan"), "not a finite"),
    (lambda lines: lines[:1] + lines[:0:-1], "not positive and rising"),
], ids=["empty", "column", "short", "word", "nan", "falling"])
def test_a_garbled_sweep_file_fails(tmp_path, change, says):
    z = parallel(SWEEP, 500, 1e-9, 1e-12)
    write_sweep(tmp_path / "sweep", SWEEP, {"re_wired0": z.real, "im_wired0": z.imag})
    lines = (tmp_path / "sweep").read_text().splitlines()
    (tmp_path / "sweep").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(vco_tank.TankError, match=says):
        vco_tank.read_sweep(tmp_path / "sweep", ["re_wired0", "im_wired0"])


def test_a_missing_sweep_file_fails(tmp_path):
    with pytest.raises(vco_tank.TankError, match="cannot be read"):
        vco_tank.read_sweep(tmp_path / "tank_ac.txt", ["re_wired0"])


# the netlists
BODY = """
xcore.xq1 la xcore_base1 xcore_tail vss npn13g2 nx=2
xcore.xq2 lb xcore_base2 xcore_tail vss npn13g2 nx=2
xcore.x1 xcore_la__p1 xcore_bd0__p2 cap_cmim l=9u w=9u
xcore.xmsw0 xcore_bd0 b0 xcore_bs0 vss sg13_lv_nmos w=10u l=0.13u ng=1
Rw0_xcore la xcore_la__p1 0.2
Rw1_xcore xcore_bd0 xcore_bd0__p2 0.1
Rw2_xcore xcore_bd0__p2 xcore_bd0__p3 0.1
Cw0_xcore xcore_bd0__p2 xcore_bd0__p3 1f
Cw1_xcore xcore_bd0__p3 vss 1f
Rfeeda la tank_a 0.09
xl.xl1 tank_a vdd tank_b vss inductor3 w=8.0u s=2.1u d=112.3u nr_r=2 lfeed=2.9e-11
Coxa_xl tank_a xl_sa 3.8e-14
Rsia_xl xl_sa vss 5070
"""


def body(text=BODY):
    return [line.strip() for line in text.strip().splitlines()]


def test_shorted_wiring_merges_the_pieces_into_the_main_node():
    lines, count = vco_tank.shorted(body())
    assert count == 3
    assert not any(line.startswith("Rw") for line in lines)
    assert "xcore.x1 la xcore_bd0 cap_cmim l=9u w=9u" in lines
    assert "Cw1_xcore xcore_bd0 vss 1f" in lines
    assert not any(line.startswith("Cw0_xcore") for line in lines)
    assert "Rfeeda la tank_a 0.09" in lines
    assert "xcore.xmsw0 xcore_bd0 b0 xcore_bs0 vss sg13_lv_nmos w=10u l=0.13u ng=1" in lines


def test_a_netlist_without_core_wiring_is_refused():
    with pytest.raises(vco_tank.TankError, match="no core wiring resistor"):
        vco_tank.shorted([line for line in body() if not line.startswith("Rw")])


def test_wiring_that_joins_two_nets_is_refused():
    with pytest.raises(vco_tank.TankError, match="Rw0_xcore joins the nets la and xcore_bd0"):
        vco_tank.shorted([line.replace("la xcore_la__p1 0.2", "la xcore_bd0 0.2")
                          for line in body()])


def test_the_spiral_alone():
    assert vco_tank.spiral(body()) == body()[-3:]
    with pytest.raises(vco_tank.TankError, match="2 inductor3 instances"):
        vco_tank.spiral(body() + ["xl.xl2 tank_a vdd tank_b vss inductor3 w=8.0u"])
    with pytest.raises(vco_tank.TankError, match="Rsia_xl of the spiral reaches xcore_tail"):
        vco_tank.spiral([line.replace("xl_sa vss", "xl_sa xcore_tail") for line in body()])


def test_a_bad_netlist_prints_no_figure(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco vdd vss en iref b0 b1 b2 b3 outp outn\n" + BODY
                       .replace("inductor3", "inductor4") + ".ends vco\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert vco_tank.main([str(tmp_path / "run")]) == 1
    out = capsys.readouterr()
    assert "=" not in out.out
    assert "0 inductor3 instances" in out.err


# the bench on the built netlist, against the weighted series resistance
@pytest.fixture(scope="module")
def built_run(tmp_path_factory):
    netlist = built("vco/vco.extracted.spice")
    _, corners = vco.read_limits(ROOT / "signoff" / "vco.limits.toml")
    folder = tmp_path_factory.mktemp("tank")
    header = folder / "header.spice"
    header.write_text("\n".join([vco.corner_header(corners["tt"]), ".option seed=1",
                                 f'.include "{built("tank/inductor3.spice")}"',
                                 f'.include "{ROOT / "design" / "vco" / "reference.spice"}"', ""]))
    columns, _, log = vco_tank.run(netlist, header, folder / "run", vco_tank.switch_probes())
    _, found = vco_tank.figures(columns)
    gds = [vco_tank.printed(log, probe) for probe in vco_tank.switch_probes()]
    return columns, found, gds


@pytest.fixture(scope="module")
def core_body():
    return join.read_subckt(built("extracted/vco_core.spice"), "vco_core")[1]


def side_figures(core_body):
    sides = rcmesh.series_resistance(core_body)
    capacitance = sum(side.capacitance for side in sides.values()) / 2
    resistance = sum(side.total for side in sides.values()) / 2
    return capacitance, resistance


def test_wiring_loss_against_the_weighted_series_resistance(built_run, core_body):
    # a side's C_side behind R_side to the virtual ground: 1/Q = omega0 C_side R_side
    _, found, _ = built_run
    wired, ideal = found["wired", 15], found["ideal", 15]
    capacitance, resistance = side_figures(core_body)
    by_hand = 2 * math.pi * ideal.f0 * capacitance * resistance
    assert 1 / wired.q - 1 / ideal.q == pytest.approx(by_hand, rel=0.2)


def test_wiring_loss_with_the_tank_capacitance_as_simulated(built_run, core_body):
    # omega0 C_side R_side assumes C_side / 2 is all of the tank's capacitance; with en low the
    # coupling capacitors to the bases add less than their value, so the slope's C is smaller
    _, found, _ = built_run
    wired, ideal = found["wired", 15], found["ideal", 15]
    capacitance, resistance = side_figures(core_body)
    share = capacitance / 2 / ideal.capacitance
    by_hand = 2 * math.pi * ideal.f0 * capacitance * resistance * share
    assert 1 / wired.q - 1 / ideal.q == pytest.approx(by_hand, rel=0.1)


def bank_capacitance(core_body):
    """Each bit's capacitance on side a, F, by the area term as rcmesh counts it."""
    found = [0.0] * 4
    for device in rcmesh.parse(core_body).devices:
        nets = [rcmesh.net_of(node) for node in device.nodes]
        if device.model == "cap_cmim" and "la" in nets:
            other = nets[1 - nets.index("la")]
            if other.startswith("bd"):
                found[int(other[2:])] += (rcmesh.CMIM_F_PER_M2 * join._number(device.values["w"])
                                          * join._number(device.values["l"]))
    return found


def test_switch_loss_fits_inside_the_ideal_tank_loss(built_run, core_body):
    # each on switch is Ron / 2 a side, in series with its bit's capacitors
    columns, found, gds = built_run
    ideal = found["ideal", 15]
    capacitance, _ = side_figures(core_body)
    bits = bank_capacitance(core_body)
    assert all(bits) and all(value > 0 for value in gds)
    switches = sum(1 / (2 * g) * (c / capacitance) ** 2 for g, c in zip(gds, bits))
    by_hand = 2 * math.pi * ideal.f0 * capacitance * switches
    spiral = vco_tank.spiral_q(columns["frequency"], vco_tank.impedance(columns, "spiral"),
                               ideal.f0)
    assert 0 < by_hand < 1 / ideal.q - 1 / spiral
