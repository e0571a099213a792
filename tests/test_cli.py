import math
import re
import shlex
import subprocess

import numpy as np
import pytest

from elltank import cli, spiral, tank, twoport
from conftest import CASES, ROOT

ELLTANK = ROOT / ".venv" / "bin" / "elltank"


def refused(capsys, argv, *texts):
    code = cli.main(argv)
    out, err = capsys.readouterr()
    assert code == 2, (out, err)
    assert err.startswith("elltank: error: ") and err.count("\n") == 1, err
    for text in texts:
        assert text in err
    return out


def run(capsys, argv):
    code = cli.main(argv)
    out, err = capsys.readouterr()
    assert code == 0, err
    assert err == ""
    return out


@pytest.fixture(scope="module")
def cell_model(tank_geometry, kit_stack):
    return spiral.model(tank_geometry, kit_stack, spiral.CORNERS["tt"], 5.2e9)


@pytest.fixture
def sweep_file(tmp_path, cell_model):
    """The cell's model from 1 to 20 GHz in 401 points, one row a line."""
    sweep = twoport.TwoPort.from_model(cell_model, np.geomspace(1e9, 20e9, 401))
    return twoport.write_touchstone(tmp_path / "cell.s2p", sweep, "sweep for the tests")


def data_lines(path):
    lines = path.read_text().splitlines()
    return lines, [k for k, line in enumerate(lines) if line[:1].isdigit()]


# geometry options
def test_geometry_options_size_the_inner_diameter(capsys, kit_stack):
    out = run(capsys, ["tank", "--turns", "3", "--width", "15", "--target-nh", "6",
                       "--freq", "5.2"])
    sized = re.search(r"inner diameter sized to (\S+) um for Ld 6 nH at 5.2 GHz", out)
    assert sized
    assert "octagon, 3 turns, w 15 um, s 2.1 um" in out
    g = spiral.Geometry(3, 15.0, 2.1, float(sized.group(1)))
    assert tank.differential_l(spiral.model(g, kit_stack), 5.2e9) == pytest.approx(6e-9,
                                                                                   rel=2e-3)


def test_geometry_options_refuse_a_target_out_of_reach(capsys):
    refused(capsys, ["tank", "--turns", "3", "--width", "15", "--freq", "5.2"],
            "1 nH at 5.2 GHz cannot be drawn with 3 turns of 15 um at 2.1 um spacing",
            "inductor3 reaches 4.528 nH (d = 215.465 um) to 9.474 nH (d = 359 um)")


@pytest.fixture(scope="module")
def reach(kit_stack):
    """Smallest and largest Ld at 5.2 GHz of three turns of 15 um."""
    with pytest.raises(spiral.GeometryError) as error:
        tank.size(kit_stack, 1e-9, turns=3, width=15.0)
    low, high = re.search(r"reaches (\S+) nH .* to (\S+) nH", str(error.value)).groups()
    return float(low), float(high)


@pytest.mark.parametrize("end, factor, drawn", [(0, 0.99, False), (0, 1.01, True),
                                                (1, 0.99, True), (1, 1.01, False)])
def test_target_just_inside_and_just_past_the_reach(capsys, reach, end, factor, drawn):
    argv = ["tank", "--turns", "3", "--width", "15", "--target-nh", f"{reach[end] * factor:.6g}",
            "--freq", "5.2"]
    if drawn:
        assert "inner diameter sized to" in run(capsys, argv)
    else:
        refused(capsys, argv, "cannot be drawn with 3 turns")


def test_largest_spiral_keeps_the_self_resonance_above_twice_the_target(kit_stack):
    with pytest.raises(spiral.GeometryError) as error:
        tank.size(kit_stack, 1e-9, turns=3, width=15.0)
    inner = float(re.search(r"\(d = (\S+) um\)$", str(error.value)).group(1))
    for d, inductive in ((inner, True), (inner + 2.0, False)):
        model = spiral.model(spiral.Geometry(3, 15.0, 2.1, d), kit_stack)
        reactance = tank.differential_reactance(model, tank.SRF_MARGIN * 5.2e9)
        assert (reactance > 0) == inductive, d


