"""Command line of elltank."""

import argparse
import math
import os
import shlex
import sys
from pathlib import Path

import numpy as np

from . import join, plot, rcmesh, section, spiral, stamp, table2, tank, twoport, vco
from .stack import SUBSTRATE_OHM_CM, StackError, read as read_stack
from .spice import SimulationError

FREQS = "0.5,1,2,5.2,10,12"
SWEEP = (0.1, 100.0, 401)
ERRORS = (StackError, spiral.GeometryError, twoport.TwoPortError, SimulationError,
          vco.SizingError, plot.PlotError, section.MeshError, join.JoinError)


class Parser(argparse.ArgumentParser):
    """Every refusal, the parser's own included, reads `elltank: error: ...` with status 2."""

    def error(self, message):
        self.exit(2, f"elltank: error: {message} (see {self.prog} --help)\n")


class Help(argparse.HelpFormatter):
    """Shows the default of every option that has one."""

    def _get_help_string(self, action):
        text = action.help or ""
        if action.default not in (None, argparse.SUPPRESS) and action.option_strings \
                and "%(default)" not in text and action.nargs != 0:
            text += " (default: %(default)s)"
        return text


# option values
def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def positive(text):
    value = _number(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} must be positive")
    return value


def not_negative(text):
    value = _number(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} must not be negative")
    return value


def whole(text):
    value = _number(text)
    if value != int(value) or value < 1:
        raise argparse.ArgumentTypeError(f"{text} must be a positive whole number")
    return int(value)


def ghz(text):
    return positive(text) * 1e9


def ghz_list(text):
    items = [item for item in text.split(",") if item.strip()]
    if not items:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of GHz")
    return [ghz(item) for item in items]


def canonical(command, options):
    """The command with its non-default values in one spelling, and no paths."""
    words = [f"elltank {command}"]
    for option, value, default in options:
        if value != default:
            shown = value if isinstance(value, (list, tuple)) else [value]
            words.append(" ".join([option, *(f"{item:g}" for item in shown)]))
    return f"written by `{' '.join(words)}`"


# layer stack, geometry and metals
def _stack(args):
    return read_stack(args.stack, args.substrate, args.substrate_um or math.inf)


def _layers(args):
    return spiral.Layers(args.winding, args.underpass)


def _geometry(args, stack, layers):
    """The spiral to analyse and a line saying how it was found, or None for the cell."""
    cell, _ = tank.read_params(args.params)
    if args.inner is not None and args.outer is not None:
        raise spiral.GeometryError("give the inner diameter or the outer size, not both")
    turns = cell.turns if args.turns is None else args.turns
    width = cell.width if args.width is None else args.width
    spacing = cell.spacing if args.spacing is None else args.spacing
    shape = args.shape or cell.shape

    if args.target_nh is not None and (args.inner is not None or args.outer is not None):
        raise spiral.GeometryError("--target-nh sizes the inner diameter, so it takes no "
                                   "--inner or --outer")
    if args.outer is not None:
        return spiral.Geometry.from_outer(args.outer, turns, width, spacing, shape), None
    if args.inner is not None:
        return spiral.Geometry(turns, width, spacing, args.inner, shape), None
    if all(value is None for value in (args.turns, args.width, args.spacing, args.shape,
                                       args.target_nh)):
        return cell, None

    target = (tank.read_target(args.params)[0] if args.target_nh is None
              else args.target_nh * 1e-9)
    g = tank.size(stack, target, args.at, turns, width, spacing, shape, layers=layers)
    return g, (f"inner diameter sized to {g.inner:g} um for Ld {target * 1e9:g} nH at "
               f"{args.at / 1e9:g} GHz (typical corner), as no --inner or --outer was given")


def _metals(args, stack, layers):
    used = {layers.winding, layers.underpass}
    for option, value, name in (("--rs-tm2", args.rs_tm2, "TopMetal2"),
                                ("--rs-tm1", args.rs_tm1, "TopMetal1")):
        if value is not None and name not in used:
            raise spiral.GeometryError(f"{option} sets {name}, which is neither the winding nor "
                                       "the underpass")
    others = sorted(used - set(spiral.LAYER_SHEETS))
    if others and args.corner != "tt":
        raise spiral.GeometryError(
            f"the kit gives {args.corner} sheet resistances for "
            f"{' and '.join(spiral.LAYER_SHEETS)} only, so {' and '.join(others)} can be "
            "modelled at tt alone, with the stack file's RPSQ")

    corner = tank.corner_metals(stack)[args.corner]
    return spiral.Metals(corner.rs_tm2 if args.rs_tm2 is None else args.rs_tm2,
                         corner.rs_tm1 if args.rs_tm1 is None else args.rs_tm1,
                         corner.temp if args.temp is None else args.temp)


