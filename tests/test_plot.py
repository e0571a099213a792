import re
import sys

import numpy as np
import pytest

from elltank import cli, plot, table2

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def png_text(path):
    from PIL import Image
    with Image.open(path) as image:
        return dict(image.text)


@pytest.fixture
def without_matplotlib(monkeypatch):
    # a None entry makes the import fail, also for modules that an earlier test loaded
    loaded = [name for name in sys.modules if name.startswith("matplotlib.")]
    for name in ["matplotlib", *loaded]:
        monkeypatch.setitem(sys.modules, name, None)


@pytest.fixture(scope="module")
def chart():
    return cli.tank_chart(cli.build_parser().parse_args(["tank", "--plot", "unused.png"]))


# written files
@pytest.mark.parametrize("command", [["tank"], ["table2"]])
def test_plot_writes_a_png_naming_its_command(tmp_path, capsys, command):
    path = tmp_path / "q.png"
    assert cli.main([*command, "--plot", str(path)]) == 0
    assert f"wrote {path}" in capsys.readouterr().out
    data = path.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert 10_000 < len(data) < 200_000
    text = png_text(path)
    assert text["Description"] == f"written by `elltank {command[0]} --plot {path}`"


# refused
@pytest.mark.parametrize("command", [["tank"], ["table2"]])
def test_missing_folder_exits_2(tmp_path, capsys, command):
    path = tmp_path / "none" / "q.png"
    assert cli.main([*command, "--plot", str(path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("elltank: error: cannot write") and "Traceback" not in err
    assert not path.exists()


def test_other_format_exits_2(tmp_path, capsys):
    assert cli.main(["table2", "--plot", str(tmp_path / "q.pdf")]) == 2
    assert "must end in .png" in capsys.readouterr().err


@pytest.mark.parametrize("option", [["--s2p-in", "x.s2p"], ["--rs-tm2", "0.012"],
                                    ["--temp", "85"]])
def test_plot_refuses_a_single_corner_option(tmp_path, capsys, option):
    assert cli.main(["tank", "--plot", str(tmp_path / "q.png"), *option]) == 2
    assert f"takes no {option[0]}" in capsys.readouterr().err


def test_missing_matplotlib_names_the_extra(tmp_path, capsys, without_matplotlib):
    assert cli.main(["table2", "--plot", str(tmp_path / "q.png")]) == 2
    err = capsys.readouterr().err
    assert err.startswith("elltank: error:") and "pip install -e .[plot]" in err


def test_the_tool_runs_without_matplotlib(capsys, without_matplotlib):
    assert cli.main(["table2"]) == 0
    assert "6.6 at 1.6 GHz" in capsys.readouterr().out


# plotted data against the printed tables
@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_marked_peaks_are_the_reported_peaks(chart, capsys, corner):
    assert cli.main(["tank", "--corner", corner, "--freq", "5.2"]) == 0
    text = capsys.readouterr().out
    curves = {(curve.name, curve.excitation): curve for curve in chart.curves}
    for excitation in ("single-ended", "differential"):
        freq, q = curves[(corner, excitation)].peak
        reported = re.search(rf"peak Q {excitation}: (\S+) at (\S+) GHz", text)
        assert f"{q:.2f}" == reported.group(1)
        assert f"{freq / 1e9:.3f}" == reported.group(2)


def test_marked_peaks_top_their_curves(chart):
    assert len(chart.curves) == 6
    for curve in chart.curves:
        freq, q = curve.peak
        assert chart.span[0] < freq < chart.span[1]
        assert q >= np.max(curve.q) * (1 - 1e-9)
        assert q < np.max(curve.q) * 1.01


def test_table2_marks_are_the_paper_peaks():
    drawn = plot.table2_chart(table2.comparison())
    assert sorted((mark.q, mark.freq) for mark in drawn.marks) == [
        (6.6, 1.6e9), (6.6, 1.6e9), (9.7, 2.5e9), (10.3, 2.5e9)]
    for curve in drawn.curves:
        fit = table2.FITS[curve.excitation]
        assert curve.peak == pytest.approx(table2.peak(fit))