@pytest.mark.parametrize("freq", ["50", "100"])
def test_target_frequency_near_the_self_resonance_is_refused(capsys, tmp_path, freq):
    refused(capsys, ["tank-size", "--out", str(tmp_path), "--freq", freq],
            f"no spiral of 2 turns of 8 um at 2.1 um spacing keeps its differential "
            f"self-resonance above {2 * float(freq):g} GHz")


@pytest.mark.parametrize("scale, refused_here", [(0.99, False), (1.01, True)])
def test_smallest_spiral_just_inside_and_past_the_self_resonance_limit(kit_stack, scale,
                                                                       refused_here):
    from scipy.optimize import brentq
    g = spiral.Geometry(2, 8.0, 2.1, spiral.minimum_inner(8.0, 2.1, 2))

    def margin(freq):
        return tank.differential_reactance(spiral.model(g, kit_stack, freq=freq),
                                           tank.SRF_MARGIN * freq)

    edge = brentq(margin, 10e9, 100e9)
    try:
        tank.size(kit_stack, 0.7e-9, edge * scale)
        message = ""
    except spiral.GeometryError as error:
        message = str(error)
    assert ("keeps its differential self-resonance" in message) == refused_here, message


def test_target_takes_no_inner_diameter(capsys):
    refused(capsys, ["tank", "--inner", "120", "--target-nh", "1.2"], "takes no --inner")


def test_inner_diameter_keeps_the_other_options(capsys):
    out = run(capsys, ["tank", "--turns", "3", "--width", "10", "--inner", "160", "--freq", "5.2"])
    assert "octagon, 3 turns, w 10 um, s 2.1 um, d 160 um" in out
    assert "sized" not in out


# numeric options
NUMERIC = {
    "tank": ["--turns", "--width", "--spacing", "--inner", "--outer", "--target-nh",
             "--substrate", "--substrate-um", "--rs-tm2", "--rs-tm1", "--freq", "--at"],
    "tank-size": ["--target-nh", "--freq", "--turns", "--width", "--spacing", "--substrate",
                  "--substrate-um"],
    "tank-views": ["--substrate", "--substrate-um"],
    "vco-size": ["--iref"],
}


@pytest.mark.parametrize("command, option", [(command, option) for command, options
                                             in NUMERIC.items() for option in options])
@pytest.mark.parametrize("value", ["0", "-1", "nan", "inf", "-inf", "x"])
def test_numeric_option_refuses_zero_negative_and_non_finite(capsys, tmp_path, command, option,
                                                             value):
    folders = {"tank": [], "tank-size": ["--out", str(tmp_path / "out")],
               "tank-views": ["--out", str(tmp_path / "out")],
               "vco-size": ["--out", str(tmp_path / "out"), "--work", str(tmp_path / "work")]}
    refused(capsys, [command, *folders[command], f"{option}={value}"], f"argument {option}: ")
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("argv", [["vco-size", "--span=0", "6"], ["vco-size", "--span", "4.4", "nan"],
                                  ["vco-size", "--feed-ph=-1"], ["vco-size", "--feed-ph", "inf"],
                                  ["vco-size", "--bank-ff", "8", "-0.1"],
                                  ["vco-size", "--bank-ff", "nan", "8"],
                                  ["vco-size", "--series-mohm", "60", "-1"],
                                  ["vco-size", "--series-mohm", "inf", "60"],
                                  ["tank", "--temp", "nan"], ["tank", "--sweep", "1", "-100", "401"],
                                  ["tank", "--freq", "5.2,,inf"], ["tank", "--freq", ","]])
def test_other_numeric_options_refuse_bad_values(capsys, argv):
    refused(capsys, argv, "argument --")


