import re
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT, pdk_root

SCHEMATIC = ROOT / "design" / "vco" / "vco_core.spice"
METAL4_TEXT = (50, 25)
TOPMETAL1_TEXT = (126, 25)
TEXT = (63, 0)
PLANES = ("la", "lb")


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


def instances(layout, cell):
    """Every instance under cell by its cell's name: its box and its transformation in cell."""
    found = {}

    def walk(parent, trans):
        for each in parent.each_inst():
            placed = trans * each.dcplx_trans
            found[each.cell.name] = (each.dbbox().transformed(trans), placed)
            walk(each.cell, placed)

    walk(cell, db.DCplxTrans())
    return found


def mirrored(box):
    """A box mirrored about the axis x = 0."""
    return db.DBox(-box.right, box.bottom, -box.left, box.top)


def same(first, second):
    return all(abs(a - b) < 0.01 for a, b in zip(
        (first.left, first.bottom, first.right, first.top),
        (second.left, second.bottom, second.right, second.top)))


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
    """la and lb on the tank's TopMetal1 planes, the other ports on their Metal4 spines."""
    layout, cell = core
    assert sorted(texts(layout, cell, TOPMETAL1_TEXT)) == sorted(PLANES)
    assert sorted(texts(layout, cell, METAL4_TEXT)) == \
        sorted(net for net in ports() if net not in PLANES)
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
    netlist = schematic_with(tmp_path, lambda text: re.sub(r"^XMBN3 .*\n", "", text, flags=re.M))
    drawn, gds = draw(tmp_path, netlist)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    layout, _ = read(gds)
    assert layout.cell("XMBN3") is None and layout.cell("XMBN2") is not None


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


@pytest.mark.parametrize("name, comb", [("XMB1", True), ("XMT0", False)])
def test_a_comb_leaves_by_one_column_a_net(core, name, comb):
    """The buffer's sinks join their strips above the device and leave by one drain and one
    source column; other devices by a column a strip. Each has its gate's column."""
    layout, cell = core
    assert strips(name) > 9
    expected = (2 if comb else strips(name)) + 1
    assert len(columns_from(layout, cell, name)) == expected


# the tank block, its axis at x = 0
def test_every_bank_switch_lies_under_its_own_capacitors(core):
    boxes = {name: box for name, (box, _) in instances(*core).items()}
    bits = sorted(int(name[4:]) for name in boxes if re.match(r"XMSW\d+$", name))
    assert bits == [0, 1, 2, 3]
    capacitors = {}
    for bit in bits:
        capacitors[bit] = db.DBox()
        for name, box in boxes.items():
            if re.match(rf"XC[AB]{bit}_\d+$", name):
                capacitors[bit] += box
    for bit in bits:
        switch = boxes[f"XMSW{bit}"]
        assert switch.left < 0 < switch.right
        assert [other for other in bits if switch.overlaps(capacitors[other])] == [bit]


def test_la_and_lb_capacitors_mirror_each_other(core):
    """la's capacitors (XCA and XCC2's top plate) left of the axis, lb's (XCB and XCC1) right."""
    boxes = {name: box for name, (box, _) in instances(*core).items()}
    left = sorted(name for name in boxes if re.match(r"XCA\d+_\d+$", name))
    right = sorted(name for name in boxes if re.match(r"XCB\d+_\d+$", name))
    assert left == sorted(re.findall(r"^(XCA\d+_\d+) ", SCHEMATIC.read_text(), re.M))
    assert right == [name.replace("XCA", "XCB") for name in left]
    for first, second in list(zip(left, right)) + [("XCC2", "XCC1")]:
        assert boxes[first].right < 0 < boxes[second].left
        assert same(mirrored(boxes[first]), boxes[second]), (first, second)


def test_the_pair_mirrors_about_the_axis(core):
    found = instances(*core)
    (first, first_trans), (second, second_trans) = found["XQ1"], found["XQ2"]
    assert first.right < 0 < second.left
    assert same(mirrored(first), second)
    # the pair row stands upside down in the tank, so only the two placements' senses differ
    assert first_trans.is_mirror() != second_trans.is_mirror()


# inputs that cannot be drawn
@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends vco_core", "XDADD b0 vss dantenna w=1u l=1u\n.ends vco_core"),
     r"no layout for the models of XDADD"),
    (lambda text: re.sub(r"^(XMSW0 .* sg13_lv_nmos w=[\d.]+)u", r"\1q", text, count=1, flags=re.M),
     r"XMSW0: cannot read w=[\d.]+q"),
    (lambda text: re.sub(r"^(XCF la lb cap_cmim .*)$", r"\1 m=2", text, count=1, flags=re.M),
     r"XCF: m=2 is drawn only for a MOS"),
    (lambda text: re.sub(r"^(XMT0 .* sg13_lv_nmos .*)ng=\d+", r"\1ng=x", text, count=1,
                         flags=re.M),
     r"XMT0: cannot read ng=x"),
    (lambda text: re.sub(r"^(XMSW0 .* sg13_lv_nmos .*)ng=\d+", r"\1ng=x", text, count=1,
                         flags=re.M),
     r"XMSW0: cannot read ng=x"),
    (lambda text: re.sub(r"^(XMB1 .* sg13_lv_nmos .*)m=\d+", r"\1m=79", text, count=1,
                         flags=re.M),
     r"XMB1: a comb needs an even number of fingers"),
    (lambda text: re.sub(r"^XCF .*\n", "", text, flags=re.M), r"the tank has no XCF"),
    (lambda text: re.sub(r"^XCA3_7 .*\n", "", text, flags=re.M),
     r"bank bit 3 is not 2\^3 capacitors a side, a switch and two pulls"),
    (lambda text: re.sub(r"^XMSW0 .*\n", "", text, flags=re.M),
     r"bank bit 0 is not 2\^0 capacitors a side, a switch and two pulls"),
], ids=["model without layout", "garbled size", "multiplied capacitor", "garbled finger count",
        "garbled finger count of a switch", "odd comb", "tank without XCF",
        "bank bit short of a capacitor", "bank bit without its switch"])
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
