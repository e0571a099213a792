import dataclasses
import math
import re
import subprocess
import sys
import time
import tomllib

import pytest

from conftest import CASES, ROOT, built
from elltank import spice, vco
from elltank.waveform import WaveformError, read_waves

sys.path.insert(0, str(ROOT / "benches"))
import vco_tune  # noqa: E402


# tune bench figures
def waves_with_two_pairs(first_peak, second_peak):
    time = [index * 1e-11 for index in range(300)]
    swing = [math.sin(2 * math.pi * 5e9 * t) for t in time]
    waves = {"time": time, "v(outp)": [0.3 * s for s in swing], "v(outn)": [-0.3 * s for s in swing],
             "i(vdd)": [-5e-3] * 300}
    for name in vco_tune.BUFFER:
        waves[name] = [1e-3] * 300
    for name in vco_tune.TAIL:
        waves[name] = [1e-3] * 300
    for net, peak in (("ca", first_peak), ("cb", second_peak)):
        waves[vco_tune.vector(net)] = [1.2 + (peak - 1.0) * s for s in swing]
    waves[vco_tune.vector("base")] = [1.1] * 300
    waves[vco_tune.vector("tail")] = [0.2] * 300
    for net in ("vdd", "vss", "b0"):
        waves[vco_tune.vector(net)] = [1.2 if net != "vss" else 0.0] * 300
    return waves


@pytest.mark.parametrize("peaks", [(1.1, 1.3), (1.3, 1.1)])
def test_junction_peak_picks_the_larger_device_in_both_orders(peaks):
    npn = [("XQA", ["ca", "base", "tail"]), ("XQB", ["cb", "base", "tail"])]
    lv = [("XM", ["vdd", "b0", "vss", "vss"])]
    figures = vco_tune.code_figures(waves_with_two_pairs(*peaks), npn, lv, "synthetic")
    value, device = figures["vce_peak"]
    # collector 1.2 + 0.3 V over an emitter at 0.2 V
    assert value == pytest.approx(1.3, abs=2e-3)
    assert device == ("XQB" if peaks[1] > peaks[0] else "XQA")
    # 5 mA from vdd, 1 mA in each of the three buffer branches
    assert figures["core_ma"] == pytest.approx(2.0)
    assert figures["lv_stress"][0] == pytest.approx(1.2)


def waves_with_two_switches(first_low, second_low):
    time = [index * 1e-11 for index in range(300)]
    swing = [math.sin(2 * math.pi * 5e9 * t) for t in time]
    waves = {"time": time, "v(outp)": [0.3 * s for s in swing], "v(outn)": [-0.3 * s for s in swing],
             "i(vdd)": [-5e-3] * 300}
    for name in vco_tune.BUFFER + vco_tune.TAIL:
        waves[name] = [1e-3] * 300
    # drains swing about 0.6 V down to their low point, gates held at 0
    for bit, low in ((0, first_low), (1, second_low)):
        waves[vco_tune.vector(f"bd{bit}")] = [0.6 + (0.6 - low) * s for s in swing]
        waves[vco_tune.vector(f"bs{bit}")] = [0.6 - (0.6 - low) * s for s in swing]
    for net in ("b0", "b1", "vss", "c", "b", "e"):
        waves[vco_tune.vector(net)] = [0.0] * 300
    return waves


@pytest.mark.parametrize("lows", [(0.25, 0.30), (0.30, 0.25)])
def test_off_switch_figures_pick_the_worse_switch_in_both_orders(lows):
    npn = [("XQ", ["c", "b", "e"])]
    lv = [("XMSW0", ["bd0", "b0", "bs0", "vss"]), ("XMSW1", ["bd1", "b1", "bs1", "vss"])]
    waves = waves_with_two_switches(*lows)
    figures = vco_tune.code_figures(waves, npn, lv, "synthetic", vco_tune.off_switches(0))
    worse = "XMSW0" if lows[0] < lows[1] else "XMSW1"
    # the lower swing reaches 0.6 + 0.35 = 0.95 V above its gate
    assert figures["off_oxide"] == (pytest.approx(0.95, abs=2e-3), worse)
    assert figures["off_low"] == (pytest.approx(0.25, abs=2e-3), worse)

    # at code 1 only XMSW1 is off, and at code 15 none
    figures = vco_tune.code_figures(waves, npn, lv, "synthetic", vco_tune.off_switches(1))
    assert figures["off_low"] == (pytest.approx(lows[1], abs=2e-3), "XMSW1")
    figures = vco_tune.code_figures(waves, npn, lv, "synthetic", vco_tune.off_switches(15))
    assert figures["off_oxide"] is None and figures["off_low"] is None