@pytest.mark.parametrize("argv, text", [
    (["tank", "--turns", "1"], "at least 2"),
    (["tank", "--turns", "2.5"], "positive whole number"),
    (["tank", "--width", "1.995"], "under the PCell's minimum 2.0 um"),
    (["tank", "--spacing", "2.095"], "under the PCell's minimum 2.1 um"),
    (["tank", "--temp", "400"], "not physical"),
    (["vco-size", "--span", "6", "4.4"], "high end must lie above the low end"),
])
def test_values_just_past_a_limit_are_refused(capsys, argv, text):
    refused(capsys, argv, text)


# frequency list
def test_frequency_past_the_series_resonance_is_refused(capsys, cell_model):
    resonance = twoport.series_resonance(cell_model)
    refused(capsys, ["tank", "--freq", "5.2,1e6"], "1e+06 GHz is past",
            f"{resonance / 1e9:.4g} GHz, where the series branch stops being inductive")
    refused(capsys, ["tank", "--freq", f"5.2,{resonance * 1.001 / 1e9:.6g}"], "is past")
    out = run(capsys, ["tank", "--freq", f"5.2,{resonance * 0.999 / 1e9:.6g}"])
    rows = [line.split() for line in out.splitlines() if re.match(r"\s+\d+\.\d{3}\s", line)]
    assert len(rows) == 2 and all(float(row[1]) > 0 for row in rows)


def test_operating_frequency_past_the_series_resonance_is_refused(capsys):
    refused(capsys, ["tank", "--freq", "5.2", "--at", "200"], "200 GHz is past")


def test_frequencies_without_the_operating_one(capsys):
    out = run(capsys, ["tank", "--freq", "10,12"])
    rows = [line.split()[0] for line in out.splitlines() if re.match(r"\s+\d+\.\d{3}\s", line)]
    assert rows == ["10.000", "12.000"]
    assert "excitation at 5.2 GHz: differential" in out


def test_operating_frequency_outside_the_data_prints_no_rows(capsys, sweep_file):
    out = refused(capsys, ["tank", "--s2p-in", str(sweep_file), "--freq", "10,12", "--at", "0.5"],
                  "0.5 GHz is outside the data (1 to 20 GHz)")
    assert out == ""


def test_frequencies_must_rise(capsys):
    refused(capsys, ["tank", "--freq", "5.2,2"], "not increasing")


# Touchstone input
def test_touchstone_from_the_model_is_read(capsys, sweep_file):
    out = run(capsys, ["tank", "--s2p-in", str(sweep_file), "--freq", "5.2"])
    assert "401 points, 1 to 20 GHz" in out
    assert "excitation at 5.2 GHz: differential (Qse 13.17, Qd 13.59" in out


@pytest.mark.parametrize("swap", [1, 200, 399])
def test_touchstone_row_out_of_order_names_its_line(capsys, sweep_file, swap):
    lines, rows = data_lines(sweep_file)
    first, second = rows[swap], rows[swap + 1]
    lines[first], lines[second] = lines[second], lines[first]
    sweep_file.write_text("\n".join(lines) + "\n")
    refused(capsys, ["tank", "--s2p-in", str(sweep_file)],
            f"cell.s2p:{second + 1}: frequency", "does not rise")


def test_touchstone_repeated_frequency_is_refused(capsys, sweep_file):
    lines, rows = data_lines(sweep_file)
    lines[rows[10]] = lines[rows[9]]
    sweep_file.write_text("\n".join(lines) + "\n")
    refused(capsys, ["tank", "--s2p-in", str(sweep_file)], f"cell.s2p:{rows[10] + 1}: frequency")


@pytest.mark.parametrize("column", [0, 3])
@pytest.mark.parametrize("value", ["nan", "NaN", "inf"])
def test_touchstone_non_finite_number_names_its_line(capsys, sweep_file, column, value):
    lines, rows = data_lines(sweep_file)
    words = lines[rows[100]].split()
    words[column] = value
    lines[rows[100]] = " ".join(words)
    sweep_file.write_text("\n".join(lines) + "\n")
    refused(capsys, ["tank", "--s2p-in", str(sweep_file)],
            f"cell.s2p:{rows[100] + 1}: '{value}' is not a finite number")


