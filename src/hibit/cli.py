"""Command line: one subcommand for each make step."""

import argparse
import sys

from . import ROOT, design as design_file, netlist

BENCHES = ("ac", "loop", "noise", "fast", "startup", "cmfb", "integrator", "settle", "poles")


def cmd_netlist(args):
    design = design_file.load(args.design)
    netlist.write(args.out, netlist.render_netlist(design))
    print(f"wrote {args.out}")


def cmd_benches(args):
    design = design_file.load(args.design)
    for name in args.names or BENCHES:
        path = netlist.write(f"{args.out}/{name}.sp", netlist.render_bench(name, design))
        print(f"wrote {path}")


def cmd_layout(args):
    from . import layout
    from .layout import magic

    tcl, plan = layout.generate(args.design, args.netlist, args.out)
    print(f"wrote {tcl}")
    if args.tcl_only:
        return
    for path in magic.run(tcl).values():
        print(f"wrote {path}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["judge"]:
        from .optimise import judge

        return judge.main(argv[1:])
    if argv[:1] == ["search"]:
        from .optimise import search

        return search.main(argv[1:])
    parser = argparse.ArgumentParser(prog="hibit", epilog="hibit judge [DESIGN] --help: the judgement of a design; "
                                     "hibit search --help: the sizing's search")
    parser.add_argument("--design", default=str(design_file.PATH))
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("netlist", help="render build/netlist/miller_opamp.spice")
    one.add_argument("--out", default=str(ROOT / "build/netlist/miller_opamp.spice"))
    one.set_defaults(run=cmd_netlist)
    one = commands.add_parser("benches", help="render the benches into build/benches")
    one.add_argument("names", nargs="*")
    one.add_argument("--out", default=str(ROOT / "build/benches"))
    one.set_defaults(run=cmd_benches)
    one = commands.add_parser("layout", help="write build/layout/miller_opamp.tcl and run Magic on it (GDS, LEF, .mag)")
    one.add_argument("--netlist", default=str(ROOT / "build/netlist/miller_opamp.spice"))
    one.add_argument("--out", default=str(ROOT / "build/layout/miller_opamp.tcl"))
    one.add_argument("--tcl-only", action="store_true", help="write the script and leave Magic out")
    one.set_defaults(run=cmd_layout)
    commands.add_parser("judge", help="judge a design file at every condition on the schematic with estimated wiring")
    commands.add_parser("search", help="NSGA-II over the design vector on the schematic with estimated wiring")
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except design_file.DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
