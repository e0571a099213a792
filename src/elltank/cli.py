"""Command line of elltank."""

import argparse
import shlex
import sys

import numpy as np

from . import plot, section, spiral, table2, tank, twoport, vco
from .stack import SUBSTRATE_OHM_CM, StackError, read as read_stack
from .spice import SimulationError


def _stack(args):
    return read_stack(getattr(args, "stack", None),
                         getattr(args, "substrate", SUBSTRATE_OHM_CM))


def cmd_tank_size(args):
    stack = _stack(args)
    g = tank.write_design(args.out, f"elltank tank-size --out {args.out}", stack)
    print(f"inner diameter {g.inner} um, outer {g.outer:.2f} um, keep-out {g.footprint:.2f} um")
    print(f"{'corner':10} {'L nH':>7} {'Ld@f nH':>8} {'r_dc':>6} {'r@f':>6} {'Qse':>6} {'Qd':>6}")
    for row in tank.corner_table(g, stack):
        print(f"{row['corner']:10} {row['l_nh']:7.4f} {row['l_diff_nh']:8.4f} {row['r_dc']:6.3f} "
              f"{row['r']:6.3f} {row['q_se']:6.2f} {row['q_diff']:6.2f}")
    return 0


def cmd_tank_views(args):
    stack = _stack(args)
    written = tank.write_views(args.params, args.out,
                               f"elltank tank-views --params {args.params} --out {args.out}", stack)
    for path in written.values():
        print(path)
    return 0


