"""obelisk-gauge command line."""

import argparse
import sys
from pathlib import Path

from . import (crossings, datasheet, design, diagram, kit, model, netlist, prove, ranges, readings, real_dut, ring,
               ring_readings, ring_size, size, spread)
from .errors import GaugeError

PAIR_SIZING = "build/design/cbcm_pair.json"
RING_SIZING = "build/design/ring_monitor.json"


def _netlist(args):
    if design.read_json(args.sizing, "sizing file", None, any_format=True).get("format") == ring.FORMAT:
        sizing = ring.load(args.sizing)
        kit.kit_root(sizing["kit"])
        if args.model_point:
            raise GaugeError("--model-point is for the CBCM pair's sizing; the ring has no Verilog-A model")
        for path in ring.write_all(args.sizing, args.out):
            print(f"wrote {path}")
        return
    sizing = design.load(args.sizing)
    kit.kit_root(sizing["kit"])

    # Measure every model point before anything is written
    cards = model.cards(args.sizing, args.model_point, args.out, args.extracted) if args.model_point else {}

    # Check the real-DUT file before writing, too
    real_dut.load(args.real_dut)
    for path in netlist.write_all(args.sizing, args.out) + real_dut.write_all(args.sizing, args.real_dut, args.out):
        print(f"wrote {path}")
    for path, text in cards.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")


def _estimate(args):
    # Tell a ring file from a pair file by its header
    if ring_readings.is_ring_file(args.readings):
        sizing = ring_readings.load_sizing(args.sizing or RING_SIZING)
        results = ring_readings.write_results(args.readings, sizing, args.out)
    else:
        results = readings.write_results(args.readings, design.load(args.sizing or PAIR_SIZING), args.out)
    flagged = [(cells[readings.SITE], result["flags"]) for cells, result in results if result["flags"]]
    print(f"wrote {args.out}: {len(results)} readings, {len(flagged)} flagged")
    for site, flags in flagged:
        print(f"  {site}: {' '.join(flags)}")


SIZE_DEFAULTS = {
    "pair": (PAIR_SIZING, "design/start.json"),
    "ring": (RING_SIZING, "design/ring_start.json"),
}


def _size(args):
    out, start = SIZE_DEFAULTS[args.block]
    if args.block == "ring":
        ring_size.size_ring(args.range, args.out or out, kit_name=args.kit, jobs=args.jobs,
                            start_path=args.start or start)
    else:
        size.size(args.range, args.out or out, kit_name=args.kit, jobs=args.jobs, start_path=args.start or start)


def _prove(args):
    return prove.prove(args.sizing, args.netlist, args.points, args.jobs, args.out, args.wiring)


def _spread(args):
    spread.report(args.values, args.sizing)


def _ranges(args):
    ranges.study(args.ranges or ranges.DEFAULT_RANGES, args.out, args.report, jobs=args.jobs, start=args.start)


def _crossings(args):
    if args.report_only:
        return crossings.report(Path(args.out) / crossings.VALUES, args.doc, args.table)
    groups = tuple(args.groups.split(",")) if args.groups else crossings.GROUPS
    return crossings.study(args.sizing, args.ring_sizing, args.ring_netlist, args.extracted, args.real_dut,
                           args.config, args.out, args.doc, args.table, groups, args.jobs)


def _datasheet(args):
    datasheet.generate(run=args.run_dir, config_path=args.config, sizing_path=args.sizing, readme_path=args.readme,
                       out_dir=args.out, stamp_path=args.stamp, output_path=args.output, diagram_dir=args.diagram,
                       cells_path=args.real_dut, sizes_path=args.real_dut_sizes, crossings_path=args.crossings,
                       extracted_path=args.extracted)


