import math
import re
import sys

import pytest

from conftest import ROOT, built
from elltank import join, rcmesh, spice, spiral

PORTS = "vdd vss en iref b0 b1 b2 b3 outp outn".split()
CORE = """* vco_core, extracted
.subckt vco_core la lb vdd vss en iref b0 b1 b2 b3 outp outn
X0 tail ng vss vss sg13_lv_nmos ad=3.8p pd=20.38u as=2p ps=10u w=20u l=1u
X1 vss ng tail vss sg13_lv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u
X2 la lb cap_cmim l=17.4u w=17.4u
XQ1 la base1 tail vss npn13g2 nx=2
C0 la vss 1f
.ends vco_core
"""
SPIRAL = """.subckt spiral la lc lb vss
XL1 la lc lb vss inductor3 w=8.0u s=2.1u d=112.3u nr_r=2
Coxa la sa 3.7e-14
Rsia sa vss 5070
.ends spiral
"""
FEEDS = """layer = "TopMetal1"
length_la_um = 20.0
length_lb_um = 24.0
width_um = 8.0
distance_um = 20.2
"""


def files(tmp_path, core=CORE, feeds=FEEDS, spiral_text=SPIRAL):
    paths = []
    for name, text in (("core.spice", core), ("spiral.spice", spiral_text),
                       ("feeds.toml", feeds)):
        path = tmp_path / name
        path.write_text(text)
        paths.append(path)
    return paths


def joined(tmp_path, kit_stack, **changes):
    core, spiral_path, feeds = files(tmp_path, **changes)
    return join.join(core, spiral_path, feeds, kit_stack, PORTS, "joined for a test")


def instances(text, model):
    return [line for line in text.splitlines() if line.startswith("xcore.") and f" {model} " in line]


# merging fingers
def test_fingers_drawn_either_way_round_merge_into_one(tmp_path, kit_stack):
    text, before, after = joined(tmp_path, kit_stack)
    assert (before, after) == (4, 3)
    mos = instances(text, "sg13_lv_nmos")
    assert len(mos) == 1
    words = mos[0].split()
    assert words[1:5] in (["xcore_ng", "xcore_tail", "vss", "vss"],
                          ["xcore_tail", "xcore_ng", "vss", "vss"])
    values = dict(word.split("=") for word in words if "=" in word)
    assert float(values["w"]) == pytest.approx(40e-6)
    assert values["ng"] == "2"

    # X0 drawn tail-to-vss has ad 3.8p at tail, X1 drawn vss-to-tail has as 3.8p at tail
    tail_side = "ad" if words[1] == "xcore_tail" else "as"
    vss_side = "as" if tail_side == "ad" else "ad"
    assert float(values[tail_side]) == pytest.approx(7.6e-12)
    assert float(values[vss_side]) == pytest.approx(5.8e-12)


@pytest.mark.parametrize("change", [("l=1u", "l=1.01u"), ("X1 vss ng", "X1 vss en")])
def test_fingers_of_another_length_or_gate_stay_apart(tmp_path, kit_stack, change):
    core = CORE.replace("X1 vss ng tail vss sg13_lv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u "
                        "w=20u l=1u",
                        "X1 vss ng tail vss sg13_lv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u "
                        "w=20u l=1u".replace(*change))
    _, before, after = joined(tmp_path, kit_stack, core=core)
    assert (before, after) == (4, 4)


def test_m_and_ng_count_in_the_merge(tmp_path, kit_stack):
    core = CORE.replace("w=20u l=1u\nX1", "w=20u l=1u m=3 ng=2\nX1")
    text, _, _ = joined(tmp_path, kit_stack, core=core)
    values = dict(word.split("=") for word in instances(text, "sg13_lv_nmos")[0].split()
                  if "=" in word)
    assert float(values["w"]) == pytest.approx(80e-6)
    assert values["ng"] == "7"


