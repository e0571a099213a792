import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

import pytest

from cases.rules_cases import CASES, PLANTED, write, write_garbled, write_planted
from conftest import ROOT, built, pdk_root

CHECKS = ("lu_b", "wide_space")
RULES = {"LU.b", "M1.e", "M1.f", "TM2.bR"} | {f"M{n}.{k}" for n in range(2, 6) for k in "ef"}
PLACE = re.compile(r"^(\S+) box \((-?[\d.]+), (-?[\d.]+)\)-\((-?[\d.]+), (-?[\d.]+)\) um")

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


def check(script, gds, cell, environment=None):
    return subprocess.run([sys.executable, str(ROOT / "rules" / f"{script}.py"), str(gds), cell],
                          capture_output=True, text=True, timeout=120, env=environment)


def places(stdout):
    return [(found[1], tuple(float(value) for value in found.groups()[1:]))
            for found in map(PLACE.match, stdout.splitlines()) if found]


def within(box, frame, slack=0.0005):
    return (box[0] >= frame[0] - slack and box[1] >= frame[1] - slack
            and box[2] <= frame[2] + slack and box[3] <= frame[3] + slack)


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
@pytest.mark.parametrize("fault", ["missing", "garbled", "nocell", "nomap"])
@pytest.mark.parametrize("script", CHECKS)
def test_unusable_input_stops_the_check(script, fault, tmp_path):
    case = CASES[0]
    gds, cell, environment = write(case, tmp_path), case.name, None
    if fault == "missing":
        gds = tmp_path / "absent.gds"
    elif fault == "garbled":
        gds = write_garbled(tmp_path)
    elif fault == "nocell":
        cell = "nocell"
    else:
        environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = check(script, gds, cell, environment)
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


def deck_markers(report):
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        pytest.fail(f"cannot read the deck report {report}: {error}")
    categories = {entry.findtext("name") for entry in root.iter("category")
                  if entry.find("name") is not None}
    if not RULES <= categories:
        pytest.fail(f"the deck report lacks {sorted(RULES - categories)}")

    markers = []
    for item in root.find("items"):
        rule = item.findtext("category").strip("'")
        text = " ".join(value.text or "" for value in item.iter("value"))
        numbers = [float(number) for number in re.findall(r"-?\d+(?:\.\d+)?", text)]
        xs, ys = numbers[0::2], numbers[1::2]
        if not xs:
            pytest.fail(f"marker of {rule} without a place in {report}")
        markers.append((rule, (min(xs), min(ys), max(xs), max(ys))))
    return markers


@pytest.fixture(scope="session")
def planted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("planted")
    gds, frames = write_planted(folder)

    # the whole deck but density, so the cases are also seen to meet every other rule
    deck = pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    python = os.environ.get("PYTHON_EXE", sys.executable)
    start = time.monotonic()
    run = subprocess.run([python, str(deck), f"--path={gds}", f"--topcell={PLANTED}",
                          f"--run_dir={folder / 'drc'}", "--no_density", "--mp=1"],
                         capture_output=True, text=True, timeout=900, cwd=folder)
    print(f"kit deck on {len(frames)} planted cases: {time.monotonic() - start:.1f} s")
    reports = sorted((folder / "drc").glob("*.lyrdb"))
    if run.returncode not in (0, 1) or len(reports) != 1:
        pytest.fail(f"the kit deck did not run (exit {run.returncode}):\n"
                    f"{(run.stdout + run.stderr)[-3000:]}")
    deck = deck_markers(reports[0])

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