def test_touchstone_zero_frequency_names_its_line(capsys, sweep_file):
    lines, rows = data_lines(sweep_file)
    words = lines[rows[0]].split()
    lines[rows[0]] = " ".join(["0", *words[1:]])
    sweep_file.write_text("\n".join(lines) + "\n")
    refused(capsys, ["tank", "--s2p-in", str(sweep_file)],
            f"cell.s2p:{rows[0] + 1}: frequency 0 is not positive")


def test_touchstone_with_four_ports_is_refused(capsys, sweep_file):
    text = sweep_file.read_text()
    sweep_file.write_text("[Version] 2.0\n[Number of Ports] 4\n" + text)
    refused(capsys, ["tank", "--s2p-in", str(sweep_file)], "cell.s2p:2: 4 ports")


def test_touchstone_short_row_is_refused(capsys, sweep_file):
    lines, rows = data_lines(sweep_file)
    lines[rows[5]] = " ".join(lines[rows[5]].split()[:-1])
    sweep_file.write_text("\n".join(lines) + "\n")
    refused(capsys, ["tank", "--s2p-in", str(sweep_file)], f"cell.s2p:{rows[5] + 1}: 8 numbers, but a two-port row holds 9")


def test_touchstone_takes_no_model_options(capsys, sweep_file):
    refused(capsys, ["tank", "--s2p-in", str(sweep_file), "--turns", "3", "--corner", "slow_hot"],
            "takes no --turns, --corner")


def test_touchstone_past_its_self_resonance_is_refused(capsys, tmp_path, cell_model):
    sweep = twoport.TwoPort.from_model(cell_model, np.geomspace(1e9, 200e9, 401))
    path = twoport.write_touchstone(tmp_path / "wide.s2p", sweep, "past the resonance")
    refused(capsys, ["tank", "--s2p-in", str(path), "--freq", "5.2,150"], "150 GHz is past")


# unreadable and unwritable files
BINARY = bytes(range(256)) * 4


@pytest.mark.parametrize("argv, name, text", [
    (["tank", "--stack"], "stack.itf", "not a layer-stack file"),
    (["tank-size", "--out", "{tmp}/out", "--stack"], "stack.itf", "not a layer-stack file"),
    (["tank", "--params"], "params.toml", "not a spiral parameter file"),
    (["tank-views", "--out", "{tmp}/out", "--params"], "params.toml", "not a spiral parameter file"),
    (["tank", "--s2p-in"], "data.s2p", "not a Touchstone file (not text)"),
    (["vco-views", "--out", "{tmp}/out", "--params"], "params.toml", "not a VCO parameter file"),
])
def test_binary_input_is_refused(capsys, tmp_path, argv, name, text):
    path = tmp_path / name
    path.write_bytes(BINARY)
    refused(capsys, [item.format(tmp=tmp_path) for item in argv] + [str(path)], text)
    assert not (tmp_path / "out").exists()


def with_line(text, key, line):
    """The parameter file with the line of key replaced; the key must be there."""
    changed, count = re.subn(rf"^{key} = .*$", line, text, flags=re.M)
    assert count == 1, key
    return changed


@pytest.mark.parametrize("key, changed, text", [
    ("pair_nx", 'pair_nx = "x"', "pair_nx = 'x' is not a positive whole number"),
    ("pair_nx", "pair_nx = 0", "pair_nx = 0 is not a positive whole number"),
    ("pair_nx", "pair_nx = 1.5", "pair_nx = 1.5 is not a positive whole number"),
    ("couple_side", "couple_side = -14.0", "couple_side = -14.0 is not a positive"),
    ("couple_side", "couple_side = nan", "couple_side = nan is not a positive"),
    ("tail_units", "tail_units = 3", "tail_units = 3 is not a list of 3"),
    ("tail_units", "tail_units = [24, 8]", "is not a list of 3"),
])
def test_garbled_vco_params_are_refused(capsys, tmp_path, key, changed, text):
    given = (ROOT / "design" / "vco" / "params.toml").read_text()
    (tmp_path / "params.toml").write_text(with_line(given, key, changed))
    refused(capsys, ["vco-views", "--params", str(tmp_path / "params.toml"), "--out",
                     str(tmp_path / "out")], text)
    assert not (tmp_path / "out").exists()


