import pytest

from elltank import stack
from conftest import CASES


# hand sums of the kit's ITF lines, bottom up:
# Trench 0.4 + fox 0.4 + nitride 0.04 + dummyOx 0.64 + ox1 0.92 + ox2..ox4 3 x 1.03 + ox5 1.34 = 6.83
# TopMetal1 sits on ox5; oxTopMetal1 adds 4.8, so TopMetal2 sits at 11.63
def test_thick_metals_against_hand_sum(kit_stack):
    tm1 = kit_stack.conductor("TopMetal1")
    tm2 = kit_stack.conductor("TopMetal2")
    assert tm1.thickness == pytest.approx(2.0)
    assert tm1.bottom == pytest.approx(6.83, abs=1e-9)
    assert tm2.thickness == pytest.approx(3.0)
    assert tm2.bottom == pytest.approx(11.63, abs=1e-9)
    assert (tm1.rpsq, tm2.rpsq) == (0.018, 0.011)


def test_oxide_between_thick_metals(kit_stack):
    tm1 = kit_stack.conductor("TopMetal1")
    tm2 = kit_stack.conductor("TopMetal2")
    height, er = kit_stack.dielectric_between(tm1.top, tm2.bottom)
    assert height == pytest.approx(2.8)
    assert er == pytest.approx(4.1)


def test_oxide_to_substrate_series_average(kit_stack):
    # 0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + 10.79 / 4.1, inverted over 11.63 um
    inverse = 0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + (11.63 - 0.84) / 4.1
    height, er = kit_stack.dielectric_between(0.0, 11.63)
    assert height == pytest.approx(11.63)
    assert er == pytest.approx(11.63 / inverse, rel=1e-9)


def test_via_of_the_underpass(kit_stack):
    via = kit_stack.via_between("TopMetal1", "TopMetal2")
    assert (via.name, via.rpv) == ("TopVia2", 1.1)


def test_small_stack_case():
    small = stack.read(CASES / "stack_two_metals.itf")
    assert small.conductor("TopMetal1").bottom == pytest.approx(6.83)
    assert small.conductor("TopMetal2").bottom == pytest.approx(11.63)


def test_missing_file_fails(tmp_path):
    with pytest.raises(stack.StackError, match="cannot read"):
        stack.read(tmp_path / "none.itf")


def test_garbled_line_fails():
    with pytest.raises(stack.StackError, match=r"stack_garbled.itf:6: cannot parse"):
        stack.read(CASES / "stack_garbled.itf")


def test_missing_key_fails():
    with pytest.raises(stack.StackError, match="missing RPSQ"):
        stack.read(CASES / "stack_no_rpsq.itf")


def test_unknown_layer_fails(kit_stack):
    with pytest.raises(stack.StackError, match="unknown layer 'TopMetal3'"):
        kit_stack.conductor("TopMetal3")


def test_substrate_resistivity(kit_stack):
    assert kit_stack.substrate_ohm_cm == 50.0
    with pytest.raises(stack.StackError, match="not physical"):
        stack.read(CASES / "stack_two_metals.itf", substrate_ohm_cm=0.0)


@pytest.mark.parametrize("thickness", [0.0, -1.0, float("nan")])
def test_substrate_thickness_must_be_positive(thickness):
    with pytest.raises(stack.StackError, match="substrate thickness"):
        stack.read(CASES / "stack_two_metals.itf", substrate_um=thickness)


def test_thin_substrate_is_read():
    assert stack.read(CASES / "stack_two_metals.itf", substrate_um=1e-3).substrate_um == 1e-3


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.itf"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(stack.StackError, match="not a layer-stack file"):
        stack.read(path)
