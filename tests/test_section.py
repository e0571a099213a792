import math

import numpy as np
import pytest

from elltank import cli, section, spiral
from elltank.stack import StackError, read as read_stack
from conftest import CASES

CHECK_FREQS = [1e9, 5.2e9, 10e9]
TOLERANCE = 0.05
FIVE_TURNS = spiral.Geometry(5, 8.0, 2.1, 130.0)
WIDE = spiral.Geometry(3, 15.0, 2.1, 250.0)

MISSES = {
    "wide": "the one-pole crowding term puts r of 15 um turns 15 % under the solve at 5.2 "
            "and 10 GHz; the closed form holds for turns up to about three thicknesses wide",
    "narrow": "the one-pole crowding term puts r of 5 um turns 6.9 % over the solve at 10 GHz, "
              "where the turn is under twice its thickness wide",
    "leads": "the one-pole crowding term puts r of the two TopMetal1 leads 6.9 % under the "
             "solve at 10 GHz, where the facing edges of the pair still draw current",
}


def one_face(resistivity, thickness, freq):
    """The expression the model used before: current on one face, delta (1 - exp(-t / delta))."""
    depth = section.skin_depth(resistivity, freq)
    return thickness / (depth * (1 - np.exp(-thickness / depth)))


def relative(a, b):
    return np.max(np.abs(np.asarray(a) / np.asarray(b) - 1))


# the solve against its limits
def test_isolated_square_at_low_frequency():
    # a 3 um square 1 mm from the axis: R = rho / area, and L per length
    # mu0 / 2 pi (ln D - ln g) with D the distance to the mirror and g = 0.44705 a (Maxwell)
    resistivity = 0.033e-6
    bar = section.Section(((1000.0, 1003.0),), 3.0, resistivity)
    solution = section.solve(bar, [1e3])
    assert solution.r[0, 0] == pytest.approx(resistivity / 9e-12, rel=1e-6)
    expected = section.MU0 / (2 * math.pi) * (math.log(2 * 1001.5) - math.log(0.44705 * 3.0))
    assert solution.l_dc[0] == pytest.approx(expected, rel=1e-4)
    assert solution.l[0, 0] == pytest.approx(expected, rel=1e-4)


def test_thin_strip_below_skin_depth_has_almost_no_rise():
    # 0.5 um of 0.033 ohm um at 1.5 GHz: delta 2.36 um, so t / delta = 0.21
    resistivity, thickness, freq = 0.033e-6, 0.5, 1.5e9
    strip = section.Section(((500.0, 502.0),), thickness, resistivity)
    solution = section.solve(strip, [freq])
    assert solution.r[0, 0] / solution.r_dc[0] - 1 < 0.005
    assert one_face(resistivity, thickness * 1e-6, freq) - 1 > 0.10


def test_solve_converges(tank_geometry, kit_stack):
    # the default mesh of 10 x 24 cells against 14 x 32 where the skin depth is least
    winding, _ = spiral.sections(tank_geometry, kit_stack, spiral.CORNERS["fast_cold"])
    coarse = section.solve(winding, [5.2e9, 20e9])
    fine = section.solve(winding, [5.2e9, 20e9], 14, 32)
    assert relative(coarse.r, fine.r) < 0.005


# the closed form against the solve
@pytest.mark.parametrize("case", ["cell", "five_turns"])
def test_closed_form_against_solve(case, tank_geometry, kit_stack):
    g = tank_geometry if case == "cell" else FIVE_TURNS
    metals = spiral.CORNERS["tt"]
    solved = spiral.solved(g, kit_stack, metals, CHECK_FREQS)
    closed = spiral.closed_form(g, kit_stack, metals, CHECK_FREQS)
    vias = spiral.via_resistance(g, kit_stack)
    total_solved = solved[0].r + solved[1].r + vias
    total_closed = closed[0].r + closed[1].r + vias
    assert relative(total_closed, total_solved) < TOLERANCE, (total_closed, total_solved)
    assert relative(closed[0].r, solved[0].r) < TOLERANCE, (closed[0].r, solved[0].r)


def closed_and_solved(case, stack):
    """r of one part by both routes: the winding of a wide or a narrow spiral, or the cell's
    leads."""
    metals = spiral.CORNERS["tt"]
    g, part = {"wide": (WIDE, 0), "narrow": (spiral.Geometry(3, 5.0, 2.1, 100.0), 0),
               "leads": (spiral.Geometry(2, 8.0, 2.1, 112.3), 1)}[case]
    return (spiral.closed_form(g, stack, metals, CHECK_FREQS)[part].r,
            spiral.solved(g, stack, metals, CHECK_FREQS)[part].r)


@pytest.mark.parametrize("case", [
    pytest.param(name, marks=pytest.mark.xfail(reason=reason, strict=True, raises=AssertionError))
    for name, reason in MISSES.items()])
def test_closed_form_against_solve_listed_misses(case, kit_stack):
    closed, solved = closed_and_solved(case, kit_stack)
    assert relative(closed, solved) < TOLERANCE, (closed, solved)


