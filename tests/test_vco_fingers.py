import sys

import pytest

from conftest import ROOT, built
from elltank import join

sys.path.insert(0, str(ROOT / "benches"))
import vco_fingers  # noqa: E402

BODY = [
    "X0 bd3__a1 b3__1 bs3__b2 vss__1 sg13_lv_nmos ad=1.5p pd=10.3u as=1.8p ps=10.4u w=9.92u l=0.13u",
    "X1 bs3__b3 b3 bd3 vss__2 sg13_lv_nmos ad=2p pd=11u as=1.6p ps=10.5u w=9.92u l=0.13u",
    "X2 bd2 b2 bs2 vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.13u",
    "X3 la bd3 cap_cmim w=9u l=9u",
]


def test_fingers_are_found_and_turned_to_the_drain():
    fingers = vco_fingers.fingers_of(BODY, "bd3", "b3", "bs3")
    assert len(fingers) == 2
    assert fingers[0][1]["ad"] == "1.5p" and fingers[0][1]["ps"] == "10.4u"
    # X1 is drawn from bs3 to bd3: its source's area and perimeter face bd3
    assert fingers[1][1]["ad"] == "1.6p" and fingers[1][1]["pd"] == "10.5u"


def test_merged_instance_sums_the_fingers():
    fingers = vco_fingers.fingers_of(BODY, "bd3", "b3", "bs3")
    line = vco_fingers.instances(fingers, merged=True)[0]
    values = dict(word.split("=") for word in line.split() if "=" in word)
    assert float(values["w"]) == pytest.approx(19.84e-6)
    assert float(values["ad"]) == pytest.approx(3.1e-12)
    assert float(values["ps"]) == pytest.approx(21.4e-6)
    assert values["ng"] == "2"
    assert len(vco_fingers.instances(fingers, merged=False)) == 2


def test_a_device_not_in_the_core_fails():
    with pytest.raises(vco_fingers.FingerError, match="no MOS between bd3 and bs3"):
        vco_fingers.fingers_of(BODY, "bd3", "b9", "bs3")


def test_a_missing_core_fails(tmp_path, capsys):
    assert vco_fingers.main(["--core", str(tmp_path / "none.spice")]) == 2
    assert "cannot read" in capsys.readouterr().err


def kit_geometry(finger, count, z1=0.34e-6, z2=0.38e-6):
    """The kit's sg13_lv_nmos areas and perimeters for count fingers with shared diffusion,
    as (ad + as, pd + ps), the sums so that either side may hold the outer strips."""
    if count % 2:
        area = finger * (z1 + (count - 1) / 2 * z2)
        perimeter = 2 * (finger * ((count - 1) / 2 + 1) + z1 + (count - 1) / 2 * z2)
        return 2 * area, 2 * perimeter
    inner = max(0, (count - 2) / 2)
    return (finger * (2 * z1 + inner * z2) + finger * z2 / 2 * count,
            2 * (finger * (2 + inner) + 2 * z1 + inner * z2) + (finger + z2) * count)


@pytest.mark.parametrize("count", [7, 8])
def test_kit_geometry_by_hand(count):
    # 7 fingers of 10 um: three inner strips of 0.38 and two ends of 0.34 a side; 8 fingers:
    # four inner drains, and the sources' three inner strips with both ends
    area, _ = kit_geometry(10e-6, count)
    assert area == pytest.approx(10e-6 * (0.34e-6 * 2 + 0.38e-6 * (count - 1)), rel=1e-9)


def test_merged_switch_takes_the_kits_multi_finger_geometry():
    # Magic's fingers of bit 3's switch, summed, give what the kit's model computes for the
    # same count of fingers with shared diffusion
    _, body = join.read_subckt(built("extracted/vco_core.spice"), "vco_core")
    fingers = vco_fingers.fingers_of(body, "bd3", "b3", "bs3")
    line = vco_fingers.instances(fingers, merged=True)[0]
    values = {key: float(value) for key, value in
              (word.split("=") for word in line.split() if "=" in word) if key != "l"}
    area, perimeter = kit_geometry(values["w"] / len(fingers), len(fingers))
    assert values["ad"] + values["as"] == pytest.approx(area, rel=0.01)
    assert values["pd"] + values["ps"] == pytest.approx(perimeter, rel=0.01)