def _ghz_list(text):
    try:
        return [float(item) * 1e9 for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of GHz") from None


def _geometry(args):
    if args.inner is None and args.outer is None:
        g, _ = tank.read_params(args.params)
        return g
    if args.inner is not None and args.outer is not None:
        raise spiral.GeometryError("give the inner diameter or the outer size, not both")
    turns, width = args.turns or 2, args.width or 8.0
    spacing, shape = args.spacing or 2.1, args.shape or "octagon"
    if args.outer is not None:
        return spiral.Geometry.from_outer(args.outer, turns, width, spacing, shape)
    return spiral.Geometry(turns, width, spacing, args.inner, shape)


def _metals(args):
    corner = spiral.CORNERS[args.corner]
    return spiral.Metals(corner.rs_tm2 if args.rs_tm2 is None else args.rs_tm2,
                         corner.rs_tm1 if args.rs_tm1 is None else args.rs_tm1,
                         corner.temp if args.temp is None else args.temp)


def tank_chart(args):
    """The figure of `elltank tank --plot`, the same spiral at every corner."""
    return plot.tank_chart(_geometry(args), spiral.Layers(args.winding, args.underpass),
                           _stack(args), args.at)


def _write_plot(chart, args):
    plot.write(chart, args.plot, args.command_line)
    print(f"wrote {args.plot}")


def cmd_tank(args):
    if args.plot:
        given = [option for option, value in (("--s2p-in", args.s2p_in), ("--rs-tm2", args.rs_tm2),
                                              ("--rs-tm1", args.rs_tm1), ("--temp", args.temp))
                 if value is not None]
        if given:
            raise plot.PlotError(f"--plot draws the model at the three corners, so it takes "
                                 f"no {', '.join(given)}")
        plot.check(args.plot)
    freqs = twoport.frequencies(args.freq)
    if args.s2p_in:
        data = twoport.read_touchstone(args.s2p_in)
        print(f"{args.s2p_in}: {data.freq.size} points, {data.freq[0] / 1e9:g} to "
              f"{data.freq[-1] / 1e9:g} GHz")
        print(twoport.report(data, freqs, args.at, twoport.data_landmarks(data)))
        return 0

    stack = _stack(args)
    g = _geometry(args)
    layers = spiral.Layers(args.winding, args.underpass)
    model = spiral.layered_model(g, layers, stack, _metals(args), args.at)
    print(f"{g.shape}, {g.turns} turns, w {g.width} um, s {g.spacing} um, d {g.inner} um, "
          f"outer {g.outer:.2f} um; {layers.winding} over {layers.underpass}; "
          f"{stack.substrate_ohm_cm:g} ohm cm; rs_tm2 {model.metals.rs_tm2}, "
          f"rs_tm1 {model.metals.rs_tm1}, {model.metals.temp:g} C")
    print(f"L {model.l * 1e9:.4f} nH at DC, r {model.r_dc:.3f} ohm at DC and {model.r:.3f} ohm "
          f"at {args.at / 1e9:g} GHz, Cs {model.cs * 1e15:.2f} fF, Cox {model.cox * 1e15:.2f} fF, "
          f"Rsi {model.rsi:.0f} ohm, Csi {model.csi * 1e15:.2f} fF per port")
    print(twoport.report(twoport.TwoPort.from_model(model, freqs), freqs, args.at,
                         twoport.model_landmarks(model)))
    if args.s2p_out:
        start, stop, points = args.sweep
        sweep = twoport.TwoPort.from_model(model, np.geomspace(start * 1e9, stop * 1e9,
                                                               int(points)))
        twoport.write_touchstone(args.s2p_out, sweep, f"written by `elltank tank` for "
                                 f"{g.shape} {g.turns} turns w {g.width} s {g.spacing} "
                                 f"d {g.inner} um")
        print(f"wrote {args.s2p_out}")
    if args.plot:
        _write_plot(tank_chart(args), args)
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
    command = (f"elltank vco-size --out {args.out} --limits {args.limits} --tank {args.tank}"
               + (f" --iref {args.iref!r}" if args.iref != vco.IREF else "")
               + (f" --feed-ph {args.feed_ph!r}" if args.feed_ph else ""))
    span = (args.span[0] * 1e9, args.span[1] * 1e9)
    p, (table, settle, push), misses, limits, runs = vco.size(args.limits, args.tank, args.work,
                                                              args.iref, span,
                                                              feed=args.feed_ph * 1e-12)
    print(f"pair Nx {p.pair_nx}, tail units {list(p.tail_units)} of {p.iref * 1e6:g} uA, "
          f"bank unit {p.unit_side} um, fixed {p.fixed_side} um, {runs} ngspice runs")
    print(vco.report(table, limits))
    print(vco.report_start(settle, push, limits))
    if misses:
        print("the window does not close:", file=sys.stderr)
        for miss in misses:
            print(f"  {miss}", file=sys.stderr)
        return 2
    vco.write_design(p, table, args.out, command)
    return 0


def cmd_vco_views(args):
    p, _ = vco.read_params(args.params)
    vco.write_schematics(p, args.out, f"elltank vco-views --params {args.params} --out {args.out}")
    return 0


def build_parser():
    parser = argparse.ArgumentParser(prog="elltank")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("tank-size", help="size the spiral and write its design files")
    size.add_argument("--out", default="design/tank")
    size.add_argument("--stack", help="ITF layer-stack file (default: the kit's)")
    size.set_defaults(run=cmd_tank_size)

    views = commands.add_parser("tank-views", help="write the model netlists of the spiral")
    views.add_argument("--params", default="design/tank/params.toml")
    views.add_argument("--out", default="build/tank")
    views.add_argument("--stack", help="ITF layer-stack file (default: the kit's)")
    views.set_defaults(run=cmd_tank_views)

    analysis = commands.add_parser("tank", help="two-port analysis of a spiral or a Touchstone "
                                   "two-port: L, r, Qse, Qd, the excitation choice")
    analysis.add_argument("--params", default="design/tank/params.toml",
                          help="geometry when neither --inner nor --outer is given")
    analysis.add_argument("--shape", choices=spiral.SHAPES)
    analysis.add_argument("--turns", type=int)
    analysis.add_argument("--width", type=float, help="um")
    analysis.add_argument("--spacing", type=float, help="um")
    analysis.add_argument("--inner", type=float, help="inner diameter d of the PCell, um")
    analysis.add_argument("--outer", type=float, help="outer size, um")
    analysis.add_argument("--stack", help="ITF layer-stack file (default: the kit's)")
    analysis.add_argument("--winding", default="TopMetal2")
    analysis.add_argument("--underpass", default="TopMetal1")
    analysis.add_argument("--substrate", type=float, default=SUBSTRATE_OHM_CM,
                          help="substrate resistivity, ohm cm")
    analysis.add_argument("--corner", choices=list(spiral.CORNERS), default="tt",
                          help="sheet resistances and temperature")
    analysis.add_argument("--rs-tm2", type=float, help="ohm/sq, overrides the corner")
    analysis.add_argument("--rs-tm1", type=float, help="ohm/sq, overrides the corner")
    analysis.add_argument("--temp", type=float, help="C, overrides the corner")
    analysis.add_argument("--freq", type=_ghz_list, default=_ghz_list("0.5,1,2,5.2,10,12"),
                          help="table frequencies, GHz, comma-separated")
    analysis.add_argument("--at", type=lambda text: float(text) * 1e9, default=5.2e9,
                          help="operating frequency, GHz, of the excitation choice and the summary line")
    analysis.add_argument("--s2p-out", help="write the model's S parameters here")
    analysis.add_argument("--sweep", type=float, nargs=3, default=(0.1, 100.0, 401),
                          metavar=("START", "STOP", "POINTS"),
                          help="log sweep of the written file, GHz")
    analysis.add_argument("--s2p-in", help="analyse this Touchstone two-port instead")
    analysis.add_argument("--plot", metavar="FILE.png",
                          help="also draw Qse and Qd against frequency at the three corners")
    analysis.set_defaults(run=cmd_tank)

    sizing = commands.add_parser("vco-size", help="size the VCO around the tank and write its schematics")
    sizing.add_argument("--out", default="design/vco")
    sizing.add_argument("--limits", default="signoff/vco.limits.toml")
    sizing.add_argument("--tank", default="design/tank/params.toml")
    sizing.add_argument("--iref", type=float, default=vco.IREF, help="reference current, A")
    sizing.add_argument("--span", type=float, nargs=2, default=[vco.SPAN[0] / 1e9, vco.SPAN[1] / 1e9],
                        metavar=("LOW", "HIGH"), help="nominal band at tt, GHz")
    sizing.add_argument("--feed-ph", type=float, default=0.0,
                        help="loop inductance of the feed lines to the spiral, pH (none until drawn)")
    sizing.add_argument("--work", default="build/vco/sizing", help="folder of the ngspice runs")
    sizing.set_defaults(run=cmd_vco_size)

    views = commands.add_parser("vco-views", help="write the VCO schematics from its parameter file")
    views.add_argument("--params", default="design/vco/params.toml")
    views.add_argument("--out", default="design/vco")
    views.set_defaults(run=cmd_vco_views)

    paper = commands.add_parser("table2", help="peak Q of the paper's Table 2 model")
    paper.add_argument("--plot", metavar="FILE.png",
                       help="also draw Qse and Qd against frequency with the paper's peaks")
    paper.set_defaults(run=cmd_table2)
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = build_parser().parse_args(argv)
    args.command_line = shlex.join(["elltank", *argv])
    try:
        return args.run(args)
    except (StackError, spiral.GeometryError, section.MeshError, twoport.TwoPortError,
            SimulationError, vco.SizingError, plot.PlotError) as error:
        print(f"elltank: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