# the joined netlist
def test_feeds_join_the_core_to_the_spiral(tmp_path, kit_stack):
    text, _, _ = joined(tmp_path, kit_stack)
    assert re.search(r"^\.subckt vco " + " ".join(PORTS) + "$", text, re.M)
    assert "xl.xl1 tank_a vdd tank_b vss inductor3" in text
    assert "Coxa_xl tank_a xl_sa" in text
    assert "xcore.xq1 la xcore_base1 xcore_tail vss npn13g2" in text
    assert re.search(r"^Rfeeda la tank_a ", text, re.M)
    assert re.search(r"^Rfeedb lb tank_b ", text, re.M)
    assert not re.search(r"^L", text, re.M)
    loop, _, _ = spiral.feed_lines(spiral.FeedLines(22.0, 8.0, 20.2), kit_stack)
    given = float(re.search(r" lfeed=(\S+)", text).group(1))
    assert given == pytest.approx(loop, rel=1e-5)


@pytest.mark.parametrize("copies", [0, 2])
def test_a_spiral_without_exactly_one_inductor_is_refused(tmp_path, kit_stack, copies):
    line = "XL1 la lc lb vss inductor3 w=8.0u s=2.1u d=112.3u nr_r=2\n"
    with pytest.raises(join.JoinError, match="inductor3 instances"):
        joined(tmp_path, kit_stack, spiral_text=SPIRAL.replace(line, line * copies))


@pytest.mark.parametrize("core, says", [
    (CORE.replace("vco_core la lb", "vco_core lb la"), "begin with la and lb"),
    (CORE.replace(" outn\n", "\n", 1), "no port outn"),
    (CORE.replace(".subckt vco_core", ".subckt core"), "no subcircuit vco_core"),
    (CORE.replace(".ends vco_core\n", ""), "has no .ends"),
    (CORE.replace("w=20u l=1u\nX1", "w=2x0u l=1u\nX1"), "cannot read the value"),
    (CORE.replace("C0 la vss", "C0 tank_a vss"), "already uses the net tank_a"),
])
def test_a_garbled_core_is_refused(tmp_path, kit_stack, core, says):
    with pytest.raises(join.JoinError, match=says):
        joined(tmp_path, kit_stack, core=core)


@pytest.mark.parametrize("feeds, says", [
    (FEEDS.replace("width_um = 8.0\n", ""), "need length_la_um"),
    (FEEDS.replace("= 20.0", "= twenty"), "cannot read the feeds"),
    (FEEDS.replace("distance_um = 20.2", "distance_um = 8.0"), "cannot have centres"),
    (FEEDS.replace("length_la_um = 20.0", "length_la_um = -30.0"), "must be positive"),
])
def test_garbled_feeds_are_refused(tmp_path, kit_stack, feeds, says):
    with pytest.raises((join.JoinError, spiral.GeometryError), match=says):
        joined(tmp_path, kit_stack, feeds=feeds)


def test_a_spiral_with_other_ports_is_refused(tmp_path, kit_stack):
    with pytest.raises(join.JoinError, match="spiral's ports"):
        joined(tmp_path, kit_stack, spiral_text=SPIRAL.replace("la lc lb vss\n", "la lc lb\n", 1))


def test_a_missing_core_is_refused(tmp_path, kit_stack):
    _, spiral_path, feeds = files(tmp_path)
    with pytest.raises(join.JoinError, match="cannot read"):
        join.join(tmp_path / "none.spice", spiral_path, feeds, kit_stack, PORTS, "test")


# a core extracted with resistance
RC_CORE = """* vco_core, extracted by Magic with resistance
.subckt vco_core la lb vdd vss en iref b0 b1 b2 b3 outp outn
X0 tail__1 ng__1 vss__1 vss__1 sg13_lv_nmos ad=3.8p pd=20.38u as=2p ps=10u w=20u l=1u
X1 vss__2 ng tail__2 vss__2 sg13_lv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u
X2 la__1 lb cap_cmim l=17.4u w=17.4u
XQ1 la base1 tail vss npn13g2 nx=2
Rw0 tail tail__1 0.5
Rw1 tail__1 tail__2 0.5
Rw2 vss vss__1 0.2
Rw3 vss__1 vss__2 0.2
Rw4 la la__1 0.1
Rw5 ng ng__1 3
Cw0 la__1 vss__2 1f
Cw1 ng__1 vss 2f
.ends vco_core
"""
SCHEMATIC = """.subckt vco_core la lb vdd vss en iref b0 b1 b2 b3 outp outn
XMT0 tail ng vss vss sg13_lv_nmos w=40u l=1u ng=2
.ends vco_core
"""


