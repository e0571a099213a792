"""Command line of elltank."""

import argparse
import sys

from . import spiral, tank
from . import stack as stackmod
from .spice import SimulationError


def _stack(args):
    return stackmod.read(getattr(args, "stack", None),
                         getattr(args, "substrate", stackmod.SUBSTRATE_OHM_CM))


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
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        return args.run(args)
    except (stackmod.StackError, spiral.GeometryError, SimulationError) as error:
        print(f"elltank: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
