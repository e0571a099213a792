"""vco's reduced netlist against its full RC netlist: frequency and swing per bank code."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from elltank import join, vco
from elltank.waveform import WaveformError, column, crossings, read_waves, whole_periods

REDUCED = Path("build/vco/vco.extracted.spice")
FULL = Path("build/vco/vco.fullrc.spice")
OUT = Path("build/fullrc")
TUNE_DECK = Path("benches/vco_tune.sp")
LIMITS = Path("signoff/vco.limits.toml")
CONFIG = Path("signoff/vco.toml")
CORNER = "slow_hot"
CODES = (0, 15)
JOBS = 4
TIMEOUT_S = 3600

# the tune deck's transient, and the end of its record that is measured
TRAN = "tran 2p 20n 14n 2p"
STOP = 20e-9
STEP = 2e-12
WINDOW = 6e-9
WAVES = "waves"

FREQUENCY_TOLERANCE = 2e6
SWING_TOLERANCE = 0.03

KIT = "ihp-sg13g2"
NETLISTS = ("reduced", "full")
FAULTS = re.compile(r"^.*(?:^\s*error|simulation\(s\) aborted|timestep too small| - ignored|"
                    r"not a valid|no such vector|can't find|could not find|unknown subckt|"
                    r"bail out).*$", re.I | re.M)


class CheckError(Exception):
    pass


@dataclass
class Measure:
    """One run: frequency (Hz) and differential peak-to-peak swing (V) of outp - outn, and
    the wall seconds per simulated ns."""
    frequency: float
    swing: float
    seconds_per_ns: float


@dataclass
class Row:
    code: int
    reduced: Measure
    full: Measure
    swing_limit: float

    @property
    def frequency_difference(self):
        """Reduced minus full, Hz."""
        return self.reduced.frequency - self.full.frequency

    @property
    def swing_difference(self):
        """Reduced minus full, V."""
        return self.reduced.swing - self.full.swing

    @property
    def swing_difference_pct(self):
        return 100 * self.swing_difference / self.full.swing

    @property
    def swing_margin(self):
        """The reduced swing above the swing row's limit, V."""
        return self.reduced.swing - self.swing_limit

    @property
    def frequency_passes(self):
        return abs(self.frequency_difference) <= FREQUENCY_TOLERANCE

    @property
    def swing_passes(self):
        # the full swing must also clear the limit by half the reduced swing's margin
        return (abs(self.swing_difference_pct) <= 100 * SWING_TOLERANCE
                and abs(self.swing_difference) <= self.swing_margin / 2)


@dataclass
class Comparison:
    rows: list
    worst_frequency: Row
    worst_swing: Row

    @property
    def passes(self):
        return all(row.frequency_passes and row.swing_passes for row in self.rows)


# comparison
def compare(reduced, full, swing_limit):
    """Rows by code from two {code: Measure}, and the code of the largest frequency and swing
    differences; ties go to the lower code."""
    if not reduced or set(reduced) != set(full):
        raise CheckError(f"codes {sorted(reduced)} of the reduced netlist and {sorted(full)} "
                         "of the full netlist differ")
    for label, measures in (("reduced", reduced), ("full", full)):
        for code, measure in measures.items():
            for name in ("frequency", "swing", "seconds_per_ns"):
                value = getattr(measure, name)
                if not (math.isfinite(value) and value > 0):
                    raise CheckError(f"code {code} on the {label} netlist: {name} is {value!r}")
    rows = [Row(code, reduced[code], full[code], swing_limit) for code in sorted(reduced)]
    worst_frequency = max(rows, key=lambda row: abs(row.frequency_difference))
    worst_swing = max(rows, key=lambda row: abs(row.swing_difference_pct))
    return Comparison(rows, worst_frequency, worst_swing)


def verdict(passes):
    return "PASS" if passes else "MISS"


