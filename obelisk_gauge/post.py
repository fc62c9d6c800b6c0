"""Bench post scripts."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import design, estimate, netlist
from .errors import GaugeError

MEASURE = re.compile(
    r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$")
OFFSET_PAIRS = (0, 5, 10, estimate.LEAD_PAIR)


def _number(word, name, log_path, line):
    try:
        value = float(word)
    except ValueError:
        raise GaugeError(f"{log_path}: '{name}' has no number: {line.strip()!r}") from None
    if not math.isfinite(value):
        raise GaugeError(f"{log_path}: '{name}' is {word}")
    return value


def read_measures(log_path, names, window):
    """Return {name: float} for each .meas printed once over the given window.

    A line must carry its from= and to= fields, so a log cut inside a line is refused.
    ngspice clips a window that runs past the end of the run and still prints a value,
    so each window is compared with the one the bench asked for.
    """
    log_path = Path(log_path)
    try:
        text = log_path.read_text(errors="replace")
    except FileNotFoundError:
        raise GaugeError(f"{log_path} does not exist; the deck did not run") from None
    start, stop = window
    tolerance = 1e-6 * (stop - start)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        name = words[0]
        if name in found:
            raise GaugeError(f"{log_path}: '{name}' is printed twice")
        match = MEASURE.match(line)
        if not match:
            raise GaugeError(f"{log_path}: '{name}' is not a whole measure line: {line.strip()!r}")
        value, low, high = (_number(word, name, log_path, line) for word in match.groups()[1:])
        if abs(low - start) > tolerance or abs(high - stop) > tolerance:
            raise GaugeError(f"{log_path}: '{name}' was measured from {low:g} to {high:g} s, "
                             f"not over the bench's window {start:g} to {stop:g} s")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise GaugeError(f"{log_path}: no value for {', '.join(missing)} (a failed measure or a cut log)")
    return found


def offset_figures(log_path, sizing):
    """Offset bench figures, in fF, from the deck's log."""
    names = ["vdd_bench"]
    for pair in OFFSET_PAIRS:
        names += [f"iref_{pair}", f"idut_{pair}"]
    values = read_measures(log_path, names, netlist.measure_window(sizing))

    # Supply sources read negative while they deliver current
    pairs = {pair: (-values[f"iref_{pair}"], -values[f"idut_{pair}"]) for pair in OFFSET_PAIRS}
    return estimate.offset_figures(pairs, values["vdd_bench"], sizing["timing"]["f_hz"])


def offset(log_path, sizing_path):
    """Print the offset bench figures from the deck's log."""
    figures = offset_figures(log_path, design.load(sizing_path))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


BENCHES = {"offset": offset}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obelisk_gauge.post",
                                     description="Turn a bench's ngspice log into figures.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--log", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--sizing", default="design/cbcm_pair.json")
    args = parser.parse_args(argv)
    log_path = args.log
    if log_path is None:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            print("error: give --log or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        log_path = Path(run_dir) / "run.log"
    try:
        BENCHES[args.bench](log_path, args.sizing)
    except GaugeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