def _diagram(args):
    diagram.run(args.sizing, args.extracted, args.out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="obelisk-gauge", description="CBCM capacitance monitor tool")
    commands = parser.add_subparsers(dest="command", required=True)
    size_parser = commands.add_parser("size", help="choose devices and timing for a DUT range")
    size_parser.add_argument("--block", choices=sorted(SIZE_DEFAULTS), default="pair",
                             help="the CBCM pair or the ring-oscillator monitor")
    size_parser.add_argument("--range", required=True, help="DUT range MIN:MAX, such as 10f:200f")
    size_parser.add_argument("--out", help="sizing file (default: build/design/cbcm_pair.json or "
                                           f"{RING_SIZING})")
    size_parser.add_argument("--kit", default="sky130")
    size_parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core)")
    size_parser.add_argument("--start", help="fixed parts and candidates (default: design/start.json or "
                                             "design/ring_start.json)")
    size_parser.set_defaults(run=_size)
    netlist_parser = commands.add_parser("netlist", help="write the cell netlist and benches")
    netlist_parser.add_argument("--sizing", default="build/design/cbcm_pair.json",
                                help=f"the pair's sizing file, or the ring's ({RING_SIZING})")
    netlist_parser.add_argument("--out", default="build")
    netlist_parser.add_argument("--model-point", action="append", default=[], metavar="PROCESS/TEMP/VDD",
                                help="also write a Verilog-A model card for this point, such as ss/125/2.97 "
                                     "(repeat for more points)")
    netlist_parser.add_argument("--extracted", default=model.DEFAULT_EXTRACTED,
                                help="extracted netlist whose bare pair sets each branch's C_eff")
    netlist_parser.add_argument("--real-dut", default=real_dut.DEFAULT_CELLS,
                                help="real-DUT file of the test cells, for their schematic and the real_dut bench")
    netlist_parser.set_defaults(run=_netlist)
    estimate_parser = commands.add_parser("estimate", help="turn tester readings into capacitance")
    estimate_parser.add_argument("readings", help=f"pair CSV with columns {readings.SITE}, "
                                 f"{', '.join(readings.COLUMNS)} and optionally {readings.TEMP}, or ring CSV "
                                 f"with columns {ring_readings.SITE}, {', '.join(ring_readings.COLUMNS)}")
    estimate_parser.add_argument("--sizing", default=None,
                                 help=f"sizing file (default: {RING_SIZING} for a ring file, {PAIR_SIZING} otherwise)")
    estimate_parser.add_argument("--out", required=True, help="result CSV, written only when every row is read")
    estimate_parser.set_defaults(run=_estimate)
    prove_parser = commands.add_parser("prove", help="hold a sizing's predictions against ngspice on a netlist",
                                       description="Exit 0 when every figure is within tolerance, 1 when one is "
                                                   "out, 2 when the run is refused or fails.")
    prove_parser.add_argument("--sizing", required=True, help="pair or ring sizing file; it names the block")
    prove_parser.add_argument("--netlist", required=True,
                              help="schematic or extracted netlist with the block's subcircuit (cbcm_pair or "
                                   "ring_core)")
    prove_parser.add_argument("--points", default="all", metavar="all|P/T/V,...",
                              help="every predicted point (default), or a list such as tt/27/3.3,ss/125/2.97")
    prove_parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core)")
    prove_parser.add_argument("--out", help=f"folder of the CSV and the runs (default: {prove.DEFAULT_OUT}/BLOCK)")
    prove_parser.add_argument("--wiring", choices=("with", "without"),
                              help="compare the pair with or without the sizing's wiring allowance (default: "
                                   "without on a schematic, with on an extracted netlist)")
    prove_parser.set_defaults(run=_prove, error_status=2)
    spread_parser = commands.add_parser("spread", help="compare the mismatch spread of a signoff run with the sizing")
    spread_parser.add_argument("--values", default=spread.DEFAULT_VALUES, help="signoff's spec/values.csv")
    spread_parser.add_argument("--sizing", default="build/design/cbcm_pair.json")
    spread_parser.set_defaults(run=_spread)
    sheet_parser = commands.add_parser("datasheet", help="write the pair's datasheet from the last signoff run")
    sheet_parser.add_argument("--run", dest="run_dir", default=datasheet.DEFAULT_RUN, help="signoff's run folder")
    sheet_parser.add_argument("--stamp", help="the run's stamp (default: RUN.run)")
    sheet_parser.add_argument("--output", help="signoff's printed output (default: RUN.out)")
    sheet_parser.add_argument("--config", default=datasheet.DEFAULT_CONFIG, help="signoff configuration")
    sheet_parser.add_argument("--sizing", default="build/design/cbcm_pair.json")
    sheet_parser.add_argument("--readme", default=datasheet.DEFAULT_README, help="README with the Block ports table")
    sheet_parser.add_argument("--out", default=datasheet.DEFAULT_OUT,
                              help="folder of datasheet.md and its plots folder datasheet/")
    sheet_parser.add_argument("--diagram", default=diagram.DEFAULT_OUT,
                              help="folder of the timing diagram's raw file, written by obelisk-gauge diagram")
    sheet_parser.add_argument("--real-dut", default=real_dut.DEFAULT_CELLS, help="real-DUT file of the test cells")
    sheet_parser.add_argument("--real-dut-sizes", default=real_dut.DEFAULT_SIZES,
                              help="drawn sizes of the test cells, written by make real-dut")
    sheet_parser.add_argument("--crossings", default=datasheet.DEFAULT_CROSSINGS,
                              help="committed values of the crossings study, written by make crossings")
    sheet_parser.add_argument("--extracted", default=datasheet.DEFAULT_EXTRACTED,
                              help="extracted pair, which must be the one the crossings study ran on")
    sheet_parser.set_defaults(run=_datasheet)
    diagram_parser = commands.add_parser("diagram", help="simulate one period of the extracted pair for the datasheet")
    diagram_parser.add_argument("--sizing", default=PAIR_SIZING)
    diagram_parser.add_argument("--extracted", default=model.DEFAULT_EXTRACTED, help="extracted netlist of the pair")
    diagram_parser.add_argument("--out", default=diagram.DEFAULT_OUT, help="folder of the deck, raw file and stamp")
    diagram_parser.set_defaults(run=_diagram)
    crossings_parser = commands.add_parser(
        "crossings", help="run every block at the crossings outside signoff's corners, and the resolution study",
        description="Exit 0 when every crossing holds its binding rows, 1 on a miss, 2 when the study is refused "
                    "or a values file cannot be read; the report is written in both of the first two cases.")
    crossings_parser.add_argument("--sizing", default=PAIR_SIZING)
    crossings_parser.add_argument("--ring-sizing", default=RING_SIZING)
    crossings_parser.add_argument("--ring-netlist", default=crossings.DEFAULT_RING_NETLIST,
                                  help="ring monitor schematic with ring_core")
    crossings_parser.add_argument("--extracted", default=crossings.DEFAULT_EXTRACTED,
                                  help="folder of the extracted pair and test cells, written by make extract")
    crossings_parser.add_argument("--real-dut", default=real_dut.DEFAULT_CELLS, help="real-DUT file of the test cells")
    crossings_parser.add_argument("--config", default=crossings.DEFAULT_CONFIG, help="signoff configuration, for the "
                                                                                     "rows and their limits")
    crossings_parser.add_argument("--groups", metavar="GROUP,...",
                                  help=f"run only these groups (default: {','.join(crossings.GROUPS)})")
    crossings_parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core)")
    crossings_parser.add_argument("--out", default=crossings.DEFAULT_OUT, help="folder of values.csv and the runs")
    crossings_parser.add_argument("--doc", default=crossings.DEFAULT_DOC, help="report to write")
    crossings_parser.add_argument("--table", default=crossings.DEFAULT_TABLE,
                                  help="committed copy of the values, which the datasheet reads")
    crossings_parser.add_argument("--report-only", action="store_true",
                                  help="write the report and the copy from OUT/values.csv, and run nothing")
    crossings_parser.set_defaults(run=_crossings, error_status=2)
    ranges_parser = commands.add_parser("ranges", help="size and bench the pair for several DUT ranges")
    ranges_parser.add_argument("--range", dest="ranges", action="append", metavar="MIN:MAX",
                               help=f"a DUT range to size, repeated for more "
                                    f"(default: {' '.join(ranges.DEFAULT_RANGES)})")
    ranges_parser.add_argument("--out", default=ranges.DEFAULT_OUT, help="folder of the range sizings and benches")
    ranges_parser.add_argument("--report", default=ranges.DEFAULT_REPORT, help="report to write")
    ranges_parser.add_argument("--jobs", type=int, default=None,
                               help="ngspice runs at once in each sizing (default: every core)")
    ranges_parser.add_argument("--start", default="design/start.json", help="fixed parts and candidates")
    ranges_parser.set_defaults(run=_ranges)
    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except GaugeError as error:
        print(f"obelisk-gauge: error: {error}", file=sys.stderr)
        return getattr(args, "error_status", 1)
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
