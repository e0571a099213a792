import dataclasses

import pytest

from conftest import ROOT
from elltank import vco

CORNERS = vco.read_limits(ROOT / "signoff" / "vco.limits.toml")[1]


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    return vco.Simulator(tmp_path_factory.mktemp("bank"), ROOT / "design" / "tank" / "params.toml",
                         CORNERS)


def design():
    return vco.read_params(ROOT / "design" / "vco" / "params.toml")[0]


# the off-state Q row of the sizing
def cell(corner, bit, q):
    return dict(corner=corner, bit=bit, tau=4e-9, q=q)


@pytest.mark.parametrize("q, missed", [(34.99, True), (35.0, False)])
def test_off_state_q_either_side_of_its_limit(q, missed):
    assert bool(vco.bank_misses([cell("tt", 0, 40.0), cell("fast_cold", 2, q)])) == missed


@pytest.mark.parametrize("order", [1, -1])
def test_every_low_cell_is_a_miss_in_either_order(order):
    cells = [cell("tt", 1, 30.0), cell("slow_hot", 3, 50.0), cell("fast_cold", 2, 34.0)][::order]
    misses = vco.bank_misses(cells)
    assert len(misses) == 2
    assert any("bit 1" in miss and "tt" in miss for miss in misses)
    assert any("bit 2" in miss and "fast_cold" in miss for miss in misses)


# the cell on the schematic
def test_every_bit_settles_alike_and_floats_at_rf(sim):
    p = design()
    voff = sim.resonance(p, "tt", 0)["voff"]
    cells = [sim.bank_cell(p, "tt", bit, voff) for bit in range(4)]
    taus = [found["tau"] for found in cells]
    # the resistors scale as 1/Ci, so R (Ci + Cn) is the same for every bit within 5 %
    assert max(taus) / min(taus) < 1.05
    assert 0.95 * vco.BANK_TAU <= min(taus) and max(taus) <= 1.05 * vco.BANK_TAU
    assert min(found["q"] for found in cells) >= vco.BANK_Q


def test_a_schematic_without_the_cell_is_refused(sim, monkeypatch):
    text = vco.core_netlist(design(), "* bank cell")
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("XMBV2 "))
    monkeypatch.setattr(vco, "core_netlist", lambda *args, **kwargs: cut)
    with pytest.raises(vco.SizingError, match="bank cell 2"):
        sim.bank_cell(design(), "tt", 2, 0.45)
