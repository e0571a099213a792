"""Figures of the VCO tune bench from the waveforms that benches/vco_tune.sp writes per code.

Run after each run of the deck, in the project's root, with SIGNOFF_DIR at the run's folder
(or the folder as the only argument). Reads design/vco/vco_core.spice for the devices whose
junctions and terminals are judged. Exits non-zero when a figure cannot be made."""

import os
import sys
from pathlib import Path

from elltank.waveform import (WaveformError, column, crossings, emit, frequency, greatest, least,
                              mean, read_waves, whole_periods)

SCHEMATIC = Path("design/vco/vco_core.spice")
CROSSINGS = 20
CODES = 16

# vco_core pins as the vco cell wires them; la and lb are nets inside vco
PIN_NETS = {"la": "xdut.la", "lb": "xdut.lb"}
TOP_PINS = ("vdd", "vss", "en", "iref", "b0", "b1", "b2", "b3", "outp", "outn")
# the buffer: its followers and the branch that biases its sinks
BUFFER = ("@q.xdut.xcore.xqb1.qnpn13g2[ic]", "@q.xdut.xcore.xqb2.qnpn13g2[ic]",
          "@n.xdut.xcore.xmpb.nsg13_lv_pmos[ids]")
TAIL = tuple(f"@n.xdut.xcore.xmt{k}.nsg13_lv_nmos[ids]" for k in (0, 2, 3))
SWITCHES = tuple(f"XMSW{bit}" for bit in range(4))
PEAKS = ("vce_peak", "vcb_peak", "veb_peak", "vbc_forward", "lv_stress")


# inputs
def devices(text):
    """npn13G2 (c b e) and sg13_lv devices (d g s b) of vco_core, as lists of net names."""
    npn, lv = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if "npn13G2" in words:
            npn.append((words[0], words[1:4]))
        elif any(word.startswith("sg13_lv_") for word in words):
            lv.append((words[0], words[1:5]))
    if not npn or not lv:
        raise WaveformError("the schematic holds no npn13G2 or no sg13_lv device")
    return npn, lv


def vector(net):
    if net in PIN_NETS:
        return f"v({PIN_NETS[net]})"
    if net in TOP_PINS:
        return f"v({net})"
    return f"v(xdut.xcore.{net})"


# measures
def off_switches(code):
    """The bank switches whose bit is low at a code."""
    return [name for bit, name in enumerate(SWITCHES) if not (code >> bit) & 1]


def drift(time, values, windows=2):
    """Frequency of the last of equal successive windows of the record, and its change from
    the window before, both in Hz; each window counts its own whole periods."""
    span = (time[-1] - time[0]) / windows
    found = []
    for k in range(windows):
        low, high = time[0] + k * span, time[0] + (k + 1) * span
        inside = [t for t in crossings(time, values) if low <= t < high]
        if len(inside) < 3:
            raise WaveformError(f"{len(inside)} zero crossings from {low * 1e9:.2f} to "
                                f"{high * 1e9:.2f} ns")
        found.append(whole_periods(inside))
    return found[-1], found[-1] - found[-2]


def code_figures(waves, npn, lv, path, off=()):
    time = column(waves, "time", path)
    diff = [p - n for p, n in zip(column(waves, "v(outp)", path), column(waves, "v(outn)", path))]
    figures = {"f_ghz": frequency(crossings(time, diff), CROSSINGS) / 1e9,
               "drift_mhz": drift(time, diff)[1] / 1e6,
               "swing_mvpp": (max(diff) - min(diff)) * 1e3}

    supply = mean(column(waves, "i(vdd)", path))
    buffer = sum(abs(mean(column(waves, name, path))) for name in BUFFER)
    figures["buffer_ma"] = buffer * 1e3
    figures["core_ma"] = (-supply - buffer) * 1e3
    figures["tail_ma"] = sum(mean(column(waves, name, path)) for name in TAIL) * 1e3

    figures.update(peaks(waves, npn, lv, path))

    def net(name):
        return column(waves, vector(name), path)

    # off switches: drain and source against the gate, and how low they swing
    oxide, lowest = [], []
    for name, (d, g, s, _) in lv:
        if name in off:
            gate = net(g)
            for terminal in (d, s):
                values = net(terminal)
                oxide.append((max(abs(x - y) for x, y in zip(values, gate)), name))
                lowest.append((min(values), name))
    figures["off_oxide"] = greatest(oxide) if oxide else None
    figures["off_low"] = least(lowest) if lowest else None
    return figures


