import math
import subprocess

import pytest

from elltank import section, spiral
from conftest import built, pdk_root


# geometry limits
@pytest.mark.parametrize("field, value, reason", [
    ("width", 1.99, "under the PCell's minimum 2.0"),
    ("spacing", 2.09, "under the PCell's minimum 2.1"),
    ("turns", 1, "at least 2"),
    ("shape", "circle", "not one of"),
    ("inner", 25.835, "too small"),
    ("width", 8.003, "not on the 0.005 um grid"),
])
def test_just_past_each_limit_is_refused(field, value, reason):
    values = dict(turns=2, width=2.0, spacing=2.1, inner=25.84, shape="octagon")
    values[field] = value
    with pytest.raises(spiral.GeometryError, match=reason):
        spiral.Geometry(**values)


def test_smallest_inner_of_two_turns():
    assert spiral.minimum_inner(2.0, 2.1, 2) == pytest.approx(25.84)
    assert spiral.minimum_inner(8.0, 2.1, 2) == pytest.approx(75.305)


def test_just_inside_is_drawn_and_passes_kit_drc(tmp_path):
    least = spiral.minimum_inner(2.0, 2.1, 2)
    geometry = spiral.Geometry(2, 2.0, 2.1, least)
    params = tmp_path / "params.toml"
    params.write_text("[spiral]\nshape = \"octagon\"\nturns = 2\nwidth_um = 2.0\n"
                      f"spacing_um = 2.1\ninner_um = {geometry.inner}\n")
    gds = tmp_path / "spiral.gds"
    kit = pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment = {"KLAYOUT_PATH": str(kit), "PATH": "/usr/local/bin:/usr/bin:/bin",
                   "HOME": str(tmp_path), "TMPDIR": str(tmp_path)}
    drawn = subprocess.run(["klayout", "-zz", "-rd", f"params={params}", "-rd", f"out={gds}",
                            "-r", "design/tank/spiral.py"], env=environment,
                           capture_output=True, text=True, timeout=300)
    assert drawn.returncode == 0 and gds.exists(), drawn.stderr

    import os
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    deck = subprocess.run([python, str(kit / "tech" / "drc" / "run_drc.py"), f"--path={gds}",
                           "--topcell=spiral", f"--run_dir={tmp_path / 'drc'}",
                           "--no_density", "--mp=1"],
                          capture_output=True, text=True, timeout=900, cwd=tmp_path)
    report = deck.stdout + deck.stderr
    assert deck.returncode == 0, report[-2000:]
    assert "No DRC violations" in report, report[-2000:]


# inductance
def test_wheeler_square_against_hand_calculation():
    # 2 turns, w 10, s 5 (pitch 15.01 as drawn), d_in 120: d_out 170.02, d_avg 145.01,
    # fill 50.02 / 290.02 = 0.172471; L = mu0 2.34 n^2 d_avg / (1 + 2.75 fill)
    # = 1.256637e-6 * 2.34 * 4 * 145.01e-6 / 1.474296 = 1.15692 nH
    geometry = spiral.Geometry(2, 10.0, 5.0, 120.0, "square")
    assert geometry.outer == pytest.approx(170.02)
    assert spiral.l_wheeler(geometry) == pytest.approx(1.15692, rel=2e-5)


def test_three_expressions_agree_on_tank_cell(tank_geometry):
    values = [spiral.l_current_sheet(tank_geometry), spiral.l_wheeler(tank_geometry),
              spiral.l_monomial(tank_geometry)]
    assert max(values) / min(values) < 1.10, values


def test_inductance_grows_with_turns():
    two = spiral.Geometry(2, 8.0, 2.1, 180.0)
    three = spiral.Geometry(3, 8.0, 2.1, 180.0)
    assert spiral.l_current_sheet(three) > 1.8 * spiral.l_current_sheet(two)


def test_feed_loop_against_parallel_wire_estimate(tank_geometry, kit_stack):
    # two 45.11 um leads, centres 20.2 um apart: about 0.3 to 0.9 pH/um of loop
    loop = spiral.feed_loop(tank_geometry, kit_stack) * 1e3
    assert 0.3 * 45.11 < loop < 0.9 * 45.11


