import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, built

RTL = ROOT / "design" / "bandsel" / "bandsel.v"
BENCH = ROOT / "design" / "bandsel" / "tb_bandsel.v"
CODES = ROOT / "design" / "bandsel" / "codes_tt.txt"
# the first form's table, on which the hand figures of the inputs and the search below are worked
FIRST = CASES / "codes_tt_first.txt"


def run_bench(folder, codes=CODES, **parameters):
    """Compile and run the Icarus bench, returning its exit status and what it printed."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on the PATH")
    overrides = [f'-Ptb_bandsel.CODES="{codes}"'] + [f"-Ptb_bandsel.{name}={value}" for name, value in parameters.items()]
    image = folder / "tb_bandsel"
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(image), str(BENCH), str(RTL)],
                   check=True, capture_output=True, text=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


# the bench on the tune bench's table
def test_every_case_finds_an_expected_code(tmp_path):
    status, printed = run_bench(tmp_path)
    print(printed)
    assert status == 0
    assert "FAIL" not in printed
    assert printed.splitlines()[-2] == "PASS"
    assert printed.count("\nPASS ") == 39


def test_counts_against_f_times_the_window_by_hand(tmp_path):
    # code 15 at 4.38818 GHz over 32 ns is 140.42 counts, so each of its trials counts 140 or
    # 141; 200 MHz below it, 4.18818 GHz over 32 ns is 134.02, so the target is 134
    status, printed = run_bench(tmp_path)
    assert status == 0
    assert "window 32.0 ns (8 reference cycles), settle 24.0 ns, one count 31.25 MHz" in printed
    assert "PASS below the band       4.1882 GHz  target 134  expected 15" in printed


# windows just past the bench's own
@pytest.mark.parametrize("window", [7, 9])
def test_a_window_one_cycle_off_fails(tmp_path, window):
    status, printed = run_bench(tmp_path, DUT_WINDOW=window)
    assert status != 0
    assert "FAIL: code" in printed


# A VCO 1.4 % off the table counts at least 2 more or fewer than f times the window at every
# code, the least that is past both the floor and the ceiling for any phase.
@pytest.mark.parametrize("scale", [1.014, 0.986])
def test_a_vco_off_the_table_fails(tmp_path, scale):
    status, printed = run_bench(tmp_path, VCO_SCALE=scale)
    assert status != 0
    assert "FAIL: code" in printed


# inputs that must fail
def test_a_missing_table_fails(tmp_path):
    status, printed = run_bench(tmp_path, codes=tmp_path / "absent.txt")
    assert status != 0
    assert "cannot open" in printed


# Each garbled table with what the bench and the figures say of it
GARBLED = [
    (lambda lines: [line.replace("= 5.14779", "= 5.14779 GHz") for line in lines], "is not f_codeNN_ghz", "line 9 is not"),
    (lambda lines: [line.replace("= 4.8514", "= four") for line in lines], "is not f_codeNN_ghz", "line 12 is not"),
    (lambda lines: [line for line in lines if not line.startswith("f_code09")], "lacks some of the 16 codes", "lacks codes [9]"),
    (lambda lines: lines + ["f_code03_ghz = 5.63308"], "is not f_codeNN_ghz", "line 18 is not"),
    (lambda lines: [line.replace("= 5.49326", "= 5.7") for line in lines], "does not fall from code 3 to 4",
     "does not fall from code 3 to 4"),
]


def garbled_table(folder, change):
    path = folder / "codes.txt"
    path.write_text("\n".join(change(FIRST.read_text().splitlines())) + "\n")
    return path


@pytest.mark.parametrize("change, message, _", GARBLED)
def test_a_garbled_table_fails(tmp_path, change, message, _):
    status, printed = run_bench(tmp_path, codes=garbled_table(tmp_path, change))
    assert status != 0
    assert message in printed


# the d_cosim bench's figures
sys.path.insert(0, str(ROOT / "benches"))
import vco_bandsel  # noqa: E402

FREQUENCIES = vco_bandsel.read_codes(FIRST)


def test_nearest_code_either_side_of_the_midpoint():
    middle = (FREQUENCIES[14] + FREQUENCIES[15]) / 2
    assert vco_bandsel.nearest_code(FREQUENCIES, middle + 1e-4) == 14
    assert vco_bandsel.nearest_code(FREQUENCIES, middle - 1e-4) == 15


def test_nearest_code_in_both_orders():
    # 5.2 GHz lies 52.2 MHz above code 7 and 53.7 MHz below code 6
    assert vco_bandsel.nearest_code(FREQUENCIES, 5.2) == 7
    assert vco_bandsel.nearest_code([5.2537, 5.1478], 5.2) == 1
    assert vco_bandsel.nearest_code([5.1478, 5.2537], 5.2) == 0
    assert vco_bandsel.nearest_code([5.3, 5.1], 5.2) == 0


def waves_file(path, done_at, codes, counts, stop=300e-9, step=0.5e-9):
    """A wrdata file of the bench: codes and counts change at the given times, as (time, value)."""
    names = ["time", *vco_bandsel.BITS, "v(done)", "v(above)", "v(below)", *vco_bandsel.COUNT]

    def at(changes, t):
        value = 0
        for when, new in changes:
            if t >= when:
                value = new
        return value

    lines = [" " + " ".join(names)]
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        code, count = at(codes, t), at(counts, t)
        done = 1.2 if done_at is not None and t >= done_at else 0.0
        row = [t, *(1.2 * (code >> bit & 1) for bit in range(4)), done, 0.0, 0.0,
               *(1.2 * (count >> bit & 1) for bit in range(9))]
        lines.append(" " + " ".join(f"{value:.6e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


SEARCH = dict(codes=[(10e-9, 8), (78e-9, 4), (146e-9, 6), (214e-9, 7), (282e-9, 6)],
              counts=[(78e-9, 161), (146e-9, 176), (214e-9, 168), (282e-9, 164)])


def test_a_finished_search(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(vco_bandsel, "CODES", FIRST)
    waves_file(tmp_path / "bandsel", 282e-9, **SEARCH)
    assert vco_bandsel.main([str(tmp_path)], {"SIGNOFF_FTARGET": "5.2e9"}) == 0
    printed = capsys.readouterr().out
    assert "code_error = 1\ncode = 6\nnearest_code = 7\nsearch_ns = 281.75\n" in printed
    assert "bandsel: code  4 counted 176, tune table 5.4933 GHz x 32 ns = 175.78" in printed
    assert "bandsel: code  7 counted 164" in printed


def test_a_search_that_never_finishes_fails(tmp_path, capsys):
    waves_file(tmp_path / "bandsel", None, **SEARCH)
    assert vco_bandsel.main([str(tmp_path)], {"SIGNOFF_FTARGET": "5.2e9"}) == 1
    assert "did not finish in 300 ns" in capsys.readouterr().err


def test_a_run_that_ends_at_done_fails(tmp_path, capsys):
    waves_file(tmp_path / "bandsel", 299.8e-9, **SEARCH)
    assert vco_bandsel.main([str(tmp_path)], {"SIGNOFF_FTARGET": "5.2e9"}) == 1
    assert "less than 1 ns after done" in capsys.readouterr().err


@pytest.mark.parametrize("environment, message", [
    ({}, "SIGNOFF_FTARGET is not set"),
    ({"SIGNOFF_FTARGET": "5.2 GHz"}, "not a number"),
    ({"SIGNOFF_FTARGET": "5.2"}, "not a frequency in Hz"),
])
def test_a_missing_or_garbled_target_fails(tmp_path, capsys, environment, message):
    waves_file(tmp_path / "bandsel", 282e-9, **SEARCH)
    assert vco_bandsel.main([str(tmp_path)], environment) == 1
    assert message in capsys.readouterr().err


def test_missing_or_garbled_waves_fail(tmp_path, capsys):
    assert vco_bandsel.main([str(tmp_path)], {"SIGNOFF_FTARGET": "5.2e9"}) == 1
    assert "is missing" in capsys.readouterr().err
    (tmp_path / "bandsel").write_text(" time v(b0)\n 0 0\n 1e-9 x\n")
    assert vco_bandsel.main([str(tmp_path)], {"SIGNOFF_FTARGET": "5.2e9"}) == 1
    assert "not a number" in capsys.readouterr().err


@pytest.mark.parametrize("change, _, message", GARBLED)
def test_a_garbled_table_fails_in_the_figures(tmp_path, change, _, message):
    with pytest.raises(vco_bandsel.WaveformError, match=re.escape(message)):
        vco_bandsel.read_codes(garbled_table(tmp_path, change))


def test_a_missing_table_fails_in_the_figures(tmp_path):
    with pytest.raises(vco_bandsel.WaveformError, match="cannot be read"):
        vco_bandsel.read_codes(tmp_path / "absent.txt")


# one window and one port order across the RTL, both benches and the figures
def test_the_window_agrees_everywhere():
    rtl = RTL.read_text()
    settle = int(re.search(r"parameter \[7:0\] SETTLE = 8'd(\d+)", rtl)[1])
    window = int(re.search(r"parameter \[7:0\] WINDOW = 8'd(\d+)", rtl)[1])
    bench = BENCH.read_text()
    assert int(re.search(r"parameter integer SETTLE = (\d+);", bench)[1]) == settle
    assert int(re.search(r"parameter integer WINDOW = (\d+);", bench)[1]) == window
    reference_ns = float(re.search(r"parameter real REF_NS = ([\d.]+);", bench)[1])
    deck = (ROOT / "benches" / "vco_bandsel.sp").read_text()
    period = re.search(r"^Vclk clk_a 0 pulse\(0 1 \S+ \S+ \S+ \S+ (\d+)n\)", deck, re.M)
    assert float(period[1]) == reference_ns
    assert re.search(r"^\.param window = (\d+)n$", deck, re.M)[1] == f"{window * reference_ns:g}"
    assert vco_bandsel.WINDOW_NS == window * reference_ns


def test_the_deck_wires_the_model_in_verilator_port_order():
    folder = built("bandsel/bandsel_obj_dir")

    def bits(name):
        found = []
        for port, msb, lsb in re.findall(r"VL_DATA\(\d+,(\w+),(\d+),(\d+)\)", (folder / name).read_text()):
            found += [port] if msb == lsb == "0" else [f"{port}{bit}" for bit in range(int(msb), int(lsb) - 1, -1)]
        return found

    deck = (ROOT / "benches" / "vco_bandsel.sp").read_text()
    inputs, outputs = re.search(r"^Adut \[([^\]]*)\] \[([^\]]*)\] bandsel$", deck, re.M).groups()
    rename = {"vco": "vco", "target": "t", "code": "b", "count": "c"}

    def spelled(port):
        stem = re.match(r"[a-z]+", port)[0]
        return rename.get(stem, stem) + port[len(stem):] + "_d"

    assert [spelled(port) for port in bits("inputs.h")] == inputs.split()
    assert [spelled(port) for port in bits("outputs.h")] == outputs.split()