def test_garbled_limit_is_refused_before_any_run(capsys, tmp_path):
    given = (ROOT / "signoff" / "vco.limits.toml").read_text()
    assert "max = 4.8\n" in given
    (tmp_path / "limits.toml").write_text(given.replace("max = 4.8\n", 'max = "4.8 GHz"\n'))
    refused(capsys, ["vco-size", "--limits", str(tmp_path / "limits.toml"), "--out",
                     str(tmp_path / "out"), "--work", str(tmp_path / "work")],
            "row f_low has max = '4.8 GHz', not a number")
    assert not (tmp_path / "out").exists()


def test_smallest_pair_is_written(capsys, tmp_path):
    given = (ROOT / "design" / "vco" / "params.toml").read_text()
    (tmp_path / "params.toml").write_text(with_line(given, "pair_nx", "pair_nx = 1"))
    run(capsys, ["vco-views", "--params", str(tmp_path / "params.toml"), "--out", str(tmp_path)])
    assert "XQ1 la base1 tail vss npn13G2 Nx=1\n" in (tmp_path / "vco_core.spice").read_text()


@pytest.mark.parametrize("turns", ["2.5", "true", '"2"'])
def test_garbled_turns_in_the_spiral_parameters_are_refused(capsys, tmp_path, turns):
    given = (ROOT / "design" / "tank" / "params.toml").read_text()
    (tmp_path / "params.toml").write_text(given.replace("turns = 2", f"turns = {turns}"))
    refused(capsys, ["tank", "--params", str(tmp_path / "params.toml")], "is not a whole number")


def test_missing_vco_params_is_refused(capsys, tmp_path):
    refused(capsys, ["vco-views", "--params", str(tmp_path / "none.toml"), "--out",
                     str(tmp_path)], "cannot read")


def test_sweep_from_zero_is_refused(capsys, tmp_path):
    refused(capsys, ["tank", "--s2p-out", str(tmp_path / "x.s2p"), "--sweep", "0", "100", "401"],
            "argument --sweep: 0 must be positive")


@pytest.mark.parametrize("sweep, text", [(["100", "100", "401"], "stop must lie above"),
                                         (["1", "100", "1"], "at least 2 points"),
                                         (["1", "100", "40.5"], "at least 2 points")])
def test_sweep_just_past_its_limits_is_refused(capsys, tmp_path, sweep, text):
    refused(capsys, ["tank", "--s2p-out", str(tmp_path / "x.s2p"), "--sweep", *sweep], text)
    assert not (tmp_path / "x.s2p").exists()


def test_sweep_of_two_points_is_written(capsys, tmp_path):
    run(capsys, ["tank", "--s2p-out", str(tmp_path / "x.s2p"), "--sweep", "1", "2", "2"])
    assert twoport.read_touchstone(tmp_path / "x.s2p").freq.tolist() == [1e9, 2e9]


def test_output_into_a_missing_folder_is_refused(capsys, tmp_path):
    path = tmp_path / "none" / "x.s2p"
    out = refused(capsys, ["tank", "--s2p-out", str(path)], f"there is no folder {path.parent}")
    assert out == "" and not path.parent.exists()


def test_output_without_the_touchstone_suffix_is_refused(capsys, tmp_path):
    refused(capsys, ["tank", "--s2p-out", str(tmp_path / "X")], "ending in .s2p")


def test_design_folder_that_is_a_file_is_refused(capsys, tmp_path):
    (tmp_path / "file").write_text("")
    refused(capsys, ["tank-size", "--out", str(tmp_path / "file")], "file")