def test_one_face_formula_is_past_the_tolerance(tank_geometry, kit_stack):
    metals = spiral.CORNERS["tt"]
    solved, _ = spiral.solved(tank_geometry, kit_stack, metals, [5.2e9])
    winding, _ = spiral.sections(tank_geometry, kit_stack, metals)
    old = solved.r_dc * one_face(winding.resistivity, winding.thickness * 1e-6, 5.2e9)
    assert old / solved.r[0] - 1 > TOLERANCE


def test_crowding_in_both_orders_of_turn_count(kit_stack):
    # more turns crowd more: five turns rise above two at the same pitch and frequency
    metals = spiral.CORNERS["tt"]
    two, _ = spiral.closed_form(spiral.Geometry(2, 8.0, 2.1, 120.0), kit_stack, metals, [5.2e9])
    five, _ = spiral.closed_form(FIVE_TURNS, kit_stack, metals, [5.2e9])
    assert five.r[0] / five.r_dc > two.r[0] / two.r_dc


# Cox with the neighbours' shielding
def cox_cases(g, stack):
    layer = stack.conductor("TopMetal2")
    height, er = stack.dielectric_between(0.0, layer.bottom)
    solve = section.capacitance(section.winding(g.turns, g.width, g.pitch, g.inner,
                                                layer.thickness, 1.0), height, er)
    shared = spiral.winding_to_ground(g.turns, g.width, g.pitch - g.width, layer.thickness,
                                      height, er)
    alone = g.turns * spiral.line_to_ground(g.width, layer.thickness, height, er)
    return solve, shared, alone


@pytest.mark.parametrize("case", ["cell", "five_turns"])
def test_cox_against_capacitance_solve(case, tank_geometry, kit_stack):
    solve, shared, alone = cox_cases(tank_geometry if case == "cell" else FIVE_TURNS, kit_stack)
    assert abs(shared / solve - 1) < 0.15
    # each turn counted alone is past the tolerance
    assert alone / solve - 1 > 0.15


def test_capacitance_solve_of_one_line_against_sakurai(kit_stack):
    layer = kit_stack.conductor("TopMetal2")
    height, er = kit_stack.dielectric_between(0.0, layer.bottom)
    line = section.capacitance(section.Section(((100.0, 108.0),), 3.0, 1.0), height, er)
    assert line == pytest.approx(spiral.line_to_ground(8.0, 3.0, height, er), rel=0.06)


# the ladder against the solve
@pytest.mark.parametrize("corner", list(spiral.CORNERS))
def test_ladder_against_solve(corner, tank_geometry, kit_stack):
    freqs = np.geomspace(0.1e9, 20e9, 12)
    metals = spiral.CORNERS[corner]
    model = spiral.model(tank_geometry, kit_stack, metals)
    winding, underpass = spiral.solved(tank_geometry, kit_stack, metals, freqs)
    r = winding.r + underpass.r + model.r_via
    l = model.l + winding.dl + underpass.dl
    conductor = model.conductor(freqs)
    assert relative(conductor.real, r) < 0.03
    assert relative(conductor.imag / (2 * math.pi * freqs), l) < 0.03
    assert model.resistance(0.5e9) < model.r


# refused inputs
def test_strips_that_overlap_cannot_be_meshed():
    with pytest.raises(section.MeshError, match="overlaps"):
        section.Section(((50.0, 60.0), (58.0, 68.0)), 3.0, 0.033e-6)


def test_strip_across_the_axis_cannot_be_meshed():
    with pytest.raises(section.MeshError, match="overlaps its neighbour or the mirror axis"):
        section.winding(2, 8.0, 10.11, -4.0, 3.0, 0.033e-6)


@pytest.mark.parametrize("cells", [(0, 16), (8, 0)])
def test_empty_mesh_is_refused(cells):
    strip = section.Section(((50.0, 58.0),), 3.0, 0.033e-6)
    with pytest.raises(section.MeshError, match="cannot mesh"):
        section.solve(strip, [1e9], *cells)


@pytest.mark.parametrize("value, reason", [(0.0, "cannot be meshed"), (math.nan, "cannot be meshed")])
def test_flat_strip_is_refused(value, reason):
    with pytest.raises(section.MeshError, match=reason):
        section.Section(((50.0, 58.0),), value, 0.033e-6)


def test_lengths_that_do_not_fit_are_refused():
    winding = section.winding(2, 8.0, 10.11, 100.0, 3.0, 0.033e-6)
    with pytest.raises(section.MeshError, match="do not fit"):
        section.moments(winding, [1.0])


def test_garbled_stack_is_refused(capsys):
    assert cli.main(["tank", "--stack", str(CASES / "stack_garbled.itf")]) == 2
    assert "stack_garbled.itf:6: cannot parse" in capsys.readouterr().err


def test_missing_stack_is_refused(tmp_path, capsys):
    assert cli.main(["tank", "--stack", str(tmp_path / "none.itf")]) == 2
    assert "cannot read layer stack" in capsys.readouterr().err


def test_stack_without_the_underpass_is_refused(tank_geometry, capsys):
    with pytest.raises(StackError, match="unknown layer 'TopMetal1'"):
        spiral.model(tank_geometry, read_stack(CASES / "stack_no_topmetal1.itf"))
    assert cli.main(["tank", "--stack", str(CASES / "stack_no_topmetal1.itf")]) == 2
    assert "unknown layer 'TopMetal1'" in capsys.readouterr().err