def rc_joined(tmp_path, kit_stack, kept):
    core, spiral_path, feeds = files(tmp_path, core=RC_CORE)
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    return join.join(core, spiral_path, feeds, kit_stack, PORTS, "test", schematic, kept)


def test_kept_nets_keep_their_resistance_and_the_fingers_merge(tmp_path, kit_stack):
    text, before, after = rc_joined(tmp_path, kit_stack, ["la", "tail", "vss"])
    assert (before, after) == (4, 3)
    assert "* vco_core: 6 resistors on 12 nodes reduced to 3 on 9, with the resistance of " \
        "the nets la tail vss" in text
    mos = instances(text, "sg13_lv_nmos")
    assert len(mos) == 1
    assert mos[0].split()[:5] == ["xcore.xmt0", "xcore_tail__1", "xcore_ng", "xcore_vss__1",
                                  "vss"]
    assert re.search(r"^Rw\d+_xcore la xcore_la__1 0.1$", text, re.M)
    assert re.search(r"^Rw\d+_xcore xcore_tail xcore_tail__1 0.5$", text, re.M)
    assert re.search(r"^Rw\d+_xcore vss xcore_vss__1 0.2$", text, re.M)
    assert re.search(r"^Cw\d+_xcore xcore_ng vss 2e-15$", text, re.M)
    assert "xcore.xq1 la xcore_base1 xcore_tail vss npn13g2" in text


def test_every_net_kept_leaves_the_pieces(tmp_path, kit_stack):
    text, before, after = rc_joined(tmp_path, kit_stack, rcmesh.ALL_NETS)
    assert (before, after) == (4, 4)
    assert "Rw5_xcore xcore_ng xcore_ng__1 3" in text
    assert "with the resistance of every net" in text

    # the fingers stay apart, and only one of them takes the schematic's name
    names = sorted(line.split()[0] for line in instances(text, "sg13_lv_nmos"))
    assert names == ["xcore.x1", "xcore.xmt0"]


def test_the_projects_kept_nets_need_the_whole_core(tmp_path, kit_stack):
    with pytest.raises(join.JoinError, match="kept net bd0 is not in the netlist"):
        rc_joined(tmp_path, kit_stack, join.KEPT_NETS)


def test_a_missing_rc_core_is_refused(tmp_path, kit_stack):
    _, spiral_path, feeds = files(tmp_path)
    with pytest.raises(join.JoinError, match="cannot read"):
        join.join(tmp_path / "none.spice", spiral_path, feeds, kit_stack, PORTS, "test",
                  kept=join.KEPT_NETS)


# the feeds against hand calculations
def test_feed_resistance_and_capacitance_by_hand(kit_stack):
    _, resistance, capacitance = spiral.feed_lines(spiral.FeedLines(22.0, 8.0, 20.2), kit_stack)

    # 22 um / 8 um = 2.75 squares of TopMetal1 at 0.018 ohm at 27 C
    assert resistance == pytest.approx(2.75 * 0.018, rel=1e-6)

    # a round wire over a plane, 2 pi e / acosh(h / r), with r = (w + t) / 4 and h at its centre
    conductor = kit_stack.conductor("TopMetal1")
    height, er = kit_stack.dielectric_between(0.0, conductor.bottom)
    radius = (8.0 + conductor.thickness) / 4
    centre = height + conductor.thickness / 2
    hand = 2 * math.pi * 8.854e-18 * er / math.acosh(centre / radius) * 22.0
    assert capacitance == pytest.approx(hand, rel=0.15)


def test_feed_loop_of_long_lines_against_two_strips():
    # long lines: mu0 / pi ln(D / g) per um, g = 0.2235 (w + t) for a bar 8 um x 2 um
    class Stack:
        @staticmethod
        def conductor(name):
            return type("Conductor", (), {"thickness": 2.0, "bottom": 6.0, "rpsq": 0.018})

        @staticmethod
        def dielectric_between(low, high):
            return high - low, 4.1

    length = 20000.0
    loop, _, _ = spiral.feed_lines(spiral.FeedLines(length, 8.0, 20.2), Stack)
    hand = 4e-7 * math.log(20.2 / (0.2235 * 10.0)) * length * 1e-6
    assert loop == pytest.approx(hand, rel=0.03)


