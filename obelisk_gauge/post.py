"""Bench post scripts."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import characterise, design, estimate, netlist, real_dut, ring, ring_readings, spice
from .errors import GaugeError, exit_status

MEASURE = re.compile(
    r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$")
OFFSET_PAIRS = (0, 5, 10, estimate.LEAD_PAIR)
POINT_VARIABLES = ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD")
VDD_MATCH = 1e-3


def read_measures(log_path, windows):
    """Return {name: float} for each .meas printed once, windows mapping each name to (start, stop).

    A line must carry its from= and to= fields, so a log cut inside a line is refused.
    ngspice clips a window that runs past the end of the run and still prints a value,
    so each window is compared with the one the bench asked for.
    """
    log_path = Path(log_path)
    try:
        text = log_path.read_text(errors="replace")
    except FileNotFoundError:
        raise GaugeError(f"{log_path} does not exist; the deck did not run") from None
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in windows:
            continue
        name = words[0]
        start, stop = windows[name]
        # Allow for the six digits the deck writes
        tolerance = 1e-5 * max(abs(start), abs(stop))
        if name in found:
            raise GaugeError(f"{log_path}: '{name}' is printed twice")
        match = MEASURE.match(line)
        if not match:
            raise GaugeError(f"{log_path}: '{name}' is not a whole measure line: {line.strip()!r}")
        value, low, high = (spice.measured_number(word, name, log_path, line) for word in match.groups()[1:])
        if abs(low - start) > tolerance or abs(high - stop) > tolerance:
            raise GaugeError(f"{log_path}: '{name}' was measured from {low:g} to {high:g} s, "
                             f"not over the bench's window {start:g} to {stop:g} s")
        found[name] = value
    missing = [name for name in windows if name not in found]
    if missing:
        raise GaugeError(f"{log_path}: no value for {', '.join(missing)} (a failed measure or a cut log)")
    return found


def offset_figures(log_path, sizing):
    """Offset bench figures, in fF, from the deck's log."""
    vdd, pairs = bench_currents(log_path, sizing, OFFSET_PAIRS)
    return estimate.offset_figures(pairs, vdd, sizing["timing"]["f_hz"])


def bench_currents(log_path, sizing, pairs):
    """vdd_bench and {pair: (I_ref, I_DUT)} from a pair bench's log."""
    window = netlist.measure_window(sizing)
    windows = {"vdd_bench": window}
    for pair in pairs:
        windows.update({f"iref_{pair}": window, f"idut_{pair}": window})
    values = read_measures(log_path, windows)

    # Supply sources read negative while they deliver current
    currents = {pair: (-values[f"iref_{pair}"], -values[f"idut_{pair}"]) for pair in pairs}
    return values["vdd_bench"], currents


def linearity_figures(log_path, sizing, point, caps=netlist.LINEARITY_CAPS_FF, cal_range=estimate.CAL_RANGE_FF):
    """Linearity bench figures against the sizing file's predictions at point (process, temp, vdd).

    caps are the bench's pairs in fF; cal_range goes to estimate.linearity_figures.
    """
    prediction = design.prediction_at(sizing, *point)
    vdd, pairs = bench_currents(log_path, sizing, netlist.bench_caps(caps))
    if abs(vdd - prediction["vdd"]) > VDD_MATCH:
        raise GaugeError(f"{log_path}: the bench ran at {vdd:g} V, not at the point's {prediction['vdd']:g} V")
    return estimate.linearity_figures(pairs, vdd, sizing["timing"]["f_hz"], prediction, cal_range)


def run_point():
    """(process, temp, vdd) of the signoff run, from its environment."""
    missing = [name for name in POINT_VARIABLES if not os.environ.get(name)]
    if missing:
        raise GaugeError(f"{', '.join(missing)} not set; give --point PROCESS,TEMP,VDD")
    return parse_point(",".join(os.environ[name] for name in POINT_VARIABLES))


