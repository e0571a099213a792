"""Running our layout checks and the kit's DRC deck from the tests."""
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

import pytest

from cases.rules_cases import write_garbled
from conftest import ROOT, pdk_root

PLACE = re.compile(r"^(\S+) box \((-?[\d.]+), (-?[\d.]+)\)-\((-?[\d.]+), (-?[\d.]+)\) um")


def check(script, gds, cell, environment=None):
    return subprocess.run([sys.executable, str(ROOT / "rules" / f"{script}.py"), str(gds), cell],
                          capture_output=True, text=True, timeout=120, env=environment)


def places(stdout):
    return [(found[1], tuple(float(value) for value in found.groups()[1:]))
            for found in map(PLACE.match, stdout.splitlines()) if found]


FAULTS = ("missing", "garbled", "nocell", "nomap")


def check_unusable(script, fault, gds, cell, folder):
    """The check run on one of FAULTS made from a good GDS and cell."""
    environment = None
    if fault == "missing":
        gds = folder / "absent.gds"
    elif fault == "garbled":
        gds = write_garbled(folder)
    elif fault == "nocell":
        cell = "nocell"
    else:
        environment = dict(os.environ, PDK_ROOT=str(folder))
    return check(script, gds, cell, environment)


def within(box, frame, slack=0.0005):
    return (box[0] >= frame[0] - slack and box[1] >= frame[1] - slack
            and box[2] <= frame[2] + slack and box[3] <= frame[3] + slack)


def run_deck(gds, cell, folder):
    """The kit's whole deck but density on one cell, and the path of its report."""
    deck = pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    python = os.environ.get("PYTHON_EXE", sys.executable)
    start = time.monotonic()
    run = subprocess.run([python, str(deck), f"--path={gds}", f"--topcell={cell}",
                          f"--run_dir={folder / 'drc'}", "--no_density", "--mp=1"],
                         capture_output=True, text=True, timeout=900, cwd=folder)
    print(f"kit deck on {cell}: {time.monotonic() - start:.1f} s")
    reports = sorted((folder / "drc").glob("*.lyrdb"))
    if run.returncode not in (0, 1) or len(reports) != 1:
        pytest.fail(f"the kit deck did not run (exit {run.returncode}):\n"
                    f"{(run.stdout + run.stderr)[-3000:]}")
    return reports[0]


def deck_markers(report, rules=frozenset()):
    """(rule, box in um) of every marker, after checking that the report knows every rule."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        pytest.fail(f"cannot read the deck report {report}: {error}")
    categories = {entry.findtext("name") for entry in root.iter("category")
                  if entry.find("name") is not None}
    if not rules <= categories:
        pytest.fail(f"the deck report lacks {sorted(rules - categories)}")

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