@pytest.mark.parametrize("frequencies, reversals, gap", [
    ([6.0, 5.9, 5.95, 5.5], 1, 0.45),
    ([5.5, 5.95, 5.9, 6.0], 2, 0.45),
    ([6.0, 5.8, 5.7, 5.6], 0, 0.2),
])
def test_band_counts_reversals_and_largest_step(frequencies, reversals, gap):
    found = vco_tune.band(frequencies)
    assert found[0] == reversals
    assert found[1] == pytest.approx(gap)


def test_missing_vector_fails():
    waves = {"time": [0.0, 1e-12]}
    with pytest.raises(WaveformError, match="no vector v\\(outp\\)"):
        vco_tune.code_figures(waves, [], [], "synthetic")


def test_post_fails_on_a_folder_without_waves(tmp_path, capsys):
    assert vco_tune.main([str(tmp_path)]) == 1
    assert "tune_0000 is missing" in capsys.readouterr().err


# sizing
def test_limits_without_a_row_stop_the_sizing():
    with pytest.raises(vco.SizingError, match="no row swing"):
        vco.read_limits(CASES / "vco_limits_no_swing.toml")


def test_missing_limits_file_stops_the_sizing(tmp_path):
    with pytest.raises(vco.SizingError, match="cannot read"):
        vco.read_limits(tmp_path / "nokit.limits.toml")