# resistance
def test_drawn_lengths_against_gds(tank_geometry):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(built("tank/spiral.gds")))
    top = layout.cell("spiral")

    def area(layer):
        region = db.Region(top.begin_shapes_rec(layout.find_layer(layer, 0))).merged()
        return region.area() * layout.dbu ** 2

    # the drawn metal also holds via landings and the centre-tap stub
    tm2 = area(134) / tank_geometry.width
    tm1 = area(126) / tank_geometry.width
    assert tank_geometry.tm2_length < tm2 < 1.08 * tank_geometry.tm2_length
    assert tank_geometry.tm1_length < tm1 < 1.10 * tank_geometry.tm1_length
    vias = db.Region(top.begin_shapes_rec(layout.find_layer(133, 0))).count()
    assert vias == tank_geometry.via_arrays * tank_geometry.vias_per_array


def test_dc_resistance_against_squares(tank_geometry, kit_stack):
    # TopMetal2 829.76 um / 8 um = 103.72 sq x 0.011 = 1.14093 ohm
    # TopMetal1 124.74 um / 8 um = 15.592 sq x 0.018 = 0.28066 ohm
    # four TopVia2 arrays of 16 at 1.1 ohm = 0.275 ohm
    assert tank_geometry.inner == 112.3
    r = spiral.resistance(tank_geometry, kit_stack, spiral.Metals(0.011, 0.018, 27.0))
    assert r == pytest.approx(1.14093 + 0.28066 + 0.275, rel=1e-4)


def test_dc_resistance_at_125c(tank_geometry, kit_stack):
    # sheets at 125 C: 0.011 (1 + 3.8e-3 x 98) = 0.0150964, 0.018 (1 + 3.7e-3 x 98) = 0.0245268
    # 103.72 sq x 0.0150964 + 15.592 sq x 0.0245268 + 0.275 = 1.56580 + 0.38243 + 0.275
    r = spiral.resistance(tank_geometry, kit_stack, spiral.Metals(0.011, 0.018, 125.0))
    assert r == pytest.approx(1.56580 + 0.38243 + 0.275, rel=1e-4)


def test_strip_factor_limits():
    # exact slab with the field on both faces: 1 + x / 180 for small x = (t / delta)^4,
    # and t / 2 delta far above
    assert section.strip_factor(0.1, 1.0) == pytest.approx(1 + 1e-4 / 180, rel=1e-9)
    assert section.strip_factor(40.0, 1.0) == pytest.approx(20.0, rel=1e-9)


def test_resistance_rises_with_frequency(tank_geometry, kit_stack):
    metals = spiral.CORNERS["tt"]
    low = spiral.resistance(tank_geometry, kit_stack, metals, 1e9)
    high = spiral.resistance(tank_geometry, kit_stack, metals, 5.2e9)
    assert spiral.resistance(tank_geometry, kit_stack, metals) < low < high


def test_unphysical_metals_refused():
    with pytest.raises(spiral.GeometryError, match="not physical"):
        spiral.Metals(0.0, 0.018, 27.0)
    with pytest.raises(spiral.GeometryError, match="not physical"):
        spiral.Metals(0.011, 0.018, -300.0)


# capacitance
def test_crossing_capacitance_by_hand(tank_geometry, kit_stack):
    # one crossing of (2 + sqrt 2) x 8 x 8 um^2 over 2.8 um of er 4.1
    area = (2 + math.sqrt(2)) * 64.0
    expected = 8.8541878128e-18 * 4.1 * area / 2.8
    assert spiral.crossing_capacitance(tank_geometry, kit_stack) == pytest.approx(expected)


def test_model_values_in_range(tank_geometry, kit_stack):
    model = spiral.model(tank_geometry, kit_stack)
    assert 0.9e-9 < model.l < 1.1e-9
    assert 10e-15 < model.cox < 200e-15
    assert model.cs < model.cox
    assert model.r > model.r_dc
