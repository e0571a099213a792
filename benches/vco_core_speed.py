"""Simulation cost of a vco_core netlist: its device count, and the seconds of one ngspice
thread per simulated ns of a transient with the tank's spiral at tt, code 15, en high.

    .venv/bin/python benches/vco_core_speed.py NETLIST [--ns 5]

NETLIST is a vco_core subcircuit, such as build/extracted/vco_core.spice from
`signoff extract signoff/vco.toml vco_core` or the schematic design/vco/vco_core.spice.
"""
import argparse
import re
import sys
import tempfile
from pathlib import Path

from elltank import spice, vco

TANK = [Path("build/tank/inductor3.spice"), Path("build/tank/spiral.extracted.spice")]
LIMITS = Path("signoff/vco.limits.toml")


def devices(path):
    """Instance lines of the vco_core subcircuit, by kind: devices (X) and parasitics (C, R)."""
    counts = {"devices": 0, "parasitic_c": 0, "parasitic_r": 0}
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "vco_core":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            counts["devices"] += 1
        elif inside and words[0][0] in "Cc":
            counts["parasitic_c"] += 1
        elif inside and words[0][0] in "Rr":
            counts["parasitic_r"] += 1
    if not counts["devices"]:
        raise SystemExit(f"{path} holds no vco_core subcircuit with devices")
    return counts


def deck(netlist, nanoseconds):
    _, corners = vco.read_limits(LIMITS)
    lines = [vco.corner_header(corners["tt"]),
             *(f".include {path.resolve()}" for path in TANK),
             f".include {Path(netlist).resolve()}",
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", f"Iref 0 iref {vco.IREF!r}"]
    lines += [f"Vb{k} b{k} 0 {{vdd}}" for k in range(4)]
    lines += ["Xcore la lb vdd 0 en iref b0 b1 b2 b3 outp outn vco_core",
              "Xl la vdd lb 0 spiral",
              f"Cp outp 0 {vco.CLOAD!r}", f"Cn outn 0 {vco.CLOAD!r}",
              # a 10 mV kick across the tank, let go at 10 ps
              "Ik la lb pwl(0 10u 10p 10u 11p 0)",
              ".control", f"tran 2p {nanoseconds}n", "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--ns", type=float, default=5.0)
    args = parser.parse_args(argv)
    if args.ns <= 0:
        raise SystemExit("--ns must be positive")
    counts = devices(args.netlist)
    with tempfile.TemporaryDirectory() as folder:
        text = spice.run_control(deck(args.netlist, args.ns), folder, "speed", spice.kit_osdi(),
                                 timeout=3600)
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise SystemExit("ngspice printed no analysis time")
    seconds = float(found[-1])
    for name, value in counts.items():
        print(f"{name} = {value}")
    print(f"analysis_s = {seconds:.2f}")
    print(f"s_per_ns = {seconds / args.ns:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