def test_closed_pipe_ends_quietly():
    process = subprocess.Popen([str(ELLTANK), "tank"], stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, cwd=ROOT)
    process.stdout.close()
    err = process.stderr.read().decode()
    assert process.wait(timeout=120) == 0
    assert err == ""


def test_closed_pipe_still_lets_the_sizing_write_its_files(tmp_path):
    process = subprocess.Popen([str(ELLTANK), "tank-size", "--out", str(tmp_path)],
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, cwd=ROOT)
    process.stdout.close()
    err = process.stderr.read().decode()
    assert process.wait(timeout=120) == 0 and err == ""
    assert (tmp_path / "params.toml").read_text() == \
        (ROOT / "design" / "tank" / "params.toml").read_text()


def test_help_into_a_closed_pipe_ends_quietly():
    process = subprocess.Popen([str(ELLTANK), "tank", "--help"], stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, cwd=ROOT)
    process.stdout.close()
    assert process.stderr.read().decode() == ""
    assert process.wait(timeout=120) == 0


def test_closed_pipe_after_the_first_line_ends_quietly():
    result = subprocess.run(f"{ELLTANK} tank | head -1", shell=True, capture_output=True,
                            text=True, cwd=ROOT, timeout=120)
    assert result.stdout.startswith("octagon, 2 turns")
    assert result.stderr == ""


# generated files
def test_vco_views_as_the_readme_gives_them_write_the_committed_files(tmp_path):
    design = ROOT / "design" / "vco"
    assert cli.main(["vco-views", "--params", str(design / "params.toml"),
                     "--out", str(tmp_path)]) == 0
    for name in ("vco_core.spice", "vco.spice", "reference.spice"):
        assert (tmp_path / name).read_text() == (design / name).read_text(), name