def parse_point(text):
    words = text.split(",")
    if len(words) != 3:
        raise GaugeError(f"point {text!r} is not PROCESS,TEMP,VDD")
    try:
        temp, vdd = float(words[1]), float(words[2])
    except ValueError:
        temp = vdd = math.nan
    if not (math.isfinite(temp) and math.isfinite(vdd)):
        raise GaugeError(f"point {text!r} has a temperature or supply that is not a number")
    return words[0].strip(), temp, vdd


def charge_figures(log_path, sizing):
    """Charge bench figure: each pair's estimate against its charge-phase charge over Vdd."""
    f_hz = sizing["timing"]["f_hz"]
    window = netlist.measure_window(sizing)
    charge_windows = netlist.charge_windows(sizing)
    windows = {"vdd_bench": window}
    for c_ff in netlist.CHARGE_CAPS_FF:
        windows.update({f"iref_{c_ff}": window, f"idut_{c_ff}": window, f"vsup_{c_ff}": window})
        windows.update({f"q_{c_ff}_{k}": charge for k, charge in enumerate(charge_windows)})
    values = read_measures(log_path, windows)

    # Supply sources read negative while they deliver current
    currents = estimate.check_bench_currents(
        {c_ff: (-values[f"iref_{c_ff}"], -values[f"idut_{c_ff}"]) for c_ff in netlist.CHARGE_CAPS_FF})

    # Estimate each pair as the tester would
    estimates, charges, supplies = {}, {}, {}
    for c_ff, (i_ref, i_dut) in currents.items():
        reading = {"vdd": values["vdd_bench"], "f": f_hz, "temp": None, "i_ref": i_ref, "i_dut": i_dut}
        estimates[c_ff] = estimate.estimate(reading, sizing)["c_fF"]
        charges[c_ff] = [values[f"q_{c_ff}_{k}"] for k in range(len(charge_windows))]
        supplies[c_ff] = values[f"vsup_{c_ff}"]
    gap, _ = estimate.charge_gap(estimates, charges, supplies)
    return {"charge_gap_pct": gap}


def mismatch_figures(log_path, sizing):
    """Mismatch bench figure: the calibrated reading of the 50 fF pair minus 50 fF."""
    c_ff = netlist.MISMATCH_CAP_FF
    vdd, pairs = bench_currents(log_path, sizing, (c_ff,))
    i_ref, i_dut = estimate.check_bench_currents(pairs)[c_ff]
    reading = estimate.calibrated_capacitance(i_ref, i_dut, vdd, sizing["timing"]["f_hz"]) * 1e15
    return {"err_50f": reading - c_ff}


def ring_frequencies(log_path, sizing):
    """({ring tag: frequency}, C_X in F) of a ring bench's log."""
    log_path = Path(log_path)
    try:
        text = log_path.read_text(errors="replace")
    except FileNotFoundError:
        raise GaugeError(f"{log_path} does not exist; the deck did not run") from None
    tags = ring.bench_tags(sizing)
    names = [f"{edge}_{tag}" for tag in tags for edge in ("start", "stop")] + ["cx_charge", "cx_volts"]
    values = characterise.read_values(text, names, log_path)
    # Refuse a crossing outside the run, such as a number cut short at the end of a log
    stop = sizing["bench"]["stop_ns"] * 1e-9
    for name in names[:-2]:
        if not 0 < values[name] <= stop:
            raise GaugeError(f"{log_path}: {name} = {values[name]:.9g} s lies outside the run of {stop:.9g} s")
    frequencies = {}
    for tag in tags:
        span = values[f"stop_{tag}"] - values[f"start_{tag}"]
        if not span > 0:
            raise GaugeError(f"{log_path}: the ring '{tag}' has no whole periods between its crossings")
        frequencies[tag] = sizing["bench"]["measure_periods"] / span
    if not values["cx_volts"] > 0 or not -values["cx_charge"] > 0:
        raise GaugeError(f"{log_path}: the C_X copy holds {values['cx_charge']:g} C at {values['cx_volts']:g} V")
    return frequencies, -values["cx_charge"] / values["cx_volts"]


