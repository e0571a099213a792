import pytest

from cases.rules_cases import CASES, PLANTED, write, write_planted
from conftest import built
from layout_checks import FAULTS, check, check_unusable, deck_markers, places, run_deck, within

CHECKS = ("lu_b", "wide_space")
RULES = {"LU.b", "M1.e", "M1.f", "TM2.bR"} | {f"M{n}.{k}" for n in range(2, 6) for k in "ef"}

# Cases where the kit deck and our scripts disagree, with what each said.
MISSES = {
    "lub_tie_past": "our lu_b flags the 5 nm edge of the 1 um N+Activ square that lies 20.005 um "
                    "from the tie, while the deck only drops N+Activ polygons that touch the tie "
                    "grown by 20 um, so it measures from the near edge (19.005 um) and passes it",
}

# The deck separates the metal from its own opened copy, which finds no pair when the facing
# edge lies on the copy too or on the same polygon as the wide part.
MISSES.update({case.name: f"the deck passes the two wide lines, while our wide_space reports "
                          f"{case.rule}"
               for case in CASES if "_both_wide_" in case.name and case.rule})
MISSES.update({case.name: f"the deck passes the wide arm facing the narrow arm of its own polygon "
                          f"across the notch, while our wide_space reports {case.rule}"
               for case in CASES if "_notch_" in case.name})


# each case on its own
@pytest.mark.parametrize("case", [case for case in CASES if case.rule], ids=lambda case: case.name)
def test_past_the_limit_is_reported_in_place(case, tmp_path):
    result = check(case.check, write(case, tmp_path), case.name)
    assert result.returncode == 1, result.stdout + result.stderr
    found = places(result.stdout)
    assert len(found) == 1, result.stdout
    for rule, box in found:
        assert rule == case.rule, result.stdout
        assert within(box, case.where), f"{box} is not in {case.where}"


@pytest.mark.parametrize("case", [case for case in CASES if not case.rule],
                         ids=lambda case: case.name)
def test_inside_the_limit_is_clean(case, tmp_path):
    result = check(case.check, write(case, tmp_path), case.name)
    assert result.returncode == 0, result.stdout + result.stderr


# inputs the checks cannot use
@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("script", CHECKS)
def test_unusable_input_stops_the_check(script, fault, tmp_path):
    case = CASES[0]
    result = check_unusable(script, fault, write(case, tmp_path), case.name, tmp_path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"{script}: error:" in result.stderr


def test_spiral_passes_both_checks():
    gds = built("tank/spiral.gds")
    for script in CHECKS:
        result = check(script, gds, "spiral")
        assert result.returncode == 0, result.stdout + result.stderr


# agreement with the kit deck
def assign(markers, frames):
    """Rules found per case, each marker going to the case whose frame holds its centre."""
    found = {name: set() for name in frames}
    found[None] = set()
    for rule, box in markers:
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        owner = next((name for name, frame in frames.items()
                      if frame[0] <= x <= frame[2] and frame[1] <= y <= frame[3]), None)
        found[owner].add(rule)
    return found


@pytest.fixture(scope="session")
def planted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("planted")
    gds, frames = write_planted(folder)

    # the whole deck but density, so the cases are also seen to meet every other rule
    deck = deck_markers(run_deck(gds, PLANTED, folder), RULES)

    ours = []
    for script in CHECKS:
        result = check(script, gds, PLANTED)
        if result.returncode not in (0, 1):
            pytest.fail(result.stderr)
        ours += places(result.stdout)
    return frames, deck, ours


def test_planted_cases_meet_every_other_kit_rule(planted):
    _, deck, _ = planted
    assert {rule for rule, _ in deck} <= RULES


def test_every_marker_falls_on_a_case(planted):
    frames, deck, ours = planted
    assert not assign(deck, frames)[None]
    assert not assign(ours, frames)[None]


# A listed miss xfails on an assertion only, so a deck that did not run still fails it.
@pytest.mark.parametrize("name", [
    pytest.param(case.name, marks=pytest.mark.xfail(reason=MISSES[case.name], strict=True,
                                                    raises=AssertionError))
    if case.name in MISSES else case.name
    for case in CASES])
def test_kit_deck_agrees_case_by_case(planted, name):
    frames, deck, ours = planted
    said = assign([marker for marker in deck if marker[0] in RULES], frames)[name]
    found = assign(ours, frames)[name]
    assert said == found, f"deck {sorted(said)}, ours {sorted(found)}"