def tank_chart(args):
    """The figure of `elltank tank --plot`, the same spiral at every corner."""
    stack, layers = _stack(args), _layers(args)
    g, _ = _geometry(args, stack, layers)
    return plot.tank_chart(g, layers, stack, args.at)


def _write_plot(chart, args):
    plot.write(chart, args.plot, args.command_line)
    print(f"wrote {args.plot}")


def _writable(path, suffix, what):
    path = Path(path)
    if path.suffix.lower() != suffix:
        raise twoport.TwoPortError(f"{path}: {what} is written with a name ending in {suffix}")
    if not path.parent.is_dir():
        raise twoport.TwoPortError(f"cannot write {path}: there is no folder {path.parent}")


def _sweep(args):
    start, stop, points = args.sweep
    if not stop > start:
        raise twoport.TwoPortError(f"--sweep {start:g} {stop:g}: the stop must lie above the start")
    if points != int(points) or points < 2:
        raise twoport.TwoPortError(f"--sweep needs a whole number of at least 2 points, "
                                   f"not {points:g}")
    return np.geomspace(start * 1e9, stop * 1e9, int(points))


def _given(args, options):
    """The options of the list that the command line set to other than their defaults."""
    given = []
    for option in options:
        name = option.lstrip("-").replace("-", "_")
        if getattr(args, name) != args.defaults.get(name):
            given.append(option)
    return given


def cmd_tank(args):
    if args.plot:
        given = _given(args, ("--s2p-in", "--rs-tm2", "--rs-tm1", "--temp"))
        if given:
            raise plot.PlotError(f"--plot draws the model at the three corners, so it takes "
                                 f"no {', '.join(given)}")
        plot.check(args.plot)
    freqs = twoport.frequencies(args.freq)
    points = np.union1d(freqs, [args.at])
    if args.s2p_out:
        _writable(args.s2p_out, ".s2p", "a two-port Touchstone file")
        sweep = _sweep(args)

    if args.s2p_in:
        given = _given(args, ("--shape", "--turns", "--width", "--spacing", "--inner", "--outer",
                              "--target-nh", "--stack", "--winding", "--underpass",
                              "--substrate", "--substrate-um", "--corner", "--rs-tm2",
                              "--rs-tm1", "--temp", "--s2p-out"))
        if given:
            raise twoport.TwoPortError(f"--s2p-in analyses the file as it is, so it takes no "
                                       f"{', '.join(given)}")
        data = twoport.read_touchstone(args.s2p_in)
        data.at(points)
        twoport.check_inductive(points, twoport.data_resonance(data))
        text = twoport.report(data, freqs, args.at, twoport.data_landmarks(data))
        print(f"{args.s2p_in}: {data.freq.size} points, {data.freq[0] / 1e9:g} to "
              f"{data.freq[-1] / 1e9:g} GHz")
        print(text)
        return 0

    stack, layers = _stack(args), _layers(args)
    metals = _metals(args, stack, layers)
    if args.plot and set(spiral.LAYER_SHEETS) != {layers.winding, layers.underpass}:
        raise plot.PlotError(f"--plot draws the three corners, which the kit gives for "
                             f"{' and '.join(spiral.LAYER_SHEETS)} only")
    g, sized = _geometry(args, stack, layers)
    model = spiral.layered_model(g, layers, stack, metals, args.at)
    twoport.check_inductive(points, twoport.series_resonance(model))
    text = twoport.report(twoport.TwoPort.from_model(model, points), freqs, args.at,
                          twoport.model_landmarks(model))

    if sized:
        print(sized)
    if g.shape != "octagon":
        print(f"{g.shape} is the model's own shape; inductor3 draws octagons only")
    sheet_winding = layers.sheet(layers.winding, metals, stack)
    sheet_underpass = layers.sheet(layers.underpass, metals, stack)
    print(f"{g.shape}, {g.turns} turns, w {g.width:g} um, s {g.spacing:g} um, d {g.inner:g} um, "
          f"outer {g.outer:.2f} um; {layers.winding} over {layers.underpass}; "
          f"{stack.substrate_ohm_cm:g} ohm cm; {layers.winding} {sheet_winding:.4g}, "
          f"{layers.underpass} {sheet_underpass:.4g} ohm/sq at {metals.temp:g} C")
    print(f"L {model.l * 1e9:.4f} nH at DC, r {model.r_dc:.3f} ohm at DC and {model.r:.3f} ohm "
          f"at {args.at / 1e9:g} GHz, Cs {model.cs * 1e15:.2f} fF, Cox {model.cox * 1e15:.2f} fF, "
          f"Rsi {model.rsi:.0f} ohm, Csi {model.csi * 1e15:.2f} fF per port")
    print(text)
    if args.s2p_out:
        written = twoport.TwoPort.from_model(model, sweep)
        twoport.write_touchstone(args.s2p_out, written, f"written by `elltank tank` for "
                                 f"{g.shape} {g.turns} turns w {g.width:g} s {g.spacing:g} "
                                 f"d {g.inner:g} um")
        print(f"wrote {args.s2p_out}")
    if args.plot:
        _write_plot(plot.tank_chart(g, layers, stack, args.at), args)
    return 0


