import shutil
import subprocess

import pytest

from conftest import ROOT

RTL = ROOT / "design" / "bandsel" / "bandsel.v"
BENCH = ROOT / "design" / "bandsel" / "tb_bandsel.v"
CODES = ROOT / "design" / "bandsel" / "codes_tt.txt"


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
    # code 15 at 4.46773 GHz over 32 ns is 142.97 counts, so each of its trials counts 142 or 143
    status, printed = run_bench(tmp_path)
    assert status == 0
    assert "window 32.0 ns (8 reference cycles), settle 24.0 ns, one count 31.25 MHz" in printed
    assert "PASS below the band       4.2677 GHz  target 137  expected 15" in printed


# windows just past the bench's own
@pytest.mark.parametrize("window", [7, 9])
def test_a_window_one_cycle_off_fails(tmp_path, window):
    status, printed = run_bench(tmp_path, DUT_WINDOW=window)
    assert status != 0
    assert "FAIL: code" in printed


# inputs that must fail
def test_a_missing_table_fails(tmp_path):
    status, printed = run_bench(tmp_path, codes=tmp_path / "absent.txt")
    assert status != 0
    assert "cannot open" in printed


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line.replace("= 5.14779", "= 5.14779 GHz") for line in lines], "is not f_codeNN_ghz"),
    (lambda lines: [line.replace("= 4.8514", "= four") for line in lines], "is not f_codeNN_ghz"),
    (lambda lines: [line for line in lines if not line.startswith("f_code09")], "lacks some of the 16 codes"),
    (lambda lines: lines + ["f_code03_ghz = 5.63308"], "is not f_codeNN_ghz"),
    (lambda lines: [line.replace("= 5.49326", "= 5.7") for line in lines], "does not fall from code 3 to 4"),
])
def test_a_garbled_table_fails(tmp_path, change, message):
    garbled = tmp_path / "codes.txt"
    garbled.write_text("\n".join(change(CODES.read_text().splitlines())) + "\n")
    status, printed = run_bench(tmp_path, codes=garbled)
    assert status != 0
    assert message in printed
