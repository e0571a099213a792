import random
import re

import pytest

from elltank import join, rcmesh


def body(text):
    return [line.strip() for line in text.strip().splitlines()]


def mirrored(lines):
    """Side a's lines as side b's: la to lb, bdK to bsK, base2 to base1."""
    def node(word):
        net, _, piece = word.partition("__")
        net = {"la": "lb", "base2": "base1"}.get(net, re.sub(r"^bd(\d+)$", r"bs\1", net))
        return net + ("__" + piece if piece else "")

    return [" ".join([words[0] + "b", *(word if "=" in word else node(word)
                                        for word in words[1:])])
            for words in (line.split() for line in lines)]


def sides(side_a, common=""):
    lines = body(side_a)
    return rcmesh.series_resistance(lines + mirrored(lines) + body(common))


def units(count):
    """w and l of a cap_cmim of count times 1.5 fF."""
    side = count ** 0.5
    return f"w={side:.12g}u l={side:.12g}u"


# the weighted series resistance against hand values
def test_one_strap_to_one_capacitor_gives_its_resistance():
    for side in sides(f"Rw1 la la__1 0.05\nX1 la__1 base2 cap_cmim {units(100)}").values():
        assert side.total == pytest.approx(0.05, rel=1e-12)
        assert side.capacitance == pytest.approx(150e-15)


@pytest.mark.parametrize("segments", [1, 4, 10])
def test_uniform_ladder_by_hand(segments):
    resistance = 0.3
    lines = [f"Rw{k} {'la' if k == 1 else f'la__{k - 1}'} la__{k} {resistance / segments}"
             for k in range(1, segments + 1)]
    lines += [f"X{k} la__{k} base2 cap_cmim {units(10)}" for k in range(1, segments + 1)]
    hand = resistance / segments * sum((k / segments) ** 2 for k in range(1, segments + 1))
    assert sides("\n".join(lines))["a"].total == pytest.approx(hand, rel=1e-12)


