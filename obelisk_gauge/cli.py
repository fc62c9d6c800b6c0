"""obelisk-gauge command line."""

import argparse
import sys

from . import kit, netlist, design
from .errors import GaugeError


def _netlist(args):
    sizing = design.load(args.sizing)
    kit.kit_root(sizing["kit"])
    for path in netlist.write_all(args.sizing, args.out):
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="obelisk-gauge", description="CBCM capacitance monitor tool")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist_parser = commands.add_parser("netlist", help="write the cell netlist and benches")
    netlist_parser.add_argument("--sizing", default="design/cbcm_pair.json")
    netlist_parser.add_argument("--out", default="build")
    netlist_parser.set_defaults(run=_netlist)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except GaugeError as error:
        print(f"obelisk-gauge: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