@pytest.mark.parametrize("distance, fails", [(8.0, True), (8.001, False)])
def test_feed_distance_just_past_the_width(distance, fails):
    if fails:
        with pytest.raises(spiral.GeometryError):
            spiral.FeedLines(20.0, 8.0, distance)
    else:
        spiral.FeedLines(20.0, 8.0, distance)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf])
def test_feed_sizes_must_be_positive_and_finite(value):
    with pytest.raises(spiral.GeometryError):
        spiral.FeedLines(value, 8.0, 20.2)


# the built views
def test_joined_netlist_holds_the_schematic_devices_by_name():
    text = built("vco/vco.extracted.spice").read_text()
    assert text.startswith("* joined by `elltank vco-join`")
    schematic = (ROOT / "design" / "vco" / "vco_core.spice").read_text()
    body = schematic.split(".subckt vco_core")[1]
    mos = re.findall(r"^(X\w+) .* sg13_lv_[np]mos ", body, re.M)
    core = text.split("* feeds:")[0]
    assert len(re.findall(r"^xcore\.", core, re.M)) == len(re.findall(r"^X", body, re.M))
    for name in mos + ["XQ1", "XQ2", "XQB1", "XQB2"]:
        assert re.search(rf"^xcore\.{name.lower()} ", core, re.M), name


def test_fingers_that_the_schematic_does_not_hold_keep_their_own_name(tmp_path, kit_stack):
    core, spiral_path, feeds = files(tmp_path)
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt vco_core la lb vdd vss en iref b0 b1 b2 b3 outp outn\n"
                         "XMT0 tail ng vss vss sg13_lv_nmos w=40u l=1u ng=2\n"
                         "XMT9 tail en vss vss sg13_lv_nmos w=40u l=1u ng=2\n.ends vco_core\n")
    text, _, _ = join.join(core, spiral_path, feeds, kit_stack, PORTS, "test", schematic)
    assert instances(text, "sg13_lv_nmos")[0].startswith("xcore.xmt0 ")
    schematic.write_text(schematic.read_text().replace("l=1u", "l=2u"))
    text, _, _ = join.join(core, spiral_path, feeds, kit_stack, PORTS, "test", schematic)
    assert instances(text, "sg13_lv_nmos")[0].startswith("xcore.x0 ")