def cmd_tank_size(args):
    stack = _stack(args)
    header = canonical("tank-size", [
        ("--target-nh", args.target_nh, tank.TARGET_L * 1e9), ("--turns", args.turns, 2),
        ("--width", args.width, 8.0), ("--spacing", args.spacing, 2.1),
        ("--freq", args.freq / 1e9, tank.TARGET_FREQ / 1e9),
        ("--substrate", args.substrate, SUBSTRATE_OHM_CM),
        ("--substrate-um", args.substrate_um, None)])
    g = tank.write_design(args.out, stamp(header), stack, args.target_nh * 1e-9, args.freq,
                          turns=args.turns, width=args.width, spacing=args.spacing)
    print(f"inner diameter {g.inner:g} um, outer {g.outer:.2f} um, keep-out {g.footprint:.2f} um")
    print(f"{'corner':10} {'L nH':>7} {'Ld@f nH':>8} {'r_dc':>6} {'r@f':>6} {'Qse':>6} {'Qd':>6}")
    for row in tank.corner_table(g, stack, args.freq):
        print(f"{row['corner']:10} {row['l_nh']:7.4f} {row['l_diff_nh']:8.4f} {row['r_dc']:6.3f} "
              f"{row['r']:6.3f} {row['q_se']:6.2f} {row['q_diff']:6.2f}")
    return 0


def cmd_tank_views(args):
    stack = _stack(args)
    written = tank.write_views(args.params, args.out, stamp("written from the tank parameters"),
                               stack)
    for path in written.values():
        print(path)
    return 0


def cmd_vco_join(args):
    ports = join.read_subckt(args.schematic, "vco")[0]
    kept = rcmesh.ALL_NETS if args.full_rc else rcmesh.EVERY_NET if args.every_net \
        else join.KEPT_NETS
    option = " --full-rc" if args.full_rc else " --every-net" if args.every_net else ""
    command = f"`elltank vco-join{option}`"
    text, before, after = join.join(args.core, args.spiral, args.feeds, _stack(args), ports,
                                    stamp(f"joined by {command}"), args.core_schematic, kept)
    try:
        Path(args.out).write_text(text)
    except OSError as error:
        raise join.JoinError(f"cannot write {args.out}: {error.strerror}") from None
    print(f"{args.out}: vco_core's {before} devices merged to {after}")
    return 0


def cmd_vco_parasitics(args):
    feed, _ = join.read_feeds(args.feeds)
    loop, _, _ = spiral.feed_lines(feed, _stack(args))
    wiring = join.tank_wiring(args.core)
    across, ground = join.bank_wiring(args.core)
    sides = rcmesh.series_resistance(join.read_subckt(args.core, "vco_core")[1])
    print(f"--feed-ph {loop * 1e12:.1f} --wiring-ff {wiring * 1e15:.1f} "
          f"--bank-ff {across * 1e15:.2f} {ground * 1e15:.2f} "
          f"--series-mohm {sides['a'].total * 1e3:.1f} {sides['b'].total * 1e3:.1f}")
    return 0