def table(comparison, corner):
    lines = [f"{corner}: reduced against full RC, tolerances {FREQUENCY_TOLERANCE / 1e6:g} MHz "
             f"and {100 * SWING_TOLERANCE:g} % with half the swing row's margin",
             f"{'code':>4} {'f red GHz':>10} {'f full GHz':>10} {'df MHz':>8} "
             f"{'sw red mV':>9} {'sw full mV':>10} {'dsw mV':>7} {'dsw %':>6} {'margin/2':>8} "
             f"{'s/ns red':>8} {'s/ns full':>9} {'f':>4} {'swing':>5}"]
    for row in comparison.rows:
        lines.append(
            f"{row.code:4d} {row.reduced.frequency / 1e9:10.5f} {row.full.frequency / 1e9:10.5f} "
            f"{row.frequency_difference / 1e6:+8.2f} {row.reduced.swing * 1e3:9.1f} "
            f"{row.full.swing * 1e3:10.1f} {row.swing_difference * 1e3:+7.1f} "
            f"{row.swing_difference_pct:+6.2f} {row.swing_margin / 2 * 1e3:8.1f} "
            f"{row.reduced.seconds_per_ns:8.2f} {row.full.seconds_per_ns:9.2f} "
            f"{verdict(row.frequency_passes):>4} {verdict(row.swing_passes):>5}")
    frequency, swing = comparison.worst_frequency, comparison.worst_swing
    lines.append(f"largest df {frequency.frequency_difference / 1e6:+.2f} MHz at code "
                 f"{frequency.code}, largest dswing {swing.swing_difference_pct:+.2f} % at code "
                 f"{swing.code}")
    lines.append(f"fullrc {verdict(comparison.passes)}")
    return "\n".join(lines)


# measures
def measure(path, seconds):
    """Frequency over whole periods and peak-to-peak swing of v(outp) - v(outn) over the last
    WINDOW of one run's record."""
    waves = read_waves(path)
    time_axis = column(waves, "time", path)
    if time_axis[-1] < STOP - STEP / 2:
        raise WaveformError(f"{path} ends at {time_axis[-1] * 1e9:.3f} ns, before "
                            f"{STOP * 1e9:g} ns")
    start = time_axis[-1] - WINDOW
    if time_axis[0] > start + STEP / 2:
        raise WaveformError(f"{path} begins at {time_axis[0] * 1e9:.3f} ns, inside the last "
                            f"{WINDOW * 1e9:g} ns")
    first = next(index for index, t in enumerate(time_axis) if t >= start - STEP / 2)
    time_axis = time_axis[first:]
    difference = [p - n for p, n in zip(column(waves, "v(outp)", path)[first:],
                                        column(waves, "v(outn)", path)[first:])]
    found = crossings(time_axis, difference)
    if len(found) < 3:
        raise WaveformError(f"{path}: no oscillation, {len(found)} zero crossings of "
                            "v(outp) - v(outn)")
    swing = max(difference) - min(difference)
    return Measure(whole_periods(found), swing, seconds / (STOP * 1e9))