def test_long_ladder_tends_to_a_third():
    lines = [f"Rw{k} {'la' if k == 1 else f'la__{k - 1}'} la__{k} {0.3 / 400}"
             for k in range(1, 401)]
    lines += [f"X{k} la__{k} base2 cap_cmim {units(1)}" for k in range(1, 401)]
    assert sides("\n".join(lines))["b"].total == pytest.approx(0.1, rel=0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_two_paths_of_unequal_resistance_in_either_order(reverse):
    lines = ["Rw1 la la__1 0.3", "Rw2 la la__2 0.1",
             f"X1 la__1 base2 cap_cmim {units(10)}", f"X2 la__2 base2 cap_cmim {units(10)}"]
    side_b = ["Rw1b lb lb__1 0.1", f"X1b lb__1 base1 cap_cmim {units(20)}"]
    if reverse:
        lines.reverse()
    result = rcmesh.series_resistance(lines + side_b)
    # two equal capacitors, each carrying half: (0.3 + 0.1) / 4
    assert result["a"].total == pytest.approx(0.1, rel=1e-12)
    assert result["b"].total == pytest.approx(0.1, rel=1e-12)
    lines[lines.index("Rw1 la la__1 0.3")] = "Rw1 la la__1 0.5"
    result = rcmesh.series_resistance(lines + side_b)
    assert result["a"].total > result["b"].total


@pytest.mark.parametrize("side", ["a", "b"])
@pytest.mark.parametrize("ohms, within", [(0.1001, False), (0.0999, True)])
def test_the_target_just_past_and_just_under(side, ohms, within):
    strap = {"a": ohms, "b": 0.05} if side == "a" else {"a": 0.05, "b": ohms}
    lines = [f"Rw1 la la__1 {strap['a']}", f"X1 la__1 base2 cap_cmim {units(10)}",
             f"Rw2 lb lb__1 {strap['b']}", f"X2 lb__1 base1 cap_cmim {units(10)}"]
    result = rcmesh.series_resistance(lines)
    assert rcmesh.SERIES_TARGET_OHM == 0.1
    assert rcmesh.within_target(result) == {"a": side != "a" or within,
                                            "b": side != "b" or within}


BANK = """
Rw1 la la__bank 1
X1 la__bank bd0 cap_cmim {one}
X2 la__bank bd1 cap_cmim {one}
X3 la__bank bd1 cap_cmim {one}
X4 la__bank bd2 cap_cmim {four}
X5 la__bank bd3 cap_cmim {eight}
"""
SWITCHES = "\n".join(f"XMSW{k} bd{k} b{k} bs{k} vss sg13_lv_nmos w=10u l=0.13u"
                     for k in range(4))


def test_a_shared_path_feeding_the_whole_bank_gives_its_resistance():
    result = sides(BANK.format(one=units(1), four=units(4), eight=units(8)), SWITCHES)
    for side, tank in (("a", "la"), ("b", "lb")):
        assert result[side].total == pytest.approx(1.0, rel=1e-12)
        assert result[side].parts[tank] == pytest.approx(1.0, rel=1e-12)
        assert result[side].capacitance == pytest.approx(15 * 1.5e-15)
        assert len(result[side].parts) == 5


def test_bank_node_resistance_counts_with_its_share_of_the_side():
    # bit 3's 8 units of 15 behind 0.2 ohm to its switch: 0.2 (8 / 15)^2
    side_a = BANK.format(one=units(1), four=units(4), eight=units(8)).replace(
        "la__bank bd3", "la__bank bd3__1") + "Rw2 bd3__1 bd3 0.2\n"
    result = sides(side_a, SWITCHES)
    assert result["a"].parts["bd3"] == pytest.approx(0.2 * (8 / 15) ** 2, rel=1e-12)
    assert result["b"].parts["bs3"] == pytest.approx(0.2 * (8 / 15) ** 2, rel=1e-12)


def test_fixed_capacitor_counts_twice_on_each_side():
    # 10 units across the tank count as 20 beside the 20 units of the coupling capacitor
    common = f"X9 la__1 lb__1 cap_cmim {units(10)}"
    result = sides(f"Rw1 la la__1 0.4\nX1 la base2 cap_cmim {units(20)}", common)
    for side in result.values():
        assert side.total == pytest.approx(0.4 / 4, rel=1e-12)
        assert side.capacitance == pytest.approx(40 * 1.5e-15)


def test_strap_and_via_array_by_hand(kit_stack):
    # 40 squares of TopMetal2 at 0.011 ohm, then 20 TopVia1 cuts of 2.2 ohm in parallel
    sheet = kit_stack.conductor("TopMetal2").rpsq
    cut = kit_stack.via_between("Metal5", "TopMetal1").rpv
    lines = [f"Rs{k} {'la' if k == 0 else f'la__s{k}'} la__s{k + 1} {sheet}" for k in range(40)]
    lines += [f"Rv{k} la__s40 la__c {cut}" for k in range(20)]
    lines += [f"X1 la__c base2 cap_cmim {units(10)}"]
    hand = 40 * 0.011 + 2.2 / 20
    assert sides("\n".join(lines))["a"].total == pytest.approx(hand, rel=0.01)


def test_a_schematic_has_no_series_resistance():
    lines = [f"X1 la bd0 cap_cmim {units(1)}", f"X2 la lb cap_cmim {units(10)}",
             f"X3 la base2 cap_cmim {units(5)}", "XMSW0 bd0 b0 bs0 vss sg13_lv_nmos w=1u l=0.13u"]
    lines += [f"X4 lb bs0 cap_cmim {units(1)}", f"X5 lb base1 cap_cmim {units(5)}"]
    for side in rcmesh.series_resistance(lines).values():
        assert side.total == 0.0


@pytest.mark.parametrize("change, says", [
    (("Rw1 la la__1 0.05", "Rw1 la__2 la__1 0.05"), "no resistive path to la"),
    (("X1 la__1 base2", "X1 la__1 vdd"), "no tank capacitor on la"),
    (("X1 la__1 base2", "X1 la__1 bd0"), "bank node bd0 has no switch"),
])
def test_a_mesh_that_cannot_be_solved_is_refused(change, says):
    lines = [line.replace(*change) for line in
             body(f"Rw1 la la__1 0.05\nX1 la__1 base2 cap_cmim {units(10)}")]
    with pytest.raises(join.JoinError, match=says):
        rcmesh.series_resistance(lines + mirrored(lines))


# the reduction
INNER = """
Rw1 la la__1 1.0
Rw2 la__1 la__c 2.0
Rw3 la la__2 4.0
Rw4 la__2 la__3 1.0
Rw5 la__3 la__c 1.0
Rw6 la__1 la__4 5.0
X1 la__c base2 cap_cmim w=10u l=10u
XQ1 la base1 tail vss__1 npn13g2 nx=2
Rw7 vss vss__1 0.5
Cw1 la__4 vss__1 1f
Cw2 la__2 vdd__1 2f
Cw3 la__2 vdd 3f
Rw8 vdd vdd__1 1.0
"""


def resistors(lines):
    return {tuple(sorted(words[1:3])): float(words[3])
            for words in (line.split() for line in lines) if words[0][0] == "R"}


def test_inner_nodes_give_the_series_and_parallel_value():
    # without capacitors on la__2 and la__4: 1 + 2 ohm beside 4 + 1 + 1 ohm, la__4 dangling,
    # and vss__1 left with nothing once XQ1's substrate joins the main node
    bare = [line for line in body(INNER) if not line.startswith("Cw")]
    reduction = rcmesh.reduce(bare, ["la", "vss"])
    assert resistors(reduction.lines) == {("la", "la__c"): pytest.approx(2.0)}
    assert reduction.resistors == (8, 1)
    assert "XQ1 la base1 tail vss npn13g2 nx=2" in reduction.lines


def test_pieces_with_capacitors_stay():
    reduction = rcmesh.reduce(body(INNER), ["la", "vss"])
    found = resistors(reduction.lines)

    # la__1 eliminated: a star of 1, 2 and 5 ohm to la, la__c and la__4
    star = 1 / 1 + 1 / 2 + 1 / 5
    assert found == {("la", "la__2"): 4.0, ("la__2", "la__c"): pytest.approx(2.0),
                     ("la", "la__c"): pytest.approx(1 * 2 * star),
                     ("la", "la__4"): pytest.approx(1 * 5 * star),
                     ("la__4", "la__c"): pytest.approx(2 * 5 * star),
                     ("vss", "vss__1"): 0.5}
    assert "Cw0 la__4 vss__1 1e-15" in reduction.lines
    assert "Cw1 la__2 vdd 5e-15" in reduction.lines
    assert reduction.resistors == (8, 6)
    assert reduction.nodes == (13, 10)


def piece(net, row, column):
    return net if (row, column) == (0, 0) else f"{net}__{row}_{column}"


def random_side(seed):
    """A meshed la and bd0 with capacitors on some of their pieces."""
    chance = random.Random(seed)
    lines = []
    for net, size in (("la", 8), ("bd0", 5)):
        for row in range(size):
            for column in range(size):
                ends = [(row + 1, column)] if row + 1 < size else []
                if column + 1 < size and (row == 0 or chance.random() < 0.7):
                    ends.append((row, column + 1))
                lines += [f"Rw{len(lines)} {piece(net, row, column)} {piece(net, *end)} "
                          f"{chance.uniform(0.01, 1):.6g}" for end in ends]
        lines.append(f"Rw{len(lines)} {net} {piece(net, size - 1, size - 1)} 0.3")
    for k in range(6):
        here = piece("la", chance.randrange(8), chance.randrange(8))
        there = piece("bd0", k, 4 - k) if k < 4 else "base2"
        lines.append(f"X{k} {here} {there} cap_cmim w=8u l=8u")
    return lines


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_reduction_keeps_the_weighted_resistance(seed):
    lines = random_side(seed)
    lines += mirrored(lines)
    lines += [f"XF{k} {piece('bd0', k, k)} b0 {piece('bs0', k, k)} vss sg13_lv_nmos w=10u l=0.13u"
              for k in range(4)]
    kept = ["la", "lb", "bd0", "bs0", "base1", "base2"]
    reduction = rcmesh.reduce(lines, kept)
    assert reduction.nodes[1] < reduction.nodes[0]
    assert reduction.devices == (16, 13)
    before = rcmesh.series_resistance(lines)
    after = rcmesh.series_resistance(reduction.lines)
    for side in "ab":
        assert before[side].total > 0
        assert after[side].total == pytest.approx(before[side].total, rel=1e-9)
        for net, part in before[side].parts.items():
            assert after[side].parts[net] == pytest.approx(part, rel=1e-9, abs=1e-15)


FINGERS = """
X1 tail__2 ng__1 vss__1 vss__1 sg13_lv_nmos ad=1p as=2p w=2.5u l=0.5u
X2 vss__2 ng__2 tail__3 vss__2 sg13_lv_nmos ad=2p as=1p w=2.5u l=0.5u
X3 tail__3 ng vss__3 vss__2 sg13_lv_nmos ad=1p as=2p w=2.5u l=1u
XQ1 la base1 tail vss npn13g2 nx=2
Rw1 tail tail__1 1
Rw2 tail__1 tail__2 1
Rw3 tail__1 tail__3 1
Rw4 tail__2 tail__3 1
Rw5 vss vss__1 1
Rw6 vss__1 vss__2 1
Rw7 vss__2 vss__3 1
Rw8 ng ng__1 7
Rw9 ng__1 ng__2 7
"""


def test_fingers_on_separate_pieces_lumped_under_the_schematic_name(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt vco_core la lb vss\n"
                         "XMT0 tail ng vss vss sg13_lv_nmos w=5u l=0.5u ng=2\n.ends vco_core\n")
    reduction = rcmesh.reduce(body(FINGERS), ["tail", "vss"])
    merged, before, after = join.merge_fingers(reduction.lines, join.schematic_names(schematic))
    assert (before, after) == (4, 3) == reduction.devices
    words = next(line for line in merged if line.startswith("XMT0 ")).split()
    values = dict(word.split("=") for word in words if "=" in word)
    assert words[1:5] == ["tail__2", "ng", "vss__1", "vss"]
    assert next(line for line in merged if line.startswith("X3 ")).split()[1:5] == \
        ["tail__2", "ng", "vss__3", "vss"]
    assert float(values["w"]) == pytest.approx(5e-6)
    assert float(values["ad"]) == pytest.approx(2e-12)
    assert values["ng"] == "2"

    # tail__2 and tail__3 shorted under the fingers, their resistor gone, then tail__1
    assert resistors(reduction.lines) == {("tail", "tail__2"): pytest.approx(1.5),
                                          ("vss", "vss__1"): 1.0, ("vss__1", "vss__3"): 1.0}


def test_every_net_keeps_its_resistance_with_the_fingers_lumped():
    reduction = rcmesh.reduce(body(FINGERS), rcmesh.EVERY_NET)
    found = resistors(reduction.lines)
    assert found[("ng", "ng__1")] == pytest.approx(7.0)
    assert found[("tail", "tail__2")] == pytest.approx(1.5)
    assert reduction.devices == (4, 3)


def test_lumped_fingers_take_the_main_node():
    lines = [line.replace("X2 vss__2", "X2 vss") for line in body(FINGERS)]
    merged, _, _ = join.merge_fingers(rcmesh.reduce(lines, ["tail", "vss"]).lines)
    assert merged[0].split()[1:5] == ["tail__2", "ng", "vss", "vss"]


def test_every_net_kept_leaves_the_body_as_it_is():
    lines = body(FINGERS)
    reduction = rcmesh.reduce(lines, rcmesh.ALL_NETS)
    assert reduction.lines == lines
    assert reduction.resistors == (9, 9)
    assert reduction.nodes == (13, 13)
    assert reduction.devices == (4, 4)


@pytest.mark.parametrize("kept, says", [
    (["tail", "tial"], "kept net tial is not in the netlist"),
    (["tail", "VSS"], r"kept net VSS is not in the netlist \(the netlist has vss\)"),
    (["vss", "Vss"], "kept nets vss and Vss are one net"),
    (["tail__1"], "names a piece of net tail"),
    ("tail", "must be a list of names"),
])
def test_a_net_both_kept_and_merged_is_refused(kept, says):
    with pytest.raises(join.JoinError, match=says):
        rcmesh.reduce(body(FINGERS), kept)


@pytest.mark.parametrize("text, says", [
    (FINGERS.replace("Rw1 tail tail__1", "Rw1 tail__9 tail__1").replace("base1 tail vss",
                                                                       "base1 tail__9 vss"),
     "no node of its own name"),
    (FINGERS + "XQ2 lb base2 TAIL vss npn13g2 nx=2\n", "also spelled TAIL"),
])
def test_a_kept_net_that_the_benches_cannot_reach_is_refused(text, says):
    with pytest.raises(join.JoinError, match=says):
        rcmesh.reduce(body(text), ["tail", "vss"])


@pytest.mark.parametrize("change, says", [
    (("Rw5 vss vss__1 1", "Rw5 vss vss__1 1x"), "Rw5: cannot read the value 1x"),
    (("Rw5 vss vss__1 1", "Rw5 vss vss__1 -1"), "Rw5: resistance -1 is not positive"),
    (("Rw5 vss vss__1 1", "Rw5 vss vss__1"), "Rw5: needs two nodes and a value"),
    (("X3 tail__3 ng vss__3", "X3 tail__3 ng"), "X3: sg13_lv_nmos has 4 terminals"),
    (("XQ1 la base1 tail vss npn13g2", "XQ1 la base1 tail vss npn13x"), "unknown device model"),
    (("Rw8 ng ng__1 7", "Rw8 ng tail__1 7"), "Rw8 joins ng of net ng to tail__1 of net tail"),
    (("Rw8 ng ng__1 7", "Lw8 ng ng__1 7"), "Lw8: cannot reduce"),
], ids=["value", "negative", "short", "nets", "model", "across", "kind"])
@pytest.mark.parametrize("reader", [lambda lines: rcmesh.reduce(lines, ["tail", "vss"]),
                                    rcmesh.series_resistance], ids=["reduce", "weighted"])
def test_a_garbled_line_is_refused(change, says, reader):
    with pytest.raises(join.JoinError, match=says):
        reader([line.replace(*change) for line in body(FINGERS)])


def test_ties_to_ground_pass_through_and_keep_their_piece():
    lines = body(FINGERS) + ["Rw10 vss__3 vss__4 1", "Rfloat0 vss__4 0 1e15"]
    reduction = rcmesh.reduce(lines, ["tail", "vss"])
    assert "Rfloat0 vss__4 0 1e15" in reduction.lines
    assert ("vss__3", "vss__4") in resistors(reduction.lines)


def test_a_large_mesh_reduces_to_its_main_node():
    # a 40 x 40 grid of 1 ohm with no devices leaves the main node alone
    lines = [f"Rw{row}_{column}_{k} vss{'' if (row, column) == (0, 0) else f'__{row}_{column}'} "
             f"vss__{row + k}_{column + 1 - k} 1"
             for row in range(40) for column in range(40) for k in (0, 1)
             if row + k < 40 and column + 1 - k < 40]
    lines.append("XQ1 la base1 tail vss npn13g2 nx=2")
    reduction = rcmesh.reduce(lines, ["vss"])
    assert reduction.resistors == (3120, 0)
    assert reduction.nodes == (1603, 4)