def cmd_table2(args):
    if args.plot:
        plot.check(args.plot)
    comparison = table2.comparison()
    print(f"{'excitation':14} {'C1 fF':>6} {'C2 fF':>6} {'R1 ohm':>7} {'peak Q':>7} "
          f"{'at GHz':>7}  paper")
    for name, (fit, freq, q) in comparison.items():
        print(f"{name:14} {fit.c1 * 1e15:6.0f} {fit.c2 * 1e15:6.0f} {fit.r1:7.0f} {q:7.2f} "
              f"{freq / 1e9:7.2f}  {fit.paper}")
    if args.plot:
        _write_plot(plot.table2_chart(comparison), args)
    return 0


def cmd_vco_size(args):
    low, high = args.span
    if not high > low:
        raise vco.SizingError(f"--span {low:g} {high:g}: the high end must lie above the low end")
    header = canonical("vco-size", [("--iref", args.iref, vco.IREF),
                                    ("--span", list(args.span), [vco.SPAN[0] / 1e9,
                                                                 vco.SPAN[1] / 1e9]),
                                    ("--feed-ph", args.feed_ph, 0.0),
                                    ("--wiring-ff", args.wiring_ff, 0.0),
                                    ("--bank-ff", list(args.bank_ff), [0.0, 0.0]),
                                    ("--series-mohm", list(args.series_mohm), [0.0, 0.0])])
    p, (table, settle, push), misses, limits, runs = vco.size(args.limits, args.tank, args.work,
                                                              args.iref, (low * 1e9, high * 1e9),
                                                              feed=args.feed_ph * 1e-12,
                                                              wiring=args.wiring_ff * 1e-15,
                                                              bank=tuple(value * 1e-15 for value
                                                                         in args.bank_ff),
                                                              series=tuple(value * 1e-3 for value
                                                                           in args.series_mohm))
    print(f"pair Nx {p.pair_nx}, tail units {list(p.tail_units)} of {p.iref * 1e6:g} uA, "
          f"bank unit {p.unit_side} um, fixed {p.fixed_side} um, {runs} ngspice runs")
    print(vco.report(table, limits))
    print(vco.report_start(settle, push, limits))
    if misses:
        print("the window does not close:", file=sys.stderr)
        for miss in misses:
            print(f"  {miss}", file=sys.stderr)
        return 2
    vco.write_design(p, table, args.out, stamp(header))
    return 0


def cmd_vco_views(args):
    p, _ = vco.read_params(args.params)
    vco.write_schematics(p, args.out)
    return 0


# parser
def _stack_options(command):
    command.add_argument("--stack", help="ITF layer-stack file (default: the kit's "
                         "sg13g2_typ.itf under $PDK_ROOT)")
    command.add_argument("--substrate", type=positive, default=SUBSTRATE_OHM_CM,
                         help="substrate resistivity, ohm cm")
    command.add_argument("--substrate-um", type=positive,
                         help="substrate thickness, um, which caps the depth of Rsi and Csi "
                              "(default: thick, the spreading depth alone)")


def _drawn_options(command):
    command.add_argument("--core", default="build/extracted/vco_core.spice",
                         help="vco_core as extracted")
    command.add_argument("--feeds", default="build/vco/feeds.toml",
                         help="the feeds as drawn by design/vco/layout.py")
    _stack_options(command)


def _add(commands, name, text):
    return commands.add_parser(name, help=text, description=text, formatter_class=Help)


