"""Start-up of the VCO from the waveforms that benches/vco_startup.sp writes per code.

t_osc runs from the 50% point of en to the end of the first cycle of v(outp) - v(outn) whose
peak-to-peak reaches 400 mV. A code that never gets there gives no value, so the row misses.
The junction and lv peaks, the settling of the tail's bias and the supply current are taken
from the 50% point of en to the end of the record. settle_ns runs from the 50% point of en until
the frequency stays within half a code step of the same code run with en high from the
settled operating point, and every cycle swings 400 mVpp. The tail's bias is read as the current of
XMG2, the diode-connected tail unit on the tail gates, since the tail's own current also moves
with the tail node as the swing grows."""

import os
import sys
from pathlib import Path

from elltank.settling import code_step, mean_frequency, settle_time
from elltank.waveform import (RISING, WaveformError, column, crossings, emit, greatest, mean,
                              read_waves)

from vco_tune import PEAKS, SCHEMATIC, TAIL, devices, peaks

THRESHOLD = 0.4
CODES = {"0": 0, "1": 15}
RISE = 0.9
HOLD_FROM = 3e-9
SMOOTHING = 0.5e-9
FINAL = 2e-9
SUPPLY_WINDOW = 10e-9
BIAS = "@n.xdut.xcore.xmg2.nsg13_lv_nmos[ids]"
# stretches of the record for the datasheet's table of the start
STRETCHES = ((0, 3), (3, 5), (5, 10), (10, 20), (20, 30), (30, 40))


def midpoint(time, enable):
    """The 50% point of the first rise of en."""
    found = crossings(time, enable, (min(enable) + max(enable)) / 2, RISING)
    if not found or max(enable) - min(enable) < 0.5:
        raise WaveformError("en does not rise")
    return found[0]


def first_cycle(time, diff, threshold=THRESHOLD):
    """End of the first cycle, between rising zero crossings, whose peak-to-peak reaches
    threshold; None when no cycle does."""
    edges = crossings(time, diff, direction=RISING)
    index = 0
    for start, end in zip(edges, edges[1:]):
        while index < len(time) and time[index] < start:
            index += 1
        stop = index
        while stop < len(time) and time[stop] <= end:
            stop += 1
        window = diff[index:stop]
        if window and max(window) - min(window) >= threshold:
            return end
    return None


def trailing_mean(time, values, span=SMOOTHING):
    """Mean of values over the span before each sample, which takes out the ripple of the
    oscillation from the tail current."""
    out, total, first = [], 0.0, 0
    for index, value in enumerate(values):
        total += value
        while time[index] - time[first] > span:
            total -= values[first]
            first += 1
        out.append(total / (index - first + 1))
    return out


def settling(time, current, start):
    """Time from start until a current first reaches RISE of its final value, and its largest
    relative error from HOLD_FROM after start on, both on the trailing mean. The final value is
    the mean of the last FINAL of the record."""
    if time[-1] - start < HOLD_FROM + FINAL:
        raise WaveformError(f"the record ends {(time[-1] - start) * 1e9:.1f} ns after en")
    final = mean([i for t, i in zip(time, current) if t >= time[-1] - FINAL])
    if not final > 0:
        raise WaveformError(f"the bias current settles at {final!r} A")
    smooth = trailing_mean(time, current)
    rise = next((t - start for t, i in zip(time, smooth) if t >= start and i >= RISE * final), None)
    error = max(abs(i / final - 1) for t, i in zip(time, smooth) if t >= start + HOLD_FROM)
    return rise, error, final


def supply(time, current, start):
    """Peak of the supply current's trailing mean after start, and its mean over the
    SUPPLY_WINDOW after start."""
    smooth = trailing_mean(time, current)
    drawn = [(t, -i) for t, i in zip(time, smooth) if t >= start]
    early = [-i for t, i in zip(time, current) if start <= t <= start + SUPPLY_WINDOW]
    if time[-1] < start + SUPPLY_WINDOW or not early:
        raise WaveformError("the record ends before the supply window")
    return max(i for _, i in drawn), mean(early)


def settled(folder):
    """The frequency of codes 0 and 15 run with en high from the settled operating point, and
    half the local code step at each; a code that does not oscillate so gives None for both,
    since the step needs the two."""
    found = {}
    for bit, code in CODES.items():
        path = folder / f"settled_{bit}"
        if not path.exists():
            raise WaveformError(f"{path} is missing: the deck did not finish code {code} with en high")
        waves = read_waves(path)
        time = column(waves, "time", path)
        diff = [p - n for p, n in zip(column(waves, "v(outp)", path), column(waves, "v(outn)", path))]
        edges = crossings(time, diff)
        found[code] = mean_frequency(edges, time[0], time[-1]) if len(edges) > 2 else None
    if None in found.values():
        return {code: None for code in found}
    return {0: (found[0], code_step(15, found[15], 0, found[0]) / 2),
            15: (found[15], code_step(0, found[0], 15, found[15]) / 2)}