def test_tank_size_with_defaults_writes_the_committed_files(tmp_path, capsys):
    run(capsys, ["tank-size", "--out", str(tmp_path)])
    for name in ("params.toml", "spiral.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "design" / "tank" / name).read_text()


def test_first_line_does_not_depend_on_the_spelling(tmp_path, capsys):
    run(capsys, ["tank-size", "--out", str(tmp_path / "a"), "--width", "12", "--turns", "3",
                 "--target-nh", "5"])
    run(capsys, ["tank-size", f"--out={tmp_path}/./b/", "--target-nh=5.0", "--turns=3",
                 "--width=1.2e1", "--spacing", "2.10", "--freq", "5.2"])
    for name in ("params.toml", "spiral.spice"):
        text = (tmp_path / "a" / name).read_text()
        assert text == (tmp_path / "b" / name).read_text()
        assert text.splitlines()[0].endswith(
            "written by `elltank tank-size --target-nh 5 --turns 3 --width 12` (elltank 0.1.0)")


def test_tank_views_first_line_names_no_path(tmp_path, capsys):
    run(capsys, ["tank-views", "--out", str(tmp_path)])
    written = sorted(tmp_path.glob("*.spice"))
    assert [path.name for path in written] == ["inductor3.spice", "spiral.extracted.spice"]
    for path in written:
        assert path.read_text().splitlines()[0] == \
            "* written from the tank parameters (elltank 0.1.0)"


# tank-size options
def test_tank_size_takes_the_geometry_and_the_target(tmp_path, capsys, kit_stack):
    out = run(capsys, ["tank-size", "--out", str(tmp_path), "--target-nh", "4", "--turns", "3",
                       "--width", "10", "--spacing", "3", "--freq", "4"])
    g, freq = tank.read_params(tmp_path / "params.toml")
    assert (g.turns, g.width, g.spacing, freq) == (3, 10.0, 3.0, 4e9)
    assert tank.read_target(tmp_path / "params.toml") == (4e-9, 4e9)
    assert f"inner diameter {g.inner:g} um" in out
    assert tank.differential_l(spiral.model(g, kit_stack, freq=4e9), 4e9) == \
        pytest.approx(4e-9, rel=2e-3)
    assert f"d={g.inner}u nr_r=3" in (tmp_path / "spiral.spice").read_text()


def test_tank_size_refuses_a_target_out_of_reach(tmp_path, capsys):
    refused(capsys, ["tank-size", "--out", str(tmp_path), "--target-nh", "50"],
            "50 nH at 5.2 GHz cannot be drawn with 2 turns of 8 um", "inductor3 reaches 0.6402 nH")
    assert not any(tmp_path.iterdir())


def test_tank_size_refuses_a_geometry_the_pcell_cannot_draw(tmp_path, capsys):
    refused(capsys, ["tank-size", "--out", str(tmp_path), "--spacing", "2"],
            "under the PCell's minimum 2.1 um")


# layers of another stack file
def test_any_conductor_takes_its_stack_file_sheet_resistance(capsys):
    stack_file = CASES / "stack_renamed.itf"
    out = run(capsys, ["tank", "--stack", str(stack_file), "--winding", "M3",
                       "--underpass", "M2", "--freq", "5.2"])
    assert "M3 over M2" in out and "M3 0.02, M2 0.03 ohm/sq at 27 C" in out


def test_renamed_layers_give_the_hand_sum_of_r_dc(tank_geometry):
    from elltank import stack
    renamed = stack.read(CASES / "stack_renamed.itf")
    g = tank_geometry
    model = spiral.layered_model(g, spiral.Layers("M3", "M2"), renamed,
                                 spiral.CORNERS["tt"], 5.2e9)
    hand = (0.020 * g.tm2_length / g.width + 0.030 * g.tm1_length / g.width
            + g.via_arrays * 1.5 / g.vias_per_array)
    assert model.r_dc == pytest.approx(hand, rel=1e-12)


def test_kit_names_in_another_stack_file_take_its_rpsq_at_tt(capsys):
    out = run(capsys, ["tank", "--stack", str(CASES / "stack_thick_metals_other_rpsq.itf"),
                       "--freq", "5.2"])
    assert "TopMetal2 0.013, TopMetal1 0.021 ohm/sq at 27 C" in out


def test_typical_corner_takes_the_stack_file_rpsq(kit_stack):
    from elltank import stack
    other = tank.corner_metals(stack.read(CASES / "stack_thick_metals_other_rpsq.itf"))
    assert (other["tt"].rs_tm2, other["tt"].rs_tm1) == (0.013, 0.021)
    assert other["slow_hot"] == spiral.CORNERS["slow_hot"]
    assert tank.corner_metals(kit_stack) == spiral.CORNERS


@pytest.mark.parametrize("corner", ["slow_hot", "fast_cold"])
def test_renamed_layers_have_no_corner_tables(capsys, corner):
    refused(capsys, ["tank", "--stack", str(CASES / "stack_renamed.itf"), "--winding", "M3",
                     "--underpass", "M2", "--corner", corner],
            f"the kit gives {corner} sheet resistances for TopMetal2 and TopMetal1 only")


def test_renamed_layers_have_no_temperature_coefficient(capsys):
    refused(capsys, ["tank", "--stack", str(CASES / "stack_renamed.itf"), "--winding", "M3",
                     "--underpass", "M2", "--temp", "85"], "M3 has no temperature coefficient")


def test_sheet_option_of_a_layer_not_in_use_is_refused(capsys):
    refused(capsys, ["tank", "--winding", "Metal5", "--underpass", "Metal4", "--rs-tm2", "0.02"],
            "--rs-tm2 sets TopMetal2, which is neither the winding nor the underpass")


def test_layers_without_a_via_between_them_are_refused(capsys):
    refused(capsys, ["tank", "--winding", "Metal5", "--underpass", "Metal3"],
            "no via from 'Metal3' to 'Metal5'")


def test_plot_of_other_layers_is_refused(capsys, tmp_path):
    refused(capsys, ["tank", "--winding", "Metal5", "--underpass", "Metal4", "--plot",
                     str(tmp_path / "q.png")], "--plot draws the three corners")


# substrate thickness
@pytest.mark.parametrize("scale, lower", [(1.01, False), (0.99, True)])
def test_substrate_thickness_caps_the_spreading_depth(tank_geometry, scale, lower):
    from elltank import stack
    thick = stack.read()
    area = tank_geometry.width * (tank_geometry.tm2_length + tank_geometry.tm1_length)
    depth = math.pi * math.sqrt(area / math.pi) / 4
    thin = stack.read(substrate_um=depth * scale)
    rsi, csi = spiral.substrate(tank_geometry, thin)
    rsi_thick, csi_thick = spiral.substrate(tank_geometry, thick)
    assert (rsi < rsi_thick) == lower and (csi > csi_thick) == lower
    if lower:
        assert rsi == pytest.approx(rsi_thick * scale)


def test_substrate_thickness_reaches_the_model(capsys):
    out = run(capsys, ["tank", "--substrate-um", "5", "--freq", "5.2"])
    rsi = float(re.search(r"Rsi (\S+) ohm", out).group(1))
    assert rsi < 5114 / 2


# help
@pytest.mark.parametrize("command", ["tank-size", "tank-views", "tank", "vco-size",
                                     "vco-views", "table2"])
def test_help_shows_every_default(command):
    # files that are only written or read when asked for have no default
    asked = {"plot", "s2p_out", "s2p_in"}
    parser = cli.build_parser()
    sub = parser._subparsers._group_actions[0].choices[command]
    formatter = sub._get_formatter()
    for action in sub._actions:
        if action.option_strings and action.dest not in asked | {"help"}:
            assert "default" in formatter._get_help_string(action), action.option_strings[0]


def test_help_of_an_option_shows_its_default(capsys):
    assert cli.main(["tank-size", "--help"]) == 0
    text = " ".join(capsys.readouterr().out.split())
    assert "--spacing SPACING line spacing, um (default: 2.1)" in text


def test_help_marks_square_as_the_model_shape(capsys):
    assert cli.main(["tank", "--help"]) == 0
    text = " ".join(capsys.readouterr().out.split())
    assert "square, the model's own shape, which the PCell does not draw" in text
    assert "--winding WINDING conductor of the stack file that carries the turns " \
           "(default: TopMetal2)" in text


def test_square_says_the_pcell_does_not_draw_it(capsys):
    out = run(capsys, ["tank", "--shape", "square", "--freq", "5.2"])
    assert "square is the model's own shape; inductor3 draws octagons only" in out


def test_unknown_option_is_refused(capsys):
    refused(capsys, ["tank", "--bogus"], "unrecognized arguments: --bogus")


# the README's commands
def readme_commands():
    text = (ROOT / "README.md").read_text()
    block = text[text.index("## Command line"):].split("```")[1]
    return [shlex.split(line.split("#")[0])[1:] for line in block.splitlines()
            if line.startswith("elltank ")]


def test_readme_lists_every_command():
    assert {argv[0] for argv in readme_commands()} == set(
        cli.build_parser()._subparsers._group_actions[0].choices)


@pytest.mark.parametrize("argv", [argv for argv in readme_commands() if argv[0] != "vco-size"],
                         ids=" ".join)
def test_readme_command_runs(capsys, tmp_path, argv):
    # outputs go to the test's own folder; vco-size runs under `make` with these very options
    twoport.write_touchstone(tmp_path / "given.s2p", twoport.TwoPort.from_model(
        spiral.model(tank.read_params(ROOT / "design" / "tank" / "params.toml")[0]),
        np.geomspace(0.1e9, 100e9, 401)), "for the README's commands")
    places = {"--out": str(tmp_path / "out"), "--s2p-out": str(tmp_path / "written.s2p"),
              "--plot": str(tmp_path / "q.png"), "--s2p-in": str(tmp_path / "given.s2p")}
    argv = [places.get(before, word) for before, word in zip(["", *argv], argv)]
    run(capsys, argv)
