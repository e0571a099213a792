import json
import os
import subprocess

import pytest

from cases.guard_cases import CASES
from conftest import ROOT, pdk_root
from layout_checks import FAULTS, check, check_unusable, deck_markers, places, run_deck, within


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    """Every case as its own GDS, drawn by KLayout with the kit's PCells, and where.json."""
    folder = tmp_path_factory.mktemp("guard")
    klayout = os.environ.get("KLAYOUT", "klayout")
    environment = dict(os.environ, TMPDIR=str(folder),
                       KLAYOUT_PATH=str(pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout"))
    script = ROOT / "tests" / "cases" / "guard_cases.py"
    run = subprocess.run([klayout, "-zz", "-rd", f"out={folder}", "-r", str(script)],
                         capture_output=True, text=True, timeout=300, env=environment)
    where = folder / "where.json"
    if run.returncode != 0 or not where.is_file():
        pytest.fail(f"KLayout did not draw the cases (exit {run.returncode}):\n"
                    f"{(run.stdout + run.stderr)[-3000:]}")
    return folder, json.loads(where.read_text())


def run_case(drawn, case):
    folder, _ = drawn
    return check("guard_ring", folder / f"{case.name}.gds", case.name)


@pytest.mark.parametrize("case", [case for case in CASES if case.outcome == "clean"],
                         ids=lambda case: case.name)
def test_pair_in_a_closed_contacted_ring_is_clean(drawn, case):
    result = run_case(drawn, case)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("case", [case for case in CASES if case.outcome.startswith("guard.")],
                         ids=lambda case: case.name)
def test_violation_is_reported_in_place(drawn, case):
    _, where = drawn
    result = run_case(drawn, case)
    assert result.returncode == 1, result.stdout + result.stderr
    found = places(result.stdout)
    assert len(found) == 1, result.stdout
    rule, box = found[0]
    assert rule == case.outcome, result.stdout
    assert within(box, where[case.name]), f"{box} is not in {where[case.name]}"


@pytest.mark.parametrize("case", [case for case in CASES if case.outcome == "error"],
                         ids=lambda case: case.name)
def test_pair_not_found_stops_the_check(drawn, case):
    result = run_case(drawn, case)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "guard_ring: error:" in result.stderr
    assert case.error in result.stderr


@pytest.mark.parametrize("fault", FAULTS)
def test_unusable_input_stops_the_check(drawn, fault, tmp_path):
    folder, _ = drawn
    result = check_unusable("guard_ring", fault, folder / "guard_closed.gds", "guard_closed",
                            tmp_path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "guard_ring: error:" in result.stderr


def test_passing_ring_meets_every_kit_rule(drawn, tmp_path):
    folder, _ = drawn
    report = run_deck(folder / "guard_closed.gds", "guard_closed", tmp_path)
    assert deck_markers(report) == []