def code_figures(waves, path, npn=None, lv=None, reference=None):
    time = column(waves, "time", path)
    enable = midpoint(time, column(waves, "v(en)", path))
    diff = [p - n for p, n in zip(column(waves, "v(outp)", path), column(waves, "v(outn)", path))]
    end = first_cycle(time, diff)
    late = [d for t, d in zip(time, diff) if t > time[-1] - 1e-9]
    figures = {"t_osc": None if end is None else end - enable, "last_pp": max(late) - min(late),
               "enable": enable}
    figures["settle"] = None if reference is None else settle_time(time, diff, enable, *reference)
    if npn is None:
        return figures

    tail = [sum(values) for values in zip(*(column(waves, name, path) for name in TAIL))]
    figures["rise"], figures["error"], _ = settling(time, column(waves, BIAS, path), enable)
    figures["tail"] = mean([i for t, i in zip(time, tail) if t >= time[-1] - FINAL])
    figures["supply_peak"], figures["supply_mean"] = supply(time, column(waves, "i(vdd)", path), enable)
    figures.update(peaks(waves, npn, lv, path, start=enable))
    figures["timeline"] = timeline(time, diff, tail, waves, npn, lv, path, enable)
    return figures


def timeline(time, diff, tail, waves, npn, lv, path, enable):
    """Per stretch after en: the tail current's range, the tail gate's peak, the swing at the
    buffer, and the junction and lv peaks."""
    rows = []
    smooth = trailing_mean(time, tail)
    gate = column(waves, "v(xdut.xcore.ng)", path)
    for low, high in STRETCHES:
        picked = [i for i, t in enumerate(time) if enable + low * 1e-9 <= t < enable + high * 1e-9]
        if not picked:
            raise WaveformError(f"{path} holds nothing from {low} to {high} ns after en")
        part = {name: [values[i] for i in picked] for name, values in waves.items()}
        found = peaks(part, npn, lv, path)
        rows.append(dict(low=low, high=high, tail_low=min(smooth[i] for i in picked),
                         tail_high=max(smooth[i] for i in picked), gate=max(gate[i] for i in picked),
                         swing=max(diff[i] for i in picked) - min(diff[i] for i in picked),
                         **{key: found[key][0] for key in PEAKS}))
    return rows


def timeline_notes(code, rows):
    notes = [f"startup: code {code} after en: ns, tail mA, ng V, swing mVpp, "
             + ", ".join(f"{key} V" for key in PEAKS)]
    for row in rows:
        notes.append(f"startup: code {code} {row['low']:>2}-{row['high']:<2} "
                     f"{row['tail_low'] * 1e3:.3f}-{row['tail_high'] * 1e3:.3f} {row['gate']:.3f} "
                     f"{row['swing'] * 1e3:.0f} " + " ".join(f"{row[key]:.3f}" for key in PEAKS))
    return notes


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    lines, notes = [], []
    try:
        if not SCHEMATIC.exists():
            raise WaveformError(f"{SCHEMATIC} is missing: run `make` first")
        npn, lv = devices(SCHEMATIC.read_text())
        references = settled(folder)
        figures = {}
        for bit, code in CODES.items():
            path = folder / f"startup_{bit}"
            if not path.exists():
                raise WaveformError(f"{path} is missing: the deck did not finish code {code}")
            figures[code] = code_figures(read_waves(path), path, npn, lv, references[code])
    except WaveformError as error:
        print(f"startup: error: {error}", file=sys.stderr)
        return 1
    for code, found in figures.items():
        if found["t_osc"] is None:
            notes.append(f"startup: code {code} never reached {THRESHOLD * 1e3:.0f} mVpp "
                         f"(last ns {found['last_pp'] * 1e3:.0f} mVpp)")
        else:
            lines.append((f"t_osc_code{code:02d}_ns", found["t_osc"] * 1e9))
        if references[code] is None:
            notes.append(f"startup: code {code} has no settling time, since a code does not "
                         f"oscillate with en high")
        elif found["settle"] is None:
            notes.append(f"startup: code {code} never settles within half a code step of "
                         f"{references[code][0] / 1e9:.4f} GHz")
        else:
            lines.append((f"settle_code{code:02d}_ns", found["settle"] * 1e9))
        if found["rise"] is None:
            notes.append(f"startup: the tail's bias at code {code} never reaches "
                         f"{RISE * 100:.0f} % of its final value")
        else:
            lines.append((f"bias_rise_code{code:02d}_ns", found["rise"] * 1e9))
        lines += [(f"bias_error_code{code:02d}_pct", found["error"] * 100),
                  (f"tail_final_code{code:02d}_ma", found["tail"] * 1e3),
                  (f"supply_peak_code{code:02d}_ma", found["supply_peak"] * 1e3),
                  (f"supply_mean_code{code:02d}_ma", found["supply_mean"] * 1e3)]
        lines += [(f"{key}_code{code:02d}_v", found[key][0]) for key in PEAKS]
        notes += [f"startup: {key} at code {code} on {found[key][1]}" for key in PEAKS]
        notes += timeline_notes(code, found["timeline"])
    if all(found["t_osc"] is not None for found in figures.values()):
        lines.append(("t_osc_ns", max(found["t_osc"] for found in figures.values()) * 1e9))
    if all(found["settle"] is not None for found in figures.values()):
        lines.append(("settle_ns", max(found["settle"] for found in figures.values()) * 1e9))
    if all(found["rise"] is not None for found in figures.values()):
        lines.append(("bias_rise_ns", max(found["rise"] for found in figures.values()) * 1e9))
    lines.append(("bias_error_pct", max(found["error"] for found in figures.values()) * 100))
    lines.append(("supply_peak_ma", max(found["supply_peak"] for found in figures.values()) * 1e3))
    lines.append(("supply_mean_10ns_ma", max(found["supply_mean"] for found in figures.values()) * 1e3))
    for key in PEAKS:
        lines.append((f"{key}_v", greatest([(found[key][0], code) for code, found in figures.items()])[0]))
    emit(notes, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