# inputs
def check_netlist(path, source):
    """A vco subcircuit whose tank nets la and lb carry the tune deck's kick; source is the
    command that writes it."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing: {source} writes it")
    try:
        _, body = join.read_subckt(path, "vco")
    except join.JoinError as error:
        raise CheckError(str(error)) from None
    nodes = {word for line in body for word in line.split()[1:] if "=" not in word}
    missing = [net for net in ("la", "lb") if net not in nodes]
    if missing:
        raise CheckError(f"{path}: vco has no node {' or '.join(missing)} for the kick")
    # ngspice stops at the second instance of a name
    names = Counter(line.split()[0].lower() for line in body)
    repeated = sorted(name for name, count in names.items() if count > 1)
    if repeated:
        raise CheckError(f"{path}: {len(repeated)} instance names are used more than once, "
                         f"{', '.join(repeated[:3])} among them")
    return path


def tune_circuit(text, code):
    """The circuit lines of the tune deck at one code: its instance, sources, loads and kick.

    Its .save probes devices by their schematic names, which the full RC netlist does not
    hold, so it is left out."""
    lines, bits, kick = [], False, False
    body, _, control = text.partition("\n.control")
    if not re.search(rf"^\s*{re.escape(TRAN)}\s*$", control, re.M):
        raise CheckError(f"{TUNE_DECK} does not run `{TRAN}`")
    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".save", ".end"):
            continue
        if words[0].lower() == ".param" and all(word.startswith("bit") for word in words[1:]):
            line = ".param " + " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(4))
            bits = True
        kick |= words[0].lower() == ".ic" and "v(xdut.la)" in line and "v(xdut.lb)" in line
        lines.append(line)
    if not bits or not kick:
        raise CheckError(f"{TUNE_DECK} has no .param of the bank bits or no .ic on "
                         "v(xdut.la) and v(xdut.lb)")
    return lines


def spice_includes(config):
    try:
        data = tomllib.loads(Path(config).read_text())
        paths = [Path(path) for path in data["spice"]["include"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"{config}: no [spice] include ({error})") from None
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise CheckError(f"{', '.join(missing)} is missing: run `make` first")
    return paths


def deck(netlist, header, includes, circuit, label, code):
    lines = [f"* vco {label} netlist, bank code {code}", header,
             f".param cload={vco.CLOAD!r}",
             *(f".include {path.resolve()}" for path in includes),
             f".include {Path(netlist).resolve()}",
             *circuit,
             ".control", "set wr_singlescale", "set wr_vecnames", TRAN, "linearize",
             f"wrdata {WAVES} v(outp) v(outn) v(xdut.la) v(xdut.lb)", ".endc", ".end", ""]
    return "\n".join(lines)


# runs
def kit_init():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    return path


def run(text, folder, init, timeout=TIMEOUT_S):
    """Run one deck in its own folder on one ngspice thread; returns its wall seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WAVES).unlink(missing_ok=True)
    shutil.copyfile(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    (folder / "run.sp").write_text(text)
    log = folder / "run.log"
    # the kit's .spiceinit finds its OSDI models through PDK
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{folder}: ngspice ran past {timeout} s") from None
    except OSError as error:
        raise CheckError(f"{folder}: cannot run ngspice: {error}") from None
    seconds = time.monotonic() - start
    faults = [match.group(0).strip() for match in FAULTS.finditer(log.read_text(errors="replace"))]
    if result.returncode or faults:
        raise CheckError(f"{folder}: ngspice failed (exit {result.returncode}): "
                         + ("; ".join(faults[:5]) or f"see {log}"))
    return seconds


def run_measure(text, folder, init):
    seconds = run(text, folder, init)
    try:
        return measure(Path(folder) / WAVES, seconds)
    except WaveformError as error:
        raise CheckError(str(error)) from None


def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Run the tune deck on vco's reduced and full RC netlists at one corner and "
                    "compare frequency and swing per code. Run in the project's root. Exits 1 "
                    "when a difference misses and 2 when a run or an input fails.")
    parser.add_argument("reduced", nargs="?", type=Path, default=REDUCED,
                        help="vco's joined netlist from `elltank vco-join`")
    parser.add_argument("full", nargs="?", type=Path, default=FULL,
                        help="the same from `elltank vco-join --full-rc --out FILE`")
    parser.add_argument("--corner", default=CORNER, help="a corner of the limits file")
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES), help="bank codes")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs at once, one thread each")
    args = parser.parse_args(argv)
    if any(not 0 <= code <= 15 for code in args.codes):
        parser.error("bank codes lie between 0 and 15")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    return args


def main(argv):
    args = arguments(argv)
    codes = sorted(set(args.codes))
    try:
        netlists = {"reduced": check_netlist(args.reduced, "`make`"),
                    "full": check_netlist(args.full, "`elltank vco-join --full-rc --out FILE`")}
        limits, corners = vco.read_limits(LIMITS)
        if args.corner not in corners:
            raise CheckError(f"{LIMITS} has no corner {args.corner}")
        header = vco.corner_header(corners[args.corner])
        includes = spice_includes(CONFIG)
        tune = TUNE_DECK.read_text()
        init = kit_init()
        decks = {(label, code): deck(netlists[label], header, includes, tune_circuit(tune, code),
                                     label, code)
                 for label in NETLISTS for code in codes}
    except (CheckError, vco.SizingError, OSError) as error:
        print(f"fullrc: error: {error}", file=sys.stderr)
        return 2

    found, failed = {label: {} for label in NETLISTS}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {key: pool.submit(run_measure, text,
                                    args.out / args.corner / f"{key[0]}_code{key[1]:02d}", init)
                   for key, text in decks.items()}
        for (label, code), future in futures.items():
            try:
                found[label][code] = future.result()
            except (CheckError, OSError) as error:
                failed.append(f"code {code} on the {label} netlist: {error}")
    if failed:
        for line in failed:
            print(f"fullrc: error: {line}", file=sys.stderr)
        return 2
    try:
        # the swing row is in mV
        comparison = compare(found["reduced"], found["full"], limits["swing"] / 1e3)
    except CheckError as error:
        print(f"fullrc: error: {error}", file=sys.stderr)
        return 2
    print(f"reduced {netlists['reduced']}, full {netlists['full']}")
    print(table(comparison, args.corner))
    return 0 if comparison.passes else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
