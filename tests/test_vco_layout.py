import re
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT, pdk_root

SCHEMATIC = ROOT / "design" / "vco" / "vco_core.spice"
METAL4_TEXT = (50, 25)
TEXT = (63, 0)


def draw(tmp_path, netlist):
    gds = tmp_path / "vco_core.gds"
    kit = pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment = {"KLAYOUT_PATH": str(kit), "PATH": "/usr/local/bin:/usr/bin:/bin",
                   "HOME": str(tmp_path), "TMPDIR": str(tmp_path)}
    drawn = subprocess.run(["klayout", "-zz", "-rd", f"netlist={netlist}", "-rd", f"out={gds}",
                            "-r", "design/vco/layout.py"], env=environment, cwd=ROOT,
                           capture_output=True, text=True, timeout=300)
    return drawn, gds


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell("vco_core")


def texts(layout, cell, source):
    index = layout.find_layer(*source)
    if index is None:
        return []
    return [shape.text.string for shape in cell.shapes(index).each(db.Shapes.STexts)]


def schematic_with(tmp_path, change):
    netlist = tmp_path / "vco_core.spice"
    netlist.write_text(change(SCHEMATIC.read_text()))
    return netlist


def ports():
    return re.search(r"^\.subckt vco_core (.*)$", SCHEMATIC.read_text(), re.M).group(1).split()


# drawn from the schematic
@pytest.fixture(scope="module")
def core(tmp_path_factory):
    """The core as drawn from the design's schematic, once for the tests that read it."""
    drawn, gds = draw(tmp_path_factory.mktemp("core"), SCHEMATIC)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    return read(gds)


def test_every_port_is_labelled_once_on_metal(core):
    layout, cell = core
    assert sorted(texts(layout, cell, METAL4_TEXT)) == sorted(ports())
    assert {"XQ1", "XQ2"} <= set(texts(layout, cell, TEXT))


def test_a_device_added_to_the_schematic_is_drawn(tmp_path):
    netlist = schematic_with(tmp_path, lambda text: text.replace(
        ".ends vco_core",
        "XMADD voff b0 vss vss sg13_lv_nmos w=3u l=0.5u ng=2 m=1\n"
        "XCADD b1 vss cap_cmim w=7u l=7u\n.ends vco_core"))
    drawn, gds = draw(tmp_path, netlist)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    layout, _ = read(gds)
    assert layout.cell("XMADD") is not None and layout.cell("XCADD") is not None


def test_a_device_removed_from_the_schematic_is_not_drawn(tmp_path):
    netlist = schematic_with(tmp_path, lambda text: re.sub(r"^XMSW0 .*\n", "", text, flags=re.M))
    drawn, gds = draw(tmp_path, netlist)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    layout, _ = read(gds)
    assert layout.cell("XMSW0") is None and layout.cell("XMSW1") is not None


def columns_from(layout, cell, name):
    """The core's Metal2 boxes that start inside the instance of cell name: its columns."""
    inside = next(each for each in cell.each_inst() if each.cell.name == name).dbbox()
    index = layout.find_layer(10, 0)
    found = []
    for shape in cell.shapes(index).each():
        column = shape.dbbox()
        if inside.left <= column.left and column.right <= inside.right and \
                inside.bottom <= column.bottom < inside.top:
            found.append(column)
    return found


def strips(name):
    """Source and drain strips of a MOS of the schematic: one more than its fingers."""
    line = re.search(rf"^{name} (.*)$", SCHEMATIC.read_text(), re.M).group(1)
    values = dict(word.split("=") for word in line.split() if "=" in word)
    return int(values["ng"]) * int(values["m"]) + 1


@pytest.mark.parametrize("name, comb, tap", [("XMB1", True, False), ("XMSW3", True, True),
                                             ("XMT0", False, False)])
def test_a_comb_leaves_by_one_column_a_net(core, name, comb, tap):
    """The buffer's sinks and the bank's switches join their strips above the device and leave
    by one drain and one source column; other devices by a column a strip. Each has its gate's
    column, and a switch with 10 um fingers its own ptap's."""
    layout, cell = core
    assert strips(name) > 9
    expected = (2 if comb else strips(name)) + 1 + (1 if tap else 0)
    assert len(columns_from(layout, cell, name)) == expected


def test_a_bank_bit_keeps_its_switch_in_its_row(core):
    """bd3 and bs3 stay on the channel of bit 3's row: the switch and its pulls lie between the
    two sides' capacitors, at the height of the capacitors."""
    _, cell = core
    boxes = {each.cell.name: each.dbbox() for each in cell.each_inst()}
    capacitors = [boxes[name] for name in boxes if re.match(r"XC[AB]3_\d+$", name)]
    rows = {round(each.bottom, 3) for each in capacitors}
    assert len(rows) == 1
    switch = boxes["XMSW3"]
    assert abs(switch.bottom - capacitors[0].bottom) < 5.0
    side_a = max(each.right for name, each in boxes.items() if re.match(r"XCA3_\d+$", name))
    side_b = min(each.left for name, each in boxes.items() if re.match(r"XCB3_\d+$", name))
    assert side_a < switch.left and switch.right < side_b


# inputs that cannot be drawn
@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends vco_core", "XDADD b0 vss dantenna w=1u l=1u\n.ends vco_core"),
     r"no layout for the models of XDADD"),
    (lambda text: re.sub(r"^(XMSW0 .* sg13_lv_nmos w=[\d.]+)u", r"\1q", text, count=1, flags=re.M),
     r"XMSW0: cannot read w=[\d.]+q"),
    (lambda text: re.sub(r"^(XCF la lb cap_cmim .*)$", r"\1 m=2", text, count=1, flags=re.M),
     r"XCF: m=2 is drawn only for a MOS"),
    (lambda text: re.sub(r"^(XMSW0 .* sg13_lv_nmos .*)ng=\d+", r"\1ng=x", text, count=1,
                         flags=re.M),
     r"XMSW0: cannot read ng=x"),
    (lambda text: re.sub(r"^(XMB1 .* sg13_lv_nmos .*)m=\d+", r"\1m=79", text, count=1,
                         flags=re.M),
     r"XMB1: a comb needs an even number of fingers"),
], ids=["model without layout", "garbled size", "multiplied capacitor", "garbled finger count",
        "odd comb"])
def test_a_device_that_cannot_be_drawn_fails(tmp_path, change, message):
    drawn, _ = draw(tmp_path, schematic_with(tmp_path, change))
    assert drawn.returncode != 0
    assert re.search(message, drawn.stdout + drawn.stderr)


def test_a_missing_netlist_fails(tmp_path):
    drawn, gds = draw(tmp_path, tmp_path / "none.spice")
    assert drawn.returncode != 0
    assert not gds.exists()


def test_a_netlist_without_the_core_fails(tmp_path):
    netlist = schematic_with(tmp_path, lambda text: text.replace("vco_core", "other"))
    drawn, gds = draw(tmp_path, netlist)
    assert drawn.returncode != 0
    assert "has no subcircuit vco_core" in drawn.stdout + drawn.stderr