def ring_error_pct(frequencies, c_x, sizing):
    """Largest error of the ring's reading as a share of C over the bench loads within the sizing's range."""
    limits = sizing["range"]
    errors = []
    for c in netlist.bench_caps(sizing["bench"]["loads_fF"]):
        reading = {"f_ref": frequencies["ref"], "f_x": frequencies["x"], "f_dut": frequencies[str(c)],
                   "c_x": c_x * 1e15}
        if limits["c_min_fF"] <= c <= limits["c_max_fF"]:
            errors.append(abs(ring_readings.estimate(reading, sizing)["c_dut_fF"] - c) / c)
    if not errors:
        raise GaugeError("the ring bench has no DUT within the sizing's range")
    return max(errors) * 100


def ring_figures(log_path, sizing, point):
    """Ring bench figures: the reading's error over the range and the gap to the predicted frequencies."""
    prediction = ring.prediction_at(sizing, *point)
    frequencies, c_x = ring_frequencies(log_path, sizing)
    err_pct = ring_error_pct(frequencies, c_x, sizing)
    gaps = []
    for c in netlist.bench_caps(sizing["bench"]["loads_fF"]):
        predicted = prediction["f_dut_hz"].get(f"{c:g}")
        if predicted is None:
            raise GaugeError(f"ring sizing file: no predicted f_dut at {c} fF at {point}")
        gaps.append(abs(frequencies[str(c)] - predicted) / predicted)
    for tag, key in (("ref", "f_ref_hz"), ("x", "f_x_hz")):
        gaps.append(abs(frequencies[tag] - prediction[key]) / prediction[key])
    return {"err_pct": err_pct, "freq_gap_pct": max(gaps) * 100, "f_ref_mhz": frequencies["ref"] * 1e-6,
            "c_x_ff": c_x * 1e15}


def real_dut_figures(log_path, sizing, cells_path=real_dut.DEFAULT_CELLS):
    """real_dut bench figures: each test cell's reading against its AC reference."""
    return real_dut.bench_figures(log_path, sizing, real_dut.load(cells_path), read_measures)[1]


BENCHES = {"offset": offset_figures, "linearity": linearity_figures, "charge": charge_figures,
           "mismatch": mismatch_figures, "ring": ring_figures, "real_dut": real_dut_figures}
# Benches whose figures depend on the run's point
AT_POINT = {"linearity", "ring"}


def report(bench, log_path, sizing_path, point=None, cells_path=None):
    """Print a bench's figures from the deck's log."""
    if bench == "ring":
        sizing = ring.load(sizing_path or ring.DEFAULT_SIZING)
    else:
        sizing = design.load(sizing_path or netlist.DEFAULT_SIZING)
    if bench in AT_POINT:
        figures = BENCHES[bench](log_path, sizing, point or run_point())
    elif bench == "real_dut":
        figures = real_dut_figures(log_path, sizing, cells_path or real_dut.DEFAULT_CELLS)
    else:
        figures = BENCHES[bench](log_path, sizing)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obelisk_gauge.post",
                                     description="Turn a bench's ngspice log into figures.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--log", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--sizing", help=f"sizing file (default: {netlist.DEFAULT_SIZING}, or "
                                          f"{ring.DEFAULT_SIZING} for the ring)")
    parser.add_argument("--point", help="PROCESS,TEMP,VDD (default: $SIGNOFF_PROCESS, _TEMP and _VDD)")
    parser.add_argument("--cells", help=f"real-DUT file of the real_dut bench (default: {real_dut.DEFAULT_CELLS})")
    args = parser.parse_args(argv)
    log_path = args.log
    if log_path is None:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            print("error: give --log or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        log_path = Path(run_dir) / "run.log"

    def judge():
        point = parse_point(args.point) if args.point else None
        report(args.bench, log_path, args.sizing, point, args.cells)

    return exit_status(judge)


if __name__ == "__main__":
    sys.exit(main())