def peaks(waves, npn, lv, path, start=None):
    """Junction peaks of every npn13G2 and the largest terminal voltage of every sg13_lv device,
    each as (value, device), from time start on (the whole record without it)."""
    time = column(waves, "time", path)
    first = 0 if start is None else next((i for i, t in enumerate(time) if t >= start), len(time))
    if first >= len(time):
        raise WaveformError(f"{path} ends before {start!r} s")

    def net(name):
        return column(waves, vector(name), path)[first:]

    vce, vcb, veb, vbc = [], [], [], []
    for name, (c, b, e) in npn:
        vc, vb, ve = net(c), net(b), net(e)
        vce.append((max(x - y for x, y in zip(vc, ve)), name))
        vcb.append((max(x - y for x, y in zip(vc, vb)), name))
        veb.append((max(x - y for x, y in zip(ve, vb)), name))
        vbc.append((max(y - x for x, y in zip(vc, vb)), name))
    stress = []
    for name, terminals in lv:
        nodes = [net(terminal) for terminal in terminals]
        for i in range(len(nodes)):
            for j in range(i + 1, len(nodes)):
                stress.append((max(abs(x - y) for x, y in zip(nodes[i], nodes[j])), name))
    return {"vce_peak": greatest(vce), "vcb_peak": greatest(vcb), "veb_peak": greatest(veb),
            "vbc_forward": greatest(vbc), "lv_stress": greatest(stress)}


def band(frequencies):
    """Reversals (c, c + 1 not falling) and the largest step, over codes in order."""
    steps = [frequencies[code] - frequencies[code + 1] for code in range(len(frequencies) - 1)]
    return sum(1 for step in steps if step <= 0), max(abs(step) for step in steps)


def summary(per_code):
    frequencies = [per_code[code]["f_ghz"] for code in range(CODES)]
    reversals, gap = band(frequencies)
    swing, swing_code = least([(per_code[c]["swing_mvpp"], c) for c in range(CODES)])
    lines = [
        ("f_low_ghz", min(frequencies)), ("f_high_ghz", max(frequencies)),
        ("reversals", reversals), ("gap_max_mhz", gap * 1e3),
        ("core_current_ma", greatest([(per_code[c]["core_ma"], c) for c in range(CODES)])[0]),
        ("buffer_current_ma", greatest([(per_code[c]["buffer_ma"], c) for c in range(CODES)])[0]),
        ("swing_mvpp", swing),
    ]
    moved, moved_code = greatest([(abs(per_code[c]["drift_mhz"]), c) for c in range(CODES)])
    lines.append(("drift_mhz", moved))
    notes = [f"tune: least swing at code {swing_code}", f"tune: largest drift at code {moved_code}"]
    for key in PEAKS:
        value, where = greatest([(per_code[c][key][0], (c, per_code[c][key][1])) for c in range(CODES)])
        lines.append((f"{key}_v", value))
        notes.append(f"tune: {key} at code {where[0]} on {where[1]}")
    off = [c for c in range(CODES) if per_code[c]["off_oxide"] is not None]
    value, where = greatest([(per_code[c]["off_oxide"][0], (c, per_code[c]["off_oxide"][1])) for c in off])
    lines.append(("off_oxide_v", value))
    notes.append(f"tune: off_oxide at code {where[0]} on {where[1]}")
    value, where = least([(per_code[c]["off_low"][0], (c, per_code[c]["off_low"][1])) for c in off])
    lines.append(("off_low_v", value))
    notes.append(f"tune: off_low at code {where[0]} on {where[1]}")
    for code in range(CODES):
        lines.append((f"f_code{code:02d}_ghz", frequencies[code]))
        lines.append((f"tail_code{code:02d}_ma", per_code[code]["tail_ma"]))
        lines.append((f"swing_code{code:02d}_mvpp", per_code[code]["swing_mvpp"]))
        lines.append((f"vce_code{code:02d}_v", per_code[code]["vce_peak"][0]))
        lines.append((f"lv_code{code:02d}_v", per_code[code]["lv_stress"][0]))
    return lines, notes


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        if not SCHEMATIC.exists():
            raise WaveformError(f"{SCHEMATIC} is missing: run `make` first")
        npn, lv = devices(SCHEMATIC.read_text())
        per_code, failed = {}, []
        for code in range(CODES):
            path = folder / f"tune_{code:04b}"
            if not path.exists():
                raise WaveformError(f"{path} is missing: the deck did not finish code {code}")
            try:
                per_code[code] = code_figures(read_waves(path), npn, lv, path,
                                              off_switches(code))
            except WaveformError as error:
                failed.append(f"code {code}: {error}")
        if failed:
            raise WaveformError("; ".join(failed))
        lines, notes = summary(per_code)
    except WaveformError as error:
        print(f"tune: error: {error}", file=sys.stderr)
        return 1
    emit(notes, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