@pytest.mark.parametrize("iref", ["0", "-5e-05"])
def test_zero_or_negative_current_stops_the_sizing(tmp_path, iref):
    result = subprocess.run([str(ROOT / ".venv" / "bin" / "elltank"), "vco-size", "--out", str(tmp_path),
                             "--work", str(tmp_path / "work"), f"--iref={iref}"],
                            capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert result.returncode == 2
    assert "must be positive" in result.stderr
    assert not (tmp_path / "params.toml").exists()


def test_band_that_the_bank_cannot_cover_stops_the_sizing(tmp_path):
    limits, corners = vco.read_limits(ROOT / "signoff" / "vco.limits.toml")
    sim = vco.Simulator(tmp_path, ROOT / "design" / "tank" / "params.toml", corners)
    with pytest.raises(vco.SizingError, match="cannot cover"):
        vco.solve_bank(sim, vco.Params(pair_nx=2), (3.0e9, 9.0e9))


def test_design_files_say_what_wrote_them():
    # make's second sizing, with the drawn feeds and the extracted wiring
    first = (ROOT / "design" / "vco" / "params.toml").read_text().splitlines()[0]
    assert re.fullmatch(r"# written by `elltank vco-size --feed-ph [\d.]+ --wiring-ff [\d.]+ "
                        r"--bank-ff [\d.]+ [\d.]+ --series-mohm [\d.]+ [\d.]+` "
                        r"\(elltank 0\.1\.0\)", first), first
    for name in ("vco_core.spice", "vco.spice", "reference.spice"):
        first = (ROOT / "design" / "vco" / name).read_text().splitlines()[0]
        assert first == "* written from the VCO parameters (elltank 0.1.0)"


def test_bank_wiring_scales_with_the_bit_and_stays_out_of_the_design():
    p, _ = vco.read_params(ROOT / "design" / "vco" / "params.toml")
    text = vco.core_netlist(p, "* sizing", bank=(8e-15, 5e-15))
    assert re.search(r"^Cwx3 bd3 bs3 6\.4e-14$", text, re.M)
    assert re.search(r"^Cwd0 bd0 vss 5e-15$", text, re.M)
    assert re.search(r"^Cws2 bs2 vss 2e-14$", text, re.M)
    assert len(re.findall(r"^Cw", text, re.M)) == 12
    assert not re.search(r"^C", (ROOT / "design" / "vco" / "vco_core.spice").read_text(), re.M)


@pytest.mark.parametrize("bench", ["vco_tune", "vco_startup", "vco_push"])
def test_bench_reference_follows_the_design(bench, tmp_path):
    # a design at 40 uA instead of 50 uA; each bench's own Iref line must drive 40 uA into 1 kohm
    p, _ = vco.read_params(ROOT / "design" / "vco" / "params.toml")
    vco.write_schematics(dataclasses.replace(p, iref=40e-6), tmp_path)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    sources = [line for line in deck.splitlines() if line.split()[:1] == ["Iref"]]
    assert len(sources) == 1, sources
    text = spice.run_control("\n".join([
        "* the bench's reference source alone", f".include {tmp_path / 'reference.spice'}",
        sources[0], "Rload iref 0 1k", ".control", "op", "print v(iref)", ".endc", ".end", ""]),
        tmp_path / "run")
    assert spice.printed(text, ["v(iref)"])["v(iref)"] == pytest.approx(0.040, rel=1e-6)


# the sizing against the tune bench
def sized_parasitics():
    """The feed loop inductance (H), la to lb wiring (F) and a bank unit's wiring (F, across and
    to ground) that the design was sized with."""
    first = (ROOT / "design" / "vco" / "params.toml").read_text().splitlines()[0]
    found = dict(re.findall(r"--(feed-ph|wiring-ff) ([\d.]+)", first))
    bank = re.search(r"--bank-ff ([\d.]+) ([\d.]+)", first)
    bank = tuple(float(value) * 1e-15 for value in bank.groups()) if bank else (0.0, 0.0)
    return (float(found.get("feed-ph", 0)) * 1e-12, float(found.get("wiring-ff", 0)) * 1e-15,
            bank)


def core_with_parasitics(folder):
    """vco_core with the bank units' wiring that the sizing saw."""
    _, _, bank = sized_parasitics()
    p, _ = vco.read_params(ROOT / "design" / "vco" / "params.toml")
    path = folder / "vco_core_sized.spice"
    path.write_text(vco.core_netlist(p, "* vco_core with the sized bank wiring",
                                     bank=bank if max(bank) > 0 else None))
    return path


def with_parasitics(folder):
    """vco's schematic with the sizing's feeds and wiring between the core and the spiral."""
    feed, wiring, _ = sized_parasitics()
    text = (ROOT / "design" / "vco" / "vco.spice").read_text()
    assert "XL la vdd lb vss spiral\n" in text
    text = text.replace("XL la vdd lb vss spiral\n", "\n".join([
        "XL fa vdd fb vss spiral", f"Lfa la fa {feed / 2!r}", f"Lfb lb fb {feed / 2!r}",
        f"Cwire la lb {wiring!r}", ""]))
    path = folder / "vco_sized.spice"
    path.write_text(text)
    return path


def schematic_at(corners, folder, corner="tt"):
    """The models at a corner, cload, and the schematics with the parasitics that the sizing
    saw."""
    return [vco.corner_header(corners[corner]), f".param cload={vco.CLOAD!r}",
            f".include {built('tank/inductor3.spice')}",
            f".include {ROOT / 'design' / 'tank' / 'spiral.spice'}",
            f".include {core_with_parasitics(folder)}",
            f".include {with_parasitics(folder)}",
            f".include {ROOT / 'design' / 'vco' / 'reference.spice'}"]


def bench_two_codes(folder):
    """The tune deck at tt for codes 0 and 15, on the schematic with the sizing's feeds and
    wiring, as signoff runs it."""
    limits, corners = vco.read_limits(ROOT / "signoff" / "vco.limits.toml")
    deck = (ROOT / "benches" / "vco_tune.sp").read_text()
    body = deck[deck.index("\n") + 1:deck.index(".control")]
    wrdata = re.search(r"wrdata tune_\S+ (.*)", deck).group(1)
    runs = []
    for code in (0, 15):
        bits = [(code >> k) & 1 for k in range(4)]
        runs += [f"alterparam bit{k} = {bit}" for k, bit in enumerate(bits)]
        runs += ["reset", "tran 2p 20n 14n 2p", "linearize", f"wrdata tune_{code:04b} {wrdata}", "destroy all"]
    lines = ["* tune bench, codes 0 and 15", *schematic_at(corners, folder),
             body, ".control", "set wr_singlescale", "set wr_vecnames", *runs, ".endc", ".end", ""]
    spice.run_control("\n".join(lines), folder, "tune", spice.kit_osdi(), timeout=900)
    npn, lv = vco_tune.devices((ROOT / "design" / "vco" / "vco_core.spice").read_text())
    return {code: vco_tune.code_figures(read_waves(folder / f"tune_{code:04b}"), npn, lv, code,
                                        vco_tune.off_switches(code))
            for code in (0, 15)}


@pytest.fixture(scope="module")
def two_codes(tmp_path_factory):
    return bench_two_codes(tmp_path_factory.mktemp("tune"))


@pytest.fixture(scope="module")
def predicted():
    return tomllib.loads((ROOT / "design" / "vco" / "params.toml").read_text())["predicted"]


@pytest.mark.parametrize("code", [0, 15])
def test_predicted_frequency_against_the_tune_bench(two_codes, predicted, code):
    assert two_codes[code]["f_ghz"] == pytest.approx(predicted[f"f_code{code}_ghz"], rel=0.03)


@pytest.mark.parametrize("code", [0, 15])
def test_predicted_tail_current_against_the_tune_bench(two_codes, predicted, code):
    assert two_codes[code]["tail_ma"] == pytest.approx(predicted[f"tail_code{code}_ma"], rel=0.05)


def test_code_order_is_not_swapped(two_codes):
    assert two_codes[0]["f_ghz"] > 1.2 * two_codes[15]["f_ghz"]


# the sizing's window
LIMITS = {"f_low": 4.8, "f_high": 5.6, "core_current": 4.0, "swing": 400.0, "vce_peak": 1.4,
          "vcb_peak": 2.5, "veb_peak": 0.5, "lv_stress": 1.32}


def predicted_row(corner, code, **change):
    row = dict(corner=corner, code=code, f_ghz=6.0 if code == 0 else 4.5, swing_mvpp=500.0,
               core_ma=3.0, vce_peak_v=1.2, vcb_peak_v=1.0, veb_peak_v=0.0, lv_stress_v=1.2)
    row.update(change)
    return row


@pytest.mark.parametrize("key, inside, past, row", [
    ("swing_mvpp", 400.0, 399.9, "swing"), ("core_ma", 4.0, 4.01, "core_current"),
    ("vce_peak_v", 1.4, 1.401, "vce_peak"), ("vcb_peak_v", 2.5, 2.501, "vcb_peak"),
    ("veb_peak_v", 0.5, 0.501, "veb_peak"), ("lv_stress_v", 1.32, 1.321, "lv_stress"),
])
def test_window_just_inside_and_just_past_each_row(key, inside, past, row):
    assert vco.window([predicted_row("tt", 0), predicted_row("tt", 15, **{key: inside})], LIMITS) == []
    misses = vco.window([predicted_row("tt", 0), predicted_row("tt", 15, **{key: past})], LIMITS)
    assert len(misses) == 1 and misses[0].startswith(row)


@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_the_worst_band_edge_in_both_orders(order):
    rows = [predicted_row("tt", 15, f_ghz=4.79), predicted_row("fast_cold", 15, f_ghz=4.81),
            predicted_row("tt", 0, f_ghz=5.61), predicted_row("slow_hot", 0, f_ghz=5.59)][::order]
    misses = vco.window(rows, LIMITS)
    assert any(miss.startswith("f_low 4.810") for miss in misses)
    assert any(miss.startswith("f_high 5.590") for miss in misses)


def test_negative_feed_inductance_stops_the_sizing(tmp_path):
    limits, corners = vco.read_limits(ROOT / "signoff" / "vco.limits.toml")
    with pytest.raises(vco.SizingError, match="negative"):
        vco.Simulator(tmp_path, ROOT / "design" / "tank" / "params.toml", corners, feed=-1e-12)


def test_series_resistance_sits_between_each_tank_node_and_its_capacitors():
    p, _ = vco.read_params(ROOT / "design" / "vco" / "params.toml")
    text = vco.core_netlist(p, "* sizing", series=(0.061, 0.065))
    assert re.search(r"^Rsa la lac 0\.061$", text, re.M)
    assert re.search(r"^Rsb lb lbc 0\.065$", text, re.M)

    # every capacitor of the tank behind them, the pair's collectors and the buffer in front
    assert re.search(r"^XCF lac lbc cap_cmim", text, re.M)
    assert re.search(r"^XCC2 lac base2 cap_cmim", text, re.M)
    assert len(re.findall(r"^XCA\d+_\d+ lac bd\d+ ", text, re.M)) == 15
    assert len(re.findall(r"^XCB\d+_\d+ lbc bs\d+ ", text, re.M)) == 15
    assert re.search(r"^XQ1 la base1 tail", text, re.M)
    assert re.search(r"^XQB2 vdd lb outn", text, re.M)
    assert "lac" not in (ROOT / "design" / "vco" / "vco_core.spice").read_text()


def test_push_budgets_keep_their_order_whatever_finishes_first(monkeypatch, tmp_path):
    class Twin:
        def __init__(self, folder):
            self.folder, self.count = folder, 0

        def twin(self, folder):
            return Twin(folder)

    def budget(sim, p, corner, code):
        # the first case finishes last
        time.sleep(0.2 if code == 0 else 0.01)
        sim.count += 3
        return (corner, code, sim.folder.name)

    monkeypatch.setattr(vco, "push_budget", budget)
    sim = Twin(tmp_path)
    cases = [("tt", 0), ("tt", 15), ("slow_hot", 8)]
    found = vco.push_budgets(sim, None, cases, jobs=3)
    assert found == [("tt", 0, "push0"), ("tt", 15, "push1"), ("slow_hot", 8, "push2")]
    assert sim.count == 9


def test_negative_series_resistance_stops_the_sizing(tmp_path):
    limits, corners = vco.read_limits(ROOT / "signoff" / "vco.limits.toml")
    with pytest.raises(vco.SizingError, match="series resistance"):
        vco.Simulator(tmp_path, ROOT / "design" / "tank" / "params.toml", corners,
                      series=(0.05, -0.01))


# the sizing's start-up and pushing estimates against the benches
def bench_deck(folder, name, corner="tt"):
    """A whole bench deck on the schematic, as signoff runs it; the run's folder."""
    limits, corners = vco.read_limits(ROOT / "signoff" / "vco.limits.toml")
    deck = (ROOT / "benches" / f"vco_{name}.sp").read_text()
    lines = [f"* {name} bench at {corner}", *schematic_at(corners, folder, corner), ".option seed=1",
             deck[deck.index("\n") + 1:]]
    spice.run_control("\n".join(lines), folder, name, spice.kit_osdi(), timeout=900)
    return folder


# the pushing budget is compared where its swing term is largest
PUSH_POINT = ("fast_cold", 0)


@pytest.fixture(scope="module")
def sizing_estimates(tmp_path_factory):
    limits, corners = vco.read_limits(ROOT / "signoff" / "vco.limits.toml")
    p, _ = vco.read_params(ROOT / "design" / "vco" / "params.toml")
    sim = vco.Simulator(tmp_path_factory.mktemp("sizing"), ROOT / "design" / "tank" / "params.toml",
                        corners)
    return vco.settling(sim, p, "tt"), vco.push_budget(sim, p, PUSH_POINT[0], PUSH_POINT[1])


@pytest.mark.xfail(strict=True, reason="listed miss: the estimate of 0.08 ns at tt is about a "
                   "fifteenth of the bench's 1.26 ns, because it counts only the follower's "
                   "slew of the tail "
                   "gates, and not iref charging the followers' gates from vss nor the last "
                   "approach through the diode's conductance")
def test_bias_settling_estimate_against_the_startup_bench(tmp_path, sizing_estimates, capsys):
    import vco_startup
    folder = bench_deck(tmp_path, "startup")
    assert vco_startup.main([str(folder)]) == 0
    found = dict(re.findall(r"^(\S+) = (\S+)$", capsys.readouterr().out, re.M))
    settle, _ = sizing_estimates
    assert settle["settle_ns"] == pytest.approx(float(found["bias_rise_code15_ns"]), rel=0.4)


@pytest.mark.xfail(strict=True, reason="listed miss: at fast_cold code 0 the budget gives 17.5 "
                   "MHz/V against the push bench's 31.0 on the schematic, outside 40 %, though "
                   "its sign is right only with the swing's share")
def test_pushing_budget_against_the_push_bench(tmp_path, sizing_estimates, capsys):
    import vco_push
    folder = bench_deck(tmp_path, "push", PUSH_POINT[0])
    assert vco_push.main([str(folder)]) == 0
    found = dict(re.findall(r"^(\S+) = (\S+)$", capsys.readouterr().out, re.M))
    _, budget = sizing_estimates
    # half or twice the bench, or the other sign, fails
    assert budget["total"] == pytest.approx(float(found["push_code00_mhz_per_v"]), rel=0.4)
    # without the swing's share the budget has the wrong sign here
    assert (budget["total"] - budget["swing"]) * float(found["push_code00_mhz_per_v"]) < 0


# the bias from a forced start
FORCED = {
    "zero": {"xdut.xcore.ng": 0.0, "xdut.xcore.nr": 0.0, "iref": 0.0, "xdut.xcore.nref": 0.0,
             "xdut.xcore.tail": 0.0},
    "latched": {"xdut.xcore.ng": 0.9, "xdut.xcore.nr": 0.9, "iref": 1.2, "xdut.xcore.vbias": 0.2,
                "xdut.xcore.nref": 0.0, "xdut.xcore.nc": 0.0, "xdut.xcore.tail": 0.0},
}


def bias_at_operating_point(folder, corner, start=None, core=None):
    """The tail current and the tail gates' diode current (XMG2) of the operating point at
    code 15, solved from the given node voltages."""
    limits, corners = vco.read_limits(ROOT / "signoff" / "vco.limits.toml")
    core = core or ROOT / "design" / "vco" / "vco_core.spice"
    lines = [f"* operating point at {corner}", vco.corner_header(corners[corner]),
             f".param cload={vco.CLOAD!r}", f".include {built('tank/inductor3.spice')}",
             f".include {ROOT / 'design' / 'tank' / 'spiral.spice'}", f".include {core}",
             f".include {ROOT / 'design' / 'vco' / 'vco.spice'}",
             f".include {ROOT / 'design' / 'vco' / 'reference.spice'}",
             "Xdut vdd vss en iref b0 b1 b2 b3 outp outn vco", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Ven en 0 {vdd}", "Iref 0 iref {iref_design}",
             *[f"Vb{k} b{k} 0 {{vdd}}" for k in range(4)], "Cp outp 0 {cload}", "Cn outn 0 {cload}"]
    if start:
        lines.append(".nodeset " + " ".join(f"v({net})={value!r}" for net, value in start.items()))
    tail = " + ".join(f"@n.xdut.xcore.xmt{k}.nsg13_lv_nmos[ids]" for k in (0, 2, 3))
    lines += [".control", "op", f"let itail = {tail}", "let ibias = @n.xdut.xcore.xmg2.nsg13_lv_nmos[ids]",
              "print itail ibias", ".endc", ".end", ""]
    text = spice.run_control("\n".join(lines), folder, "op", spice.kit_osdi())
    return spice.printed(text, ["itail", "ibias"])


@pytest.mark.parametrize("corner", ["slow_hot", "fast_cold"])
@pytest.mark.parametrize("start", sorted(FORCED))
def test_bias_leaves_a_forced_start(tmp_path, corner, start):
    normal = bias_at_operating_point(tmp_path / "normal", corner)["itail"]
    forced = bias_at_operating_point(tmp_path / "forced", corner, FORCED[start])["itail"]
    # a real tail current, far from the zero state; its size follows the sizing
    assert normal > 1e-3
    assert forced == pytest.approx(normal, rel=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: the copy without XMDS also leaves the "
                   "latched start, in op and in a 30 ns transient from it, so this forced start "
                   "does not show the state with vbias low that XMDS guards against")
def test_bias_without_the_drop_limiter_latches(tmp_path):
    # a copy with XMDS shorted finds the second state, with vbias low and no tail current
    text = (ROOT / "design" / "vco" / "vco_core.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("XMDS "))
    core = tmp_path / "vco_core.spice"
    core.write_text(text.replace(line, "Vlimit md vss 0"))
    forced = bias_at_operating_point(tmp_path / "forced", "slow_hot", FORCED["latched"], core)["itail"]
    normal = bias_at_operating_point(tmp_path / "normal", "slow_hot", None, core)["itail"]
    assert normal > 1e-3
    assert forced < 0.1 * normal


@pytest.mark.parametrize("start", sorted(FORCED))
def test_bias_recovers_from_a_forced_state_in_time(tmp_path, start):
    # the same states as initial conditions of a transient at slow_hot, en high throughout
    limits, corners = vco.read_limits(ROOT / "signoff" / "vco.limits.toml")
    normal = bias_at_operating_point(tmp_path / "normal", "slow_hot")["ibias"]
    conditions = dict(FORCED[start], **{"vdd": 1.14, "en": 1.14})
    lines = ["* transient from a forced state", vco.corner_header(corners["slow_hot"]),
             f".param cload={vco.CLOAD!r}", f".include {built('tank/inductor3.spice')}",
             f".include {ROOT / 'design' / 'tank' / 'spiral.spice'}",
             f".include {ROOT / 'design' / 'vco' / 'vco_core.spice'}",
             f".include {ROOT / 'design' / 'vco' / 'vco.spice'}",
             f".include {ROOT / 'design' / 'vco' / 'reference.spice'}",
             "Xdut vdd vss en iref b0 b1 b2 b3 outp outn vco", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Ven en 0 {vdd}", "Iref 0 iref {iref_design}",
             *[f"Vb{k} b{k} 0 {{vdd}}" for k in range(4)], "Cp outp 0 {cload}", "Cn outn 0 {cload}",
             ".ic " + " ".join(f"v({net})={value!r}" for net, value in conditions.items()),
             ".save all @n.xdut.xcore.xmg2.nsg13_lv_nmos[ids]",
             ".control", "tran 10p 30n uic",
             "meas tran ibias avg @n.xdut.xcore.xmg2.nsg13_lv_nmos[ids] from=28n to=30n", "print ibias",
             ".endc", ".end", ""]
    text = spice.run_control("\n".join(lines), tmp_path / "run", "deck", spice.kit_osdi())
    # the running VCO moves the tail gates by a few mV against the operating point
    assert spice.printed(text, ["ibias"])["ibias"] == pytest.approx(normal, rel=0.05)


# the swing's share of the pushing budget
class SwingStub:
    """A sizing simulator whose transients give set frequencies and tank swings."""

    def __init__(self, runs):
        self.corners = {"tt": {"name": "tt", "vdd": 1.2}}
        self.runs = list(runs)

    def oscillate(self, p, corner, code):
        return self.runs.pop(0)


def test_swing_term_by_hand(monkeypatch):
    # the tank swing grows 0.2 V per V of vdd, and the frequency falls 10 MHz per 0.1 V of swing
    monkeypatch.setattr(vco, "predict", lambda sim, p, corner, code: {
        "tank_v": 0.5 + 0.2 * (sim.corners[corner]["vdd"] - 1.2)})
    sim = SwingStub([{"fosc": 5.000e9, "tank": 0.45}, {"fosc": 4.990e9, "tank": 0.55}])
    assert vco.swing_term(sim, vco.Params(), "tt", 0) == pytest.approx(0.2 * -100.0, rel=1e-6)
    assert list(sim.corners) == ["tt"]


def test_swing_term_needs_a_swing_that_grows_with_the_tail(monkeypatch):
    monkeypatch.setattr(vco, "predict", lambda sim, p, corner, code: {"tank_v": 0.5})
    sim = SwingStub([{"fosc": 5.0e9, "tank": 0.5}, {"fosc": 5.0e9, "tank": 0.5}])
    with pytest.raises(vco.SizingError, match="does not grow"):
        vco.swing_term(sim, vco.Params(), "tt", 0)
