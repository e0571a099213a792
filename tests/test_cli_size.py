import re

import pytest

from elltank import cli
from conftest import CASES


def test_missing_stack_exits_2(tmp_path, capsys):
    code = cli.main(["tank-size", "--out", str(tmp_path), "--stack", str(tmp_path / "none.itf")])
    assert code == 2
    assert "elltank: error: cannot read layer stack" in capsys.readouterr().err


def test_garbled_stack_exits_2(tmp_path, capsys):
    code = cli.main(["tank-size", "--out", str(tmp_path), "--stack",
                     str(CASES / "stack_garbled.itf")])
    assert code == 2
    assert "cannot parse" in capsys.readouterr().err


def test_garbled_params_exits_2(tmp_path, capsys):
    code = cli.main(["tank-views", "--params", str(CASES / "params_garbled.toml"),
                     "--out", str(tmp_path)])
    assert code == 2
    assert "not a spiral parameter file" in capsys.readouterr().err


def test_narrow_spacing_exits_2(tmp_path, capsys):
    code = cli.main(["tank-views", "--params", str(CASES / "params_narrow.toml"),
                     "--out", str(tmp_path)])
    assert code == 2
    assert "spacing = 2.0 um is under the PCell's minimum 2.1 um" in capsys.readouterr().err


def test_sizing_hits_the_target(tmp_path, capsys):
    assert cli.main(["tank-size", "--out", str(tmp_path)]) == 0
    text = (tmp_path / "params.toml").read_text()
    assert text.startswith("# written by `elltank tank-size` (elltank 0.1.0)\n")
    assert "inner_um = 112.3" in text
    assert "inner diameter 112.3 um" in capsys.readouterr().out


def column_ends(line):
    return [match.end() for match in re.finditer(r"\S+", line)]


def test_sizing_table_columns_line_up(tmp_path, capsys):
    assert cli.main(["tank-size", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith("corner"))
    rows = lines[header + 1:header + 4]
    assert [row.split()[0] for row in rows] == ["tt", "slow_hot", "fast_cold"]
    # the headings are right-aligned over their numbers
    headings = ["L nH", "Ld@f nH", "r_dc", "r@f", "Qse", "Qd"]
    ends = [lines[header].index(name) + len(name) for name in headings]
    for row in rows:
        assert column_ends(row)[1:] == ends