def build_parser():
    parser = Parser(prog="elltank", formatter_class=Help)
    commands = parser.add_subparsers(dest="command", required=True)

    size = _add(commands, "tank-size", "size the spiral for a differential inductance and "
                "write its design files")
    size.add_argument("--out", default="design/tank", help="folder of params.toml and "
                      "spiral.spice")
    size.add_argument("--target-nh", type=positive, default=tank.TARGET_L * 1e9,
                      help="differential inductance Ld, nH")
    size.add_argument("--freq", type=ghz, default=str(tank.TARGET_FREQ / 1e9),
                      help="frequency of the target, GHz")
    size.add_argument("--turns", type=whole, default=2, help="turns of inductor3")
    size.add_argument("--width", type=positive, default=8.0, help="line width, um")
    size.add_argument("--spacing", type=positive, default=2.1, help="line spacing, um")
    _stack_options(size)
    size.set_defaults(run=cmd_tank_size)

    views = _add(commands, "tank-views", "write the model netlists of the spiral")
    views.add_argument("--params", default="design/tank/params.toml", help="spiral parameters")
    views.add_argument("--out", default="build/tank", help="folder of the netlists")
    _stack_options(views)
    views.set_defaults(run=cmd_tank_views)

    analysis = _add(commands, "tank", "two-port analysis of a spiral or a Touchstone two-port: "
                    "L, r, Qse, Qd, the excitation choice")
    analysis.add_argument("--params", default="design/tank/params.toml",
                          help="the cell, whose geometry and target are the defaults below")
    analysis.add_argument("--shape", choices=spiral.SHAPES,
                          help="octagon, as inductor3 draws it, or square, the model's own "
                               "shape, which the PCell does not draw (default: the cell's)")
    analysis.add_argument("--turns", type=whole, help="turns (default: the cell's)")
    analysis.add_argument("--width", type=positive, help="line width, um (default: the cell's)")
    analysis.add_argument("--spacing", type=positive,
                          help="line spacing, um (default: the cell's)")
    analysis.add_argument("--inner", type=positive,
                          help="inner diameter d of the PCell, um (default: the cell's, or "
                               "sized for --target-nh when --shape, --turns, --width or "
                               "--spacing is given)")
    analysis.add_argument("--outer", type=positive,
                          help="outer size, um, which sets the inner diameter instead "
                               "(default: none)")
    analysis.add_argument("--target-nh", type=positive,
                          help="differential inductance at --at that sizes the inner diameter, "
                               "nH (default: the cell's target)")
    _stack_options(analysis)
    analysis.add_argument("--winding", default="TopMetal2",
                          help="conductor of the stack file that carries the turns")
    analysis.add_argument("--underpass", default="TopMetal1",
                          help="conductor of the stack file that carries the crossings and "
                               "the leads")
    analysis.add_argument("--corner", choices=list(spiral.CORNERS), default="tt",
                          help="sheet resistances and temperature of the thick metals; tt "
                               "takes the stack file's RPSQ")
    for layer, field in spiral.LAYER_SHEETS.items():
        analysis.add_argument(f"--{field.replace('_', '-')}", type=positive,
                              help=f"{layer} sheet resistance at 27 C, ohm/sq (default: the "
                                   "corner's)")
    analysis.add_argument("--temp", type=_number, help="temperature, C (default: the corner's)")
    analysis.add_argument("--freq", type=ghz_list, default=FREQS,
                          help="table frequencies, GHz, comma-separated and rising")
    analysis.add_argument("--at", type=ghz, default="5.2",
                          help="operating frequency, GHz, of the excitation choice and the summary line")
    analysis.add_argument("--s2p-out", metavar="FILE.s2p",
                          help="write the model's S parameters here")
    analysis.add_argument("--sweep", type=positive, nargs=3, default=SWEEP,
                          metavar=("START", "STOP", "POINTS"),
                          help="log sweep of the written file, GHz")
    analysis.add_argument("--s2p-in", metavar="FILE.s2p",
                          help="analyse this Touchstone two-port instead of the model")
    analysis.add_argument("--plot", metavar="FILE.png",
                          help="also draw Qse and Qd against frequency at the three corners")
    analysis.set_defaults(run=cmd_tank)

    sizing = _add(commands, "vco-size", "size the VCO around the tank and write its schematics")
    sizing.add_argument("--out", default="design/vco", help="folder of the design files")
    sizing.add_argument("--limits", default="signoff/vco.limits.toml",
                        help="specification whose rows the sizing meets")
    sizing.add_argument("--tank", default="design/tank/params.toml", help="spiral parameters")
    sizing.add_argument("--iref", type=positive, default=vco.IREF, help="reference current, A")
    sizing.add_argument("--span", type=positive, nargs=2,
                        default=[vco.SPAN[0] / 1e9, vco.SPAN[1] / 1e9],
                        metavar=("LOW", "HIGH"), help="nominal band at tt, GHz")
    sizing.add_argument("--feed-ph", type=not_negative, default=0.0,
                        help="loop inductance of the feed lines to the spiral, pH (0 until they "
                             "are drawn)")
    sizing.add_argument("--wiring-ff", type=not_negative, default=0.0,
                        help="extracted wiring capacitance of la and lb across the tank, fF, "
                             "which the fixed capacitor absorbs (0 until they are drawn)")
    sizing.add_argument("--bank-ff", type=not_negative, nargs=2, default=[0.0, 0.0],
                        metavar=("ACROSS", "GROUND"),
                        help="extracted wiring capacitance of one bank unit, fF, between bd and "
                             "bs and from each to ground (0 until they are drawn)")
    sizing.add_argument("--series-mohm", type=not_negative, nargs=2, default=[0.0, 0.0],
                        metavar=("LA", "LB"),
                        help="extracted wiring resistance in series with the tank's capacitors "
                             "on each side, weighted by the capacitance it feeds, mohm (0 until "
                             "they are drawn)")
    sizing.add_argument("--work", default="build/vco/sizing", help="folder of the ngspice runs")
    sizing.set_defaults(run=cmd_vco_size)

    views = _add(commands, "vco-views", "write the VCO schematics from its parameter file")
    views.add_argument("--params", default="design/vco/params.toml", help="VCO parameters")
    views.add_argument("--out", default="design/vco", help="folder of the schematics")
    views.set_defaults(run=cmd_vco_views)

    joined = _add(commands, "vco-join", "join the extracted core, the spiral's model and the "
                  "feeds into the extracted netlist of vco")
    _drawn_options(joined)
    joined.add_argument("--spiral", default="build/tank/spiral.extracted.spice",
                        help="the spiral's model with its shunt branches")
    joined.add_argument("--schematic", default="design/vco/vco.spice",
                        help="the schematic whose ports vco keeps")
    joined.add_argument("--core-schematic", default="design/vco/vco_core.spice",
                        help="the core's schematic, whose device names the merged fingers take")
    joined.add_argument("--out", default="build/vco/vco.extracted.spice", help="joined netlist")
    crosscheck = joined.add_mutually_exclusive_group()
    crosscheck.add_argument("--full-rc", action="store_true",
                            help="keep every net's resistance and every finger on its own, for "
                                 "the cross-check of the reduced netlist")
    crosscheck.add_argument("--every-net", action="store_true",
                            help="keep every net's resistance, with the fingers lumped and merged "
                                 "as in the reduced netlist, for the same cross-check")
    joined.set_defaults(run=cmd_vco_join)

    drawn = _add(commands, "vco-parasitics", "the drawn feeds' loop inductance and the extracted "
                 "wiring of la, lb and the bank units, as options of vco-size")
    _drawn_options(drawn)
    drawn.set_defaults(run=cmd_vco_parasitics)

    paper = _add(commands, "table2", "peak Q of the paper's Table 2 model")
    paper.add_argument("--plot", metavar="FILE.png",
                       help="also draw Qse and Qd against frequency with the paper's peaks")
    paper.set_defaults(run=cmd_table2)
    return parser