def test_merged_tail_width_equals_the_schematic():
    # XMT0: w=40u m=16 in the schematic, drawn as 32 fingers of 20 um
    schematic = (ROOT / "design" / "vco" / "vco_core.spice").read_text()
    words = re.search(r"^XMT0 (.*)$", schematic, re.M).group(1).split()
    nets, values = words[:4], dict(word.split("=") for word in words if "=" in word)
    total = float(values["w"].rstrip("u")) * int(values.get("m", "1")) * 1e-6
    text = built("vco/vco.extracted.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("xcore.xmt0 "))
    assert sorted(rcmesh.net_of(node).removeprefix("xcore_") for node in line.split()[1:5:2]) \
        == sorted((nets[0], nets[2]))
    width = float(dict(word.split("=") for word in line.split() if "=" in word)["w"])
    assert width == pytest.approx(total, rel=1e-6)


# the wiring of la and lb for the sizing
WIRED = """.subckt vco_core la lb vdd vss en iref b0 b1 b2 b3 outp outn
C0 la lb 7f
C1 la vss {la}
C2 vss lb {lb}
C3 bd0 vss 50f
.ends vco_core
"""


@pytest.mark.parametrize("la, lb", [("100f", "300f"), ("300f", "100f")])
def test_tank_wiring_by_hand_in_both_orders(tmp_path, la, lb):
    path = tmp_path / "core.spice"
    path.write_text(WIRED.format(la=la, lb=lb))
    # 7 fF across, and 100 fF and 300 fF in series, 75 fF
    assert join.tank_wiring(path) == pytest.approx(82e-15)


def test_tank_wiring_counts_the_pieces_of_an_rc_extraction(tmp_path):
    path = tmp_path / "core.spice"
    pieces = WIRED.format(la="100f", lb="300f").replace("C1 la vss", "C1 la__a_1t2 vss")
    pieces = pieces.replace("C2 vss lb", "C2 vss__label1xt3 lb__label1xt0")
    path.write_text(pieces.replace(".ends", "Rw1 la la__a_1t2 0.1\n.ends"))
    assert join.tank_wiring(path) == pytest.approx(82e-15)


def test_tank_wiring_without_capacitance_on_lb_is_refused(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(WIRED.format(la="100f", lb="300f").replace("C2 vss lb 300f\n", ""))
    with pytest.raises(join.JoinError, match="no wiring capacitance on lb"):
        join.tank_wiring(path)


# the wiring of the bank units for the sizing
BANK = """.subckt vco_core la lb vdd vss en iref b0 b1 b2 b3 outp outn
C0 {first} {second} 9f
C1 bd0 vss 4f
C2 bs0 lb 6f
C3 bs1 bd1 30f
C4 bd1 vss 10f
C5 bs1 vss 14f
C6 bd1 bd0 3f
.ends vco_core
"""


@pytest.mark.parametrize("first, second", [("bd0", "bs0"), ("bs0", "bd0")])
def test_bank_wiring_by_hand_in_both_orders(tmp_path, first, second):
    path = tmp_path / "core.spice"
    path.write_text(BANK.format(first=first, second=second))
    across, ground = join.bank_wiring(path)
    # 9 + 30 fF across three units; (4 + 6 + 10 + 14 + 3 + 3) / 2 fF to ground
    assert across == pytest.approx(13e-15)
    assert ground == pytest.approx(20e-15 / 3)


def test_bank_wiring_without_a_bit_across_is_refused(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(BANK.format(first="bd0", second="bs0").replace("C3 bs1 bd1 30f\n", ""))
    with pytest.raises(join.JoinError, match="no wiring capacitance on bd or bs of bit 1"):
        join.bank_wiring(path)


def test_bank_wiring_without_inner_nodes_is_refused(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(WIRED.format(la="100f", lb="300f").replace("C3 bd0 vss 50f\n", ""))
    with pytest.raises(join.JoinError, match="no wiring capacitance on the bank"):
        join.bank_wiring(path)


@pytest.mark.parametrize("reader, text", [
    (join.tank_wiring, WIRED.format(la="100q", lb="300f")),
    (join.bank_wiring, BANK.format(first="bd0", second="bs0").replace("14f", "14q")),
], ids=["tank", "bank"])
def test_wiring_with_a_garbled_value_is_refused(tmp_path, reader, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    with pytest.raises(join.JoinError, match="cannot read the value"):
        reader(path)


def operating_point(netlist, folder):
    """Supply current and the tail's XMT0 current at tt, code 0, en high."""
    sys.path.insert(0, str(ROOT / "benches"))
    import vco_core_speed
    cell = vco_core_speed.cell_of(netlist)
    deck = vco_core_speed.deck(netlist, 1, cell)
    for k in range(4):
        deck = deck.replace(f"Vb{k} b{k} 0 {{vdd}}", f"Vb{k} b{k} 0 0")
    tail = f"@n.{'xdut.' if cell == 'vco' else ''}xcore.xmt0.nsg13_lv_nmos[ids]"
    deck = deck.replace("tran 2p 1n", f"op\nlet itail = {tail}\nlet idd = -i(vdd)\nprint itail idd")
    text = spice.run_control(deck, folder, "op", spice.kit_osdi())
    return spice.printed(text, ["itail", "idd"])


def test_merged_core_draws_the_schematic_currents(tmp_path, kit_stack):
    # every net merged, so that the merge of the fingers is compared and not the vss wiring
    # that the sign-off netlist keeps
    ports = join.read_subckt(ROOT / "design" / "vco" / "vco.spice", "vco")[0]
    text, _, _ = join.join(built("extracted/vco_core.spice"),
                           built("tank/spiral.extracted.spice"), built("vco/feeds.toml"),
                           kit_stack, ports, "every net merged", ROOT / "design" / "vco" /
                           "vco_core.spice", [])
    joined_netlist = tmp_path / "vco.spice"
    joined_netlist.write_text(text)
    merged = operating_point(joined_netlist, tmp_path / "joined")
    schematic = operating_point(ROOT / "design" / "vco" / "vco_core.spice", tmp_path / "schematic")
    assert merged["itail"] == pytest.approx(schematic["itail"], rel=0.01)
    assert merged["idd"] == pytest.approx(schematic["idd"], rel=0.01)
