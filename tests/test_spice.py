import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from elltank import spice, spiral
from conftest import built

FREQS = [0.5e9, 5.2e9, 12e9]


@pytest.fixture(scope="module")
def tank_model(tank_geometry, kit_stack):
    return spiral.model(tank_geometry, kit_stack, spiral.CORNERS["tt"], 5.2e9)


def test_z11_of_netlist_matches_model(tmp_path, tank_model):
    include = [built("tank/inductor3.spice"), built("tank/spiral.extracted.spice")]
    params = {"rs_tm2": 0.011, "rs_tm1": 0.018}
    simulated = spice.ac_z11(tmp_path, include, params, 27.0, FREQS)
    expected = tank_model.z_matrix(FREQS)[:, 0, 0]
    assert np.all(np.abs(simulated / expected - 1) < 1e-4), (simulated, expected)


def test_z11_follows_the_corner(tmp_path, tank_geometry, kit_stack):
    include = [built("tank/inductor3.spice"), built("tank/spiral.extracted.spice")]
    corner = spiral.CORNERS["slow_hot"]
    params = {"rs_tm2": corner.rs_tm2, "rs_tm1": corner.rs_tm1}
    simulated = spice.ac_z11(tmp_path, include, params, corner.temp, [5.2e9])
    expected = spiral.model(tank_geometry, kit_stack, corner, 5.2e9).z_matrix([5.2e9])[0, 0, 0]
    assert abs(simulated[0] / expected - 1) < 1e-4


def test_model_subcircuit_declares_instance_parameters():
    text = built("tank/inductor3.spice").read_text()
    header = re.search(r"^\.subckt inductor3 la lc lb b (.*)$", text, re.M)
    assert header, "no inductor3 subcircuit"
    for name in ("w", "s", "d", "nr_r"):
        assert re.search(rf"\b{name}=", header.group(1))
    assert "rs_tm2" in text and "rs_tm1" in text and "temper" in text


def test_extracted_shunt_branches_are_numbers(tank_model):
    text = built("tank/spiral.extracted.spice").read_text()
    elements = re.findall(r"^([RC]\w+)\s+\S+\s+\S+\s+(\S+)$", text, re.M)
    assert len(elements) == 6
    values = {name: float(value) for name, value in elements}
    assert values["Coxa"] == pytest.approx(tank_model.cox)
    assert values["Rsib"] == pytest.approx(tank_model.rsi)
    assert text.splitlines()[0] == "* written from the tank parameters (elltank 0.1.0)"


def test_runs_from_many_threads_at_once(tmp_path):
    # the sizing's pushing budget runs this way; 16 of 200 such runs once failed with EFAULT
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.op\n.end\n"

    def divide(index):
        raw = spice.run(deck, tmp_path / f"run{index}", "divider")
        return raw.get_wave("v(b)")[0]

    with ThreadPoolExecutor(max_workers=8) as pool:
        found = list(pool.map(divide, range(96)))
    assert found == pytest.approx([0.75] * 96)


def test_ngspice_error_is_raised(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nR1 a 0\n.op\n.end\n", tmp_path, "broken")