class Output:
    """Standard output that goes quiet once its reader has gone.

    The command still runs to its end and writes its files, as `elltank vco-size | head -3`
    would otherwise lose the design behind a broken pipe.
    """

    def __init__(self, stream):
        self.stream = stream

    def _silence(self):
        devnull = os.open(os.devnull, os.O_WRONLY)
        os.dup2(devnull, self.stream.fileno())
        os.close(devnull)

    def write(self, text):
        try:
            return self.stream.write(text)
        except BrokenPipeError:
            self._silence()
            return len(text)

    def flush(self):
        try:
            self.stream.flush()
        except BrokenPipeError:
            self._silence()

    def __getattr__(self, name):
        return getattr(self.stream, name)


def run(parser, argv):
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code
    args.command_line = shlex.join(["elltank", *argv])
    args.defaults = vars(parser.parse_args([args.command]))
    try:
        return args.run(args)
    except ERRORS as error:
        message = str(error)
    except OSError as error:
        message = f"{error.filename}: {error.strerror}" if error.filename else str(error)
    except UnicodeDecodeError as error:
        message = f"a file is not text ({error.reason})"
    print(f"elltank: error: {message}", file=sys.stderr)
    return 2


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    stdout = sys.stdout
    sys.stdout = Output(stdout)
    try:
        code = run(build_parser(), argv)
        sys.stdout.flush()
        return code
    finally:
        sys.stdout = stdout


if __name__ == "__main__":
    sys.exit(main())
