"""Drain capacitance of one extracted MOS, finger by finger against its merged instance."""

import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

from elltank import join, rcmesh, spice

CORE = Path("build/extracted/vco_core.spice")
OUT = Path("build/fullrc/fingers")
FREQUENCY = 5e9


class FingerError(Exception):
    pass


def fingers_of(body, drain, gate, source):
    """The MOS fingers of the core between the drain and source nets with that gate, each
    turned so that its drain is on the drain net."""
    found = []
    for line in body:
        if line[0] not in "Xx":
            continue
        name, nets, model, values = join._instance(line)
        if model.lower() not in join.MOS_MODELS or len(nets) != 4:
            continue
        first, on_gate, second, _ = (rcmesh.net_of(node) for node in nets)
        if on_gate != gate or {first, second} != {drain, source}:
            continue
        values = {key.lower(): value for key, value in values.items()}
        if first != drain:
            for one, other in (("ad", "as"), ("pd", "ps")):
                values[one], values[other] = values.get(other, "0"), values.get(one, "0")
        found.append((model, values))
    if not found:
        raise FingerError(f"no MOS between {drain} and {source} with its gate on {gate}")
    return found


def instances(fingers, merged):
    """Instance lines on nodes d, g, s and 0: each finger on its own, or one merged instance
    with the widths, areas and perimeters summed and ng the count of fingers."""
    model = fingers[0][0]
    if not merged:
        return [f"XF{index} d g s 0 {model} w={values['w']} l={values['l']} ng=1 "
                f"ad={values.get('ad', '0')} as={values.get('as', '0')} "
                f"pd={values.get('pd', '0')} ps={values.get('ps', '0')}"
                for index, (_, values) in enumerate(fingers)]
    totals = {key: sum(join._number(values.get(key, "0")) for _, values in fingers)
              for key in ("w", "ad", "as", "pd", "ps")}
    return [f"XM d g s 0 {model} w={totals['w']:.6g} l={fingers[0][1]['l']} ng={len(fingers)} "
            f"ad={totals['ad']:.6g} as={totals['as']:.6g} pd={totals['pd']:.6g} "
            f"ps={totals['ps']:.6g}"]


def deck(lines, bias):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FingerError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        "* drain capacitance of a switch held off",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        "Vg g 0 0", f"Vd d 0 dc {bias} ac 1", f"Vs s 0 dc {bias}", *lines,
        ".control", f"ac lin 1 {FREQUENCY!r} {FREQUENCY!r}",
        f"let cdd = imag(-i(vd)) / (2 * pi * {FREQUENCY!r})", "print cdd", ".endc", ".end", ""])


def capacitance(fingers, merged, folder, bias):
    text = spice.run_control(deck(instances(fingers, merged), bias), folder, "fingers",
                             spice.kit_osdi())
    value = spice.printed(text, ["cdd"])["cdd"]
    if not (math.isfinite(value) and value > 0):
        raise FingerError(f"the drain capacitance came out at {value!r} F")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", type=Path, default=CORE)
    parser.add_argument("--drain", default="bd3")
    parser.add_argument("--gate", default="b3")
    parser.add_argument("--source", default="bs3")
    parser.add_argument("--bias", type=float, default=0.6, help="drain and source, V")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        _, body = join.read_subckt(args.core, "vco_core")
        fingers = fingers_of(body, args.drain, args.gate, args.source)
        found = {}
        for merged in (False, True):
            folder = args.out / ("merged" if merged else "fingers")
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            found[merged] = capacitance(fingers, merged, folder, args.bias)
    except (join.JoinError, FingerError, spice.SimulationError, OSError) as error:
        print(f"vco_fingers: {error}", file=sys.stderr)
        return 2
    print(f"{len(fingers)} fingers between {args.drain} and {args.source}, gate {args.gate} at 0 V, "
          f"drain and source at {args.bias:g} V, tt, {FREQUENCY / 1e9:g} GHz")
    print(f"each finger its own instance: {found[False] * 1e15:.1f} fF")
    print(f"one instance of ng={len(fingers)}: {found[True] * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
