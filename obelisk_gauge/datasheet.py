"""Datasheet of the pair."""

import csv
import dataclasses
import io
import json
import math
import os
import re
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from . import crossings, design, diagram, estimate, netlist, post, real_dut, spread
from .errors import GaugeError

DEFAULT_RUN = "build/signoff/gauge"
DEFAULT_CONFIG = "signoff/gauge.toml"
DEFAULT_README = "README.md"
DEFAULT_OUT = "doc"
# The committed values of the crossings study, named here because crossings reads this module
DEFAULT_CROSSINGS = "doc/crossings.csv"
DEFAULT_EXTRACTED = "build/extracted/cbcm_pair.spice"
NAME = "datasheet"
COMMAND = "make datasheet"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STAMP_KEYS = ("commit", "changes", "date", "sizing_sha256")
POINT = re.compile(r"^(\S+) temp=(\S+) vdd=(\S+)$")
SAMPLE = spread.SAMPLE
STATISTIC = re.compile(r"^(\S+), (\S+) of (\d+) samples$")
CAUGHT = re.compile(r"^caught by (\S+?):(\S+): (.*)$")
# Leave out make's -o options, which only keep the sizing run out of a fault copy
MAKE_OLD = re.compile(r"\s-o\s+\S+")
SPEC_TEXT = re.compile(r"^(\S+) (\S+) \((.*?)\) at (.+?)(?:; (\d+) values from \S+ to \S+(?:, (\d+) outside)?)?$")
# The post script prints six significant digits, which round by up to 5e-6 of the value
PRINTED_TOLERANCE = 1e-5
BLOCKS = {"ring": "the ring monitor"}
UNITS = {"um2": "µm²", "%": "%"}
PROCESS_COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
LABELS = {
    "cal_error": "Calibrated error, share of C, 20 to 200 fF",
    "fit_residual": "Distance from the best-fit line, 10 to 200 fF",
    "error_10f": "Calibrated error at 10 fF",
    "error_5f": "Calibrated error at 5 fF",
    "zero_offset": "DUT branch alone with no DUT, I_DUT/(Vdd·f)",
    "zero_offset_pair": "Calibrated reading with no DUT",
    "mismatch_50f": "Calibrated error at 50 fF, mean + 3σ over mismatch",
    "mismatch_50f_each": "Calibrated error at 50 fF, every mismatch sample",
    "charge_check": "Reading against the charge delivered to DUT, 20 and 200 fF",
    "predicted_currents": "Sizing prediction against simulation, I_DUT",
    "predicted_cl": "Sizing prediction against simulation, C_eff",
    "lead_cancel_10f": "Change of the 10 fF reading with equal 1.7 fF leads on DUT and REF",
    "pair_area": "Area of the layout",
    "ring_error": "Ring monitor: error of C from the period shifts, 20 to 200 fF",
    "ring_predicted_frequency": "Ring monitor: sizing prediction against simulation, f_ref, f_X and f_DUT",
    "real_dut_error": "Kit MIM and metal-finger DUTs: error against C_ref, 20 to 200 fF",
    "real_dut_10f": "10 fF metal-finger DUT: reading minus C_ref",
}


@dataclasses.dataclass
class Spec:
    name: str
    figure: str
    unit: str
    min: float = None
    max: float = None
    about: str = ""
    stretch: bool = False
    at: dict = dataclasses.field(default_factory=dict)
    samples: int = 0
    statistic: str = "worst"
    project: bool = False

    @property
    def source(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    @property
    def two_sided(self):
        return self.min is not None and self.max is not None

    def margin(self, value):
        """Distance from value to the nearer limit, negative past it."""
        bars = [value - self.min] if self.min is not None else []
        bars += [self.max - value] if self.max is not None else []
        return min(bars)


@dataclasses.dataclass
class Value:
    value: float
    where: str
    line: int
    netlist: str = ""


# Configuration and limits

def read_text(path, missing=""):
    """A file's text; a missing or unreadable file stops with its path and the hint in missing."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise GaugeError(f"{path} does not exist" + (f"; {missing}" if missing else "")) from None
    except (OSError, UnicodeDecodeError) as error:
        raise GaugeError(f"cannot read {path}: {error}") from None


def _read_toml(path, kind):
    path = Path(path)
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise GaugeError(f"{kind} {path} is not valid TOML: {error}") from None


def _spec(entry, source, project):
    try:
        spec = Spec(name=entry["name"], figure=entry["figure"], unit=entry.get("unit", ""),
                    min=entry.get("min"), max=entry.get("max"), about=entry.get("about", ""),
                    stretch=bool(entry.get("stretch", False)), at=entry.get("at", {}),
                    samples=int(entry.get("samples", 0)), statistic=entry.get("statistic", "worst"),
                    project=project)
    except (KeyError, TypeError, ValueError) as error:
        raise GaugeError(f"{source}: a [[spec]] row lacks or garbles {error}") from None
    if spec.min is None and spec.max is None:
        raise GaugeError(f"{source}: row {spec.name} has no limit")
    if not spec.source or not spec.quantity:
        raise GaugeError(f"{source}: row {spec.name} writes its figure as {spec.figure!r}, not SOURCE.NAME")
    unknown = set(spec.at) - {"temp", "vdd"}
    if unknown:
        raise GaugeError(f"{source}: row {spec.name} is swept over {', '.join(sorted(unknown))}, "
                         "and the datasheet reads temp and vdd only")
    return spec


def read_config(config_path):
    """Corners, spec rows, benches, cells and faults of a signoff configuration and its included limits.

    An include is taken from the folder that signoff runs in, as signoff takes it.
    """
    config = _read_toml(config_path, "signoff configuration")
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    corners, specs = {}, []
    for included in includes:
        limits = _read_toml(included, "limits file")
        for corner in limits.get("corner", []):
            corners[corner["name"]] = corner
        specs += [_spec(entry, included, project=False) for entry in limits.get("spec", [])]
    for corner in config.get("corner", []):
        corners.setdefault(corner["name"], {}).update(corner)
    specs += [_spec(entry, config_path, project=True) for entry in config.get("spec", [])]
    if not corners:
        raise GaugeError(f"{config_path} and its limits name no corner")
    names = [spec.name for spec in specs]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise GaugeError(f"{config_path}: rows {', '.join(twice)} are given twice")
    for corner in corners.values():
        for key in ("process", "temp", "vdd"):
            if key not in corner:
                raise GaugeError(f"{config_path}: corner {corner.get('name')} has no {key}")
    return {
        "corners": corners,
        "specs": specs,
        "benches": [bench["name"] for bench in config.get("bench", [])],
        "cells": {cell["name"]: cell for cell in config.get("cell", [])},
        "faults": config.get("fault", []),
    }


def expected_points(spec, corners):
    """(corner, temp, vdd) of every point of a swept row."""
    temps = spec.at.get("temp")
    vdds = spec.at.get("vdd")
    found = set()
    for name, corner in corners.items():
        for temp in temps if temps is not None else [corner["temp"]]:
            for vdd in vdds if vdds is not None else [corner["vdd"]]:
                found.add((name, float(temp), float(vdd)))
    return found


# Run files

def read_values(values_path):
    """{row: [Value]} of signoff's spec/values.csv, in file order."""
    values_path = Path(values_path)
    text = read_text(values_path, "the run wrote no values")
    reader = csv.DictReader(text.splitlines())
    if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise GaugeError(f"{values_path}: no row, where, value and unit columns")
    rows = {}
    for line, record in enumerate(reader, start=2):
        if None in record or None in record.values():
            raise GaugeError(f"{values_path}, line {line}: {len(reader.fieldnames)} fields expected")
        try:
            number = float(record["value"])
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise GaugeError(f"{values_path}, line {line}: the value {record['value']!r} of row "
                             f"{record['row']} at {record['where']} is not a number")
        rows.setdefault(record["row"], []).append(
            (Value(number, record["where"], line, record.get("netlist", "")), record["unit"]))
    if not rows:
        raise GaugeError(f"{values_path} holds no values")
    return rows


def worst(spec, values):
    """The value with the least margin to the row's limits; the first of equals."""
    return min(values, key=lambda value: spec.margin(value.value))


def split_table_line(line):
    """Cells of one markdown table line, with escaped bars kept in their cell."""
    body = line.strip()
    if not (body.startswith("|") and body.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", body[1:-1])
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def read_table(table_path):
    """{row text: {column: cell}} of signoff's spec/table.md."""
    table_path = Path(table_path)
    lines = read_text(table_path, "the run wrote no table").splitlines()
    if len(lines) < 2 or split_table_line(lines[0]) != TABLE_HEADER:
        raise GaugeError(f"{table_path}: the first line is not the header {' | '.join(TABLE_HEADER)}")
    rows = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = split_table_line(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise GaugeError(f"{table_path}, line {number}: not a row of {len(TABLE_HEADER)} cells: {line!r}")
        rows[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return rows


def read_report(report_path):
    report_path = Path(report_path)
    text = read_text(report_path, "the run wrote no report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise GaugeError(f"{report_path} is not valid JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise GaugeError(f"{report_path} has no verdict")
    if not isinstance(report.get("figures"), dict) or not isinstance(report.get("checks"), dict):
        raise GaugeError(f"{report_path} has no figures or checks")
    return report


def read_stamp(stamp_path):
    """The run's stamp: commit, changes, date and sizing_sha256, and a note where one is given."""
    stamp_path = Path(stamp_path)
    text = read_text(stamp_path, "make run writes it before signoff")
    stamp = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, equals, value = line.partition("=")
        key, value = key.strip(), value.strip()
        if not equals or not key or not value:
            raise GaugeError(f"{stamp_path}, line {number}: not 'key = value': {line!r}")
        if key in stamp:
            raise GaugeError(f"{stamp_path}, line {number}: {key} is given twice")
        stamp[key] = value
    missing = [key for key in STAMP_KEYS if key not in stamp]
    if missing:
        raise GaugeError(f"{stamp_path} lacks {', '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{7,40}", stamp["commit"]):
        raise GaugeError(f"{stamp_path}: commit {stamp['commit']!r} is no git commit")
    if stamp["changes"] not in ("yes", "no"):
        raise GaugeError(f"{stamp_path}: changes must be yes or no, not {stamp['changes']!r}")
    try:
        stamp["date"] = datetime.strptime(stamp["date"], "%Y-%m-%dT%H:%M:%SZ").replace(tzinfo=timezone.utc)
    except ValueError:
        raise GaugeError(f"{stamp_path}: date {stamp['date']!r} is not UTC as 2026-01-31T12:00:00Z") from None
    if not re.fullmatch(r"[0-9a-f]{64}", stamp["sizing_sha256"]):
        raise GaugeError(f"{stamp_path}: sizing_sha256 {stamp['sizing_sha256']!r} is no sha256")
    return stamp


def read_verdict(output_path, report):
    """The last line that signoff printed, which must carry the report's verdict."""
    output_path = Path(output_path)
    text = read_text(output_path, "make run keeps signoff's output there")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise GaugeError(f"{output_path} does not end in signoff's verdict line")
    verdict = lines[-1].split()[1]
    if verdict != report["verdict"]:
        raise GaugeError(f"{output_path} ends in {verdict} but report.json says {report['verdict']}; "
                         "they are not from one run")
    return lines[-1]


# Rows

def describe_where(where, corners):
    """A values.csv point in words, as ss, 125 °C, 2.97 V."""
    match = POINT.match(where)
    if match:
        return f"{match.group(1)}, {_number(float(match.group(2)))} °C, {_number(float(match.group(3)))} V"
    match = SAMPLE.match(where) or STATISTIC.match(where)
    if match and match.group(1) in corners:
        head = corner_words(match.group(1), corners)
        if match.re is SAMPLE:
            return f"{head}, sample {match.group(2)}"
        return f"{head}, {match.group(2).replace('3sigma', 'mean ± 3σ')} of {match.group(3)} samples"
    return where.removeprefix("the ")


def corner_words(name, corners):
    corner = corners[name]
    return f"{name}, {_number(corner['temp'])} °C, {_number(corner['vdd'])} V"


def _number(value):
    return f"{value:g}"


def _parse_point(where, values_path, value):
    match = POINT.match(where)
    try:
        return match.group(1), float(match.group(2)), float(match.group(3))
    except (AttributeError, ValueError):
        raise GaugeError(f"{values_path}, line {value.line}: {where!r} is not a point as 'tt temp=27 vdd=3.3'") from None


def check_points(spec, values, corners, values_path):
    """Hold a swept row to exactly one value at every point of its corners and conditions."""
    found = {}
    for value in values:
        point = _parse_point(value.where, values_path, value)
        if point in found:
            raise GaugeError(f"{values_path}, line {value.line}: row {spec.name} has a second value at {value.where}")
        found[point] = value
    expected = expected_points(spec, corners)
    missing = sorted(expected - set(found))
    extra = sorted(set(found) - expected)
    if missing or extra:
        words = [f"lacks {len(missing)} point(s), such as {missing[0]}" if missing else "",
                 f"has {len(extra)} point(s) outside its corners, such as {extra[0]}" if extra else ""]
        raise GaugeError(f"{values_path}: row {spec.name} {' and '.join(word for word in words if word)}")
    return found


def check_samples(spec, values, values_path):
    if spec.statistic == "worst":
        numbers = []
        for value in values:
            match = SAMPLE.match(value.where)
            if not match:
                raise GaugeError(f"{values_path}, line {value.line}: {value.where!r} names no mismatch sample")
            numbers.append(int(match.group(2)))
        if sorted(numbers) != list(range(1, spec.samples + 1)):
            raise GaugeError(f"{values_path}: row {spec.name} holds samples {_ranges(numbers)}, "
                             f"not 1 to {spec.samples}")
        return
    count = 2 if spec.statistic == "3sigma" else 1
    for value in values:
        match = STATISTIC.match(value.where)
        if not match or match.group(2) != spec.statistic or int(match.group(3)) != spec.samples:
            raise GaugeError(f"{values_path}, line {value.line}: {value.where!r} is not the {spec.statistic} "
                             f"of {spec.samples} samples")
    if len(values) != count:
        raise GaugeError(f"{values_path}: row {spec.name} holds {len(values)} values, not the {count} "
                         f"of its {spec.statistic}")


def _ranges(numbers):
    return ", ".join(map(str, sorted(numbers))) if numbers else "none"


def check_against_table(spec, values, pick, table, table_path):
    """Stop unless signoff's table agrees with the pick, the spread and the status."""
    key = spec.about or spec.name
    if key not in table:
        raise GaugeError(f"{table_path} has no line for row {spec.name} ({key!r})")
    line = table[key]
    numbers = [value.value for value in values]
    mine = {"Worst": f"{pick.value:.5g}", "Where": pick.where, "Least": f"{min(numbers):.5g}",
            "Greatest": f"{max(numbers):.5g}", "Unit": spec.unit}
    for column, text in mine.items():
        if line[column] != text:
            raise GaugeError(f"row {spec.name}: the datasheet takes {column.lower()} {text} but {table_path} "
                             f"says {line[column]}")
    status = "met" if spec.margin(pick.value) >= 0 else "missed"
    if line["Status"].split()[0] != status:
        raise GaugeError(f"row {spec.name}: {pick.value:g} {spec.unit} is {status} against its limits "
                         f"but {table_path} says {line['Status']}")
    return status


def worst_where(row, corners):
    """Point of a row's worst value in words; for mean ± 3σ, the end that it is."""
    where = describe_where(row["worst"].where, corners)
    if row["spec"].statistic == "3sigma":
        end = "+" if row["worst"].value == max(value.value for value in row["values"]) else "−"
        where = where.replace("mean ± 3σ", f"mean {end} 3σ")
    return where


def limit_text(spec):
    unit = _unit(spec.unit)
    if spec.two_sided:
        if spec.min == -spec.max:
            return f"within ±{_number(spec.max)} {unit}"
        return f"{_number(spec.min)} to {_number(spec.max)} {unit}"
    if spec.max is not None:
        return f"at most {_number(spec.max)} {unit}"
    return f"at least {_number(spec.min)} {unit}"


def _unit(unit):
    return UNITS.get(unit, unit)


def value_text(spec, number):
    signed = spec.two_sided or spec.samples
    return f"{number:+.4g} {_unit(spec.unit)}" if signed else f"{number:.4g} {_unit(spec.unit)}"


def judge_rows(config, values, table, values_path, table_path, progress):
    """Each pair row with its values, worst, typical value and status; and the rows of other blocks."""
    corners = config["corners"]
    typical = corners.get("tt")
    if typical is None:
        raise GaugeError("the configuration has no tt corner, the typical point of the datasheet")
    typical_point = ("tt", float(typical["temp"]), float(typical["vdd"]))
    measured = set(config["benches"]) | set(config["cells"])
    rows, others = [], []
    for spec in config["specs"]:
        if spec.source not in measured:
            others.append(spec)
            continue
        if spec.name not in values:
            raise GaugeError(f"{values_path} holds no value of row {spec.name} ({spec.figure})")
        units = {unit for _, unit in values[spec.name]}
        if units != {spec.unit}:
            raise GaugeError(f"{values_path}: row {spec.name} is in {', '.join(sorted(units))}, "
                             f"not in {spec.unit}")
        row_values = [value for value, _ in values[spec.name]]
        points = None
        if spec.at:
            points = check_points(spec, row_values, corners, values_path)
            if typical_point not in points:
                raise GaugeError(f"{values_path}: row {spec.name} has no value at tt, {typical_point[1]:g} C, "
                                 f"{typical_point[2]:g} V")
        elif spec.samples:
            check_samples(spec, row_values, values_path)
        elif len(row_values) != 1:
            raise GaugeError(f"{values_path}: row {spec.name} holds {len(row_values)} values, not one")
        pick = worst(spec, row_values)
        status = check_against_table(spec, row_values, pick, table, table_path)
        progress(f"datasheet: {spec.name}: worst {pick.value:.6g} {spec.unit} at {pick.where}, {status}, "
                 f"as {table_path.name} says")
        rows.append({
            "spec": spec, "values": row_values, "worst": pick, "status": status, "points": points,
            "typical": points[typical_point].value if points else None,
        })
    return rows, others, typical_point


# Linearity logs

def point_folder(where):
    return where.replace(" ", "_").replace("=", "_")


def linearity_curves(run, sizing, rows, corners, progress):
    """{point: {C: (I_ref, I_DUT, reading fF)}} from the linearity logs, checked against the run's values.

    The figures that the post script prints from each log must be the ones that signoff judged,
    so the curves are the run's own.
    """
    by_figure = {row["spec"].quantity: row for row in rows if row["spec"].source == "linearity"}
    if "cal_err_pct" not in by_figure:
        raise GaugeError("no row of the specification reads linearity.cal_err_pct")
    f_hz = sizing["timing"]["f_hz"]
    curves = {}
    for point, value in sorted(by_figure["cal_err_pct"]["points"].items()):
        log = Path(run) / "spec" / "linearity" / point_folder(value.where) / "run.log"
        vdd, pairs = post.bench_currents(log, sizing, netlist.LINEARITY_CAPS_FF)
        figures = post.linearity_figures(log, sizing, (corners[point[0]]["process"], point[1], point[2]))
        for name, row in by_figure.items():
            if name not in figures:
                continue
            judged = row["points"][point].value
            if not math.isclose(figures[name], judged, rel_tol=PRINTED_TOLERANCE, abs_tol=1e-12):
                raise GaugeError(f"{log}: the post script gives {name} = {figures[name]:.6g} but the run's "
                                 f"values say {judged:.6g}; the log, the sizing file and the values are not "
                                 "from one run")
        readings = {c: (i_ref, i_dut, estimate.calibrated_capacitance(i_ref, i_dut, vdd, f_hz) * 1e15)
                    for c, (i_ref, i_dut) in pairs.items()}
        curves[point] = readings
        progress(f"datasheet: {log}: cal_err_pct {figures['cal_err_pct']:.6g} %, reading at 50 fF "
                 f"{readings[50][2]:.4f} fF, as the run's values")
    return curves


def real_dut_readings(run, sizing, rows, cells_path, sizes_path, progress):
    """{point: {cell: (reading, C_ref)}} from the real_dut logs, checked against the run's values, with
    the real-DUT file and the drawn sizes; None when no row reads the real_dut bench."""
    by_figure = {row["spec"].quantity: row for row in rows if row["spec"].source == "real_dut"}
    if not by_figure:
        return None
    if "real_err_pct" not in by_figure:
        raise GaugeError("no row of the specification reads real_dut.real_err_pct")
    data = real_dut.load(cells_path)
    sizes = real_dut.load_sizes(sizes_path, real_dut.bench_cells(data))
    points = {}
    for point, value in sorted(by_figure["real_err_pct"]["points"].items()):
        log = Path(run) / "spec" / "real_dut" / point_folder(value.where) / "run.log"
        readings, figures = real_dut.bench_figures(log, sizing, data, post.read_measures)
        for name, row in by_figure.items():
            judged = row["points"].get(point)
            if name not in figures or judged is None:
                raise GaugeError(f"{log}: the run has no {name} at {value.where} to check the log against")
            if not math.isclose(figures[name], judged.value, rel_tol=PRINTED_TOLERANCE, abs_tol=1e-9):
                raise GaugeError(f"{log}: the post script gives {name} = {figures[name]:.6g} but the run's "
                                 f"values say {judged.value:.6g}; the log and the values are not from one run")
        points[point] = readings
        progress(f"datasheet: {log}: real_err_pct {figures['real_err_pct']:.6g} %, as the run's values")
    return {"cells": data["cells"], "sizes": sizes, "points": points}


def real_dut_worst(points, cell):
    """(error share, point) of a cell's largest |reading - C_ref|/C_ref over the points."""
    worst = None
    for point, readings in points.items():
        reading, c_ref = readings[cell]
        share = (reading - c_ref) / c_ref
        if worst is None or abs(share) > abs(worst[0]):
            worst = (share, point)
    return worst


def real_dut_lines(real, corners, typical):
    """Corner names and table lines of the real-DUT section, each corner at the typical temperature and supply."""
    names = list(corners)
    at = {point[0]: point for point in real["points"] if point[1:] == typical[1:]}
    missing = [name for name in names if name not in at]
    if missing:
        raise GaugeError(f"real_dut was not run at {', '.join(missing)}, {typical[1]:g} °C, {typical[2]:g} V")

    def error_text(reading, c_ref):
        return f"{c_ref:.2f} fF, read {reading:.2f} fF ({reading - c_ref:+.2f} fF, {(reading - c_ref) / c_ref * 100:+.2f} %)"

    lines = []
    for cell in real["cells"]:
        name = cell["name"]
        if cell["kind"] == "open":
            continue
        size = real["sizes"][name]
        kind = (f"MIM, w {cell['w_um']:g} µm, l {cell['l_um']:g} µm" if cell["kind"] == "mim" else
                "metal1 and metal2 fingers")
        share, where = real_dut_worst(real["points"], name)
        reading, worst_ref = real["points"][where][name]
        lines.append([f"`{name}`", kind, f"{size['cap_w_um']:.2f} × {size['cap_h_um']:.2f} µm",
                      f"{size['cap_area_um2']:.1f} µm²"]
                     + [error_text(*real["points"][at[corner]][name]) for corner in names]
                     + [f"{reading - worst_ref:+.2f} fF ({share * 100:+.2f} %) at "
                        f"{where[0]}, {where[1]:g} °C, {where[2]:g} V"])
    return names, lines


# Mismatch and faults

def mismatch_figures(rows, sizing, values_path):
    """Spread of the sample row and the check that the statistic row is its mean ± 3σ."""
    each = next((row for row in rows if row["spec"].samples and row["spec"].statistic == "worst"), None)
    if each is None:
        return None
    # Take the samples from the rows already read, which check_samples numbered 1 to N
    samples = {int(SAMPLE.match(value.where).group(2)): value.value for value in each["values"]}
    figures = spread.spread(samples, sizing)
    figures["row"] = each["spec"]
    figures["corner"] = SAMPLE.match(each["values"][0].where).group(1)
    for row in rows:
        spec = row["spec"]
        if spec.statistic != "3sigma" or spec.figure != each["spec"].figure:
            continue
        expected = [figures["mean_fF"] - 3 * figures["sigma_fF"], figures["mean_fF"] + 3 * figures["sigma_fF"]]
        found = sorted(value.value for value in row["values"])
        if not all(math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12) for a, b in zip(found, expected)):
            raise GaugeError(f"{values_path}: row {spec.name} holds {found} but the mean ± 3σ of the "
                             f"{len(samples)} samples of {each['spec'].name} is {expected}")
        figures["band"] = expected
        figures["band_row"] = spec
    return figures


def crossings_figures(path, sizing, stamp, config, extracted_path):
    """Timing window and resolution of the committed crossings values, which must come from this design."""
    meta, records = crossings.read_values(path)
    again = "; run make crossings again"
    if set(meta["groups"].split(",")) != set(crossings.GROUPS):
        raise GaugeError(f"crossings values {path} hold only the groups {meta['groups']}{again}")
    timing = sizing["timing"]
    for key, name in (("f_hz", "f_hz"), ("t_nov_ns", "t_nov_ns"), ("edge_ns", "t_input_edge_ns")):
        if not math.isclose(float(meta[key]), timing[name], rel_tol=1e-9):
            raise GaugeError(f"crossings values {path} were run with {key} = {meta[key]}, but the sizing file has "
                             f"{timing[name]:g}{again}")
    if meta["pair_design"] != crossings.design_digest(sizing):
        raise GaugeError(f"crossings values {path} were run on other supplies, timing or devices than the sizing "
                         f"file's{again}")
    found = design.sha256(extracted_path, "extracted pair")
    if meta["pair_extracted"] != found:
        raise GaugeError(f"crossings values {path} were run on an extracted pair with sha256 "
                         f"{meta['pair_extracted'][:12]}, but {extracted_path} has {found[:12]}{again}")
    specs = {spec.name: spec for spec in config["specs"]}
    for record in records:
        spec = specs.get(record["row"]) if record["row"] else None
        if record["row"] and (spec is None or (spec.min, spec.max) != (record["min"], record["max"])):
            raise GaugeError(f"crossings values {path} judge row {record['row']} by limits that the configuration "
                             f"no longer gives{again}")
    return {"meta": meta, "path": str(path), "window": crossings.timing_window(records, meta),
            "resolution": crossings.resolution(records, meta),
            "same_sizing": meta["pair_sizing"] == stamp["sizing_sha256"]}


def crossings_run_text(study):
    meta = study["meta"]
    changes = ", with uncommitted changes" if meta["changes"] == "yes" else ""
    sizing = "" if study["same_sizing"] else f", on sizing sha256 {meta['pair_sizing'][:12]}"
    return f"crossings run of commit {meta['commit'][:12]}{changes} on {meta['date']}{sizing}"


def patch_summary(patch_path):
    """First sentence of a fault patch's description."""
    text = read_text(patch_path, "it is the patch of a [[fault]]")
    head = text.split("\n\n")[0]
    if head.startswith(("---", "diff ")):
        raise GaugeError(f"fault patch {patch_path} has no description above its diff")
    head = " ".join(head.split()).removeprefix("Deliberate test bug:").strip()
    match = re.match(r"(.+?\.)(\s|$)", head)
    sentence = match.group(1) if match else head
    return sentence[0].upper() + sentence[1:]


def fault_rows(config, report, corners):
    specs = {spec.name: spec for spec in config["specs"]}
    checks = report["checks"].get("faults")
    if not isinstance(checks, dict) or not isinstance(checks.get("items"), list):
        raise GaugeError("report.json has no faults check")
    items = {item.get("name"): item for item in checks["items"] if isinstance(item, dict)}
    found = []
    for fault in config["faults"]:
        item = items.get(fault["name"])
        if item is None or not isinstance(item.get("text"), str):
            raise GaugeError(f"report.json has no result of the planted fault {fault['name']}")
        caught = item.get("status") == "pass"
        text = item["text"]
        match = CAUGHT.match(text)
        if not caught:
            by, reading = "not caught", text
        elif "command" in fault:
            by, reading = f"`{MAKE_OLD.sub('', fault['command'])}`", f"`{fault['says']}`"
        elif match and match.group(1) == "spec":
            by, reading = f"{match.group(2)}", spec_reading(match.group(3), corners, fault["name"], specs.get(match.group(2)))
        elif match:
            by, reading = f"{match.group(1)} ({match.group(2)})", match.group(3)
        else:
            raise GaugeError(f"report.json: the result of fault {fault['name']} names no catching check: {text!r}")
        found.append({"name": fault["name"], "does": patch_summary(fault["patch"]), "by": by, "reading": reading,
                      "caught": caught})
    return found


def spec_reading(text, corners, name, row):
    match = SPEC_TEXT.match(text)
    if not match:
        raise GaugeError(f"report.json: fault {name} gives a reading that is not signoff's row text: {text!r}")
    number, unit, limits, where, count, outside = match.groups()
    words = f"{float(number):.4g} {_unit(unit)} at {describe_where(where, corners)}"
    if count:
        words += f", {outside or 0} of {count} points outside"
    return words + (f", limit {limit_text(row)}" if row else "")


# Block description

def read_pins(readme_path, ports):
    """The Block ports table of the README, held to the cell's ports in their order."""
    readme_path = Path(readme_path)
    lines = read_text(readme_path).splitlines()
    try:
        start = lines.index("## Block ports")
    except ValueError:
        raise GaugeError(f"{readme_path} has no '## Block ports' section") from None
    table = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        cells = split_table_line(line)
        if cells is not None:
            table.append(cells)
        elif table:
            break
    if len(table) < 3 or table[0] != ["Pin", "Direction", "Level", "Function"]:
        raise GaugeError(f"{readme_path}: the Block ports table has no Pin, Direction, Level, Function header")
    pins = table[2:]
    if [pin[0] for pin in pins] != ports:
        raise GaugeError(f"{readme_path}: the Block ports table lists {' '.join(pin[0] for pin in pins)}, "
                         f"not the cell's ports {' '.join(ports)}")
    return pins


# Plots

def _figure(matplotlib_pyplot, title, xlabel, ylabel):
    figure, axes = matplotlib_pyplot.subplots(figsize=(6.4, 4.0))
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def _png(pyplot, figure):
    buffer = io.BytesIO()
    figure.tight_layout()
    # Drop the version stamp, so the same run gives the same bytes
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
    pyplot.close(figure)
    return buffer.getvalue()


def plots(curves, zero_row, cal_spec, zero_spec):
    """PNG bytes of the three plots."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    done = {}
    order = list(PROCESS_COLOURS)
    processes = sorted({point[0] for point in curves}, key=lambda name: (order.index(name) if name in order else len(order), name))

    # Plot the calibrated error at every point
    figure, axes = _figure(pyplot, f"Calibrated error, {len(curves)} points", "C (fF)", "(Ĉ − C)/C (%)")
    for point, readings in sorted(curves.items()):
        caps = sorted(readings)
        axes.plot(caps, [(readings[c][2] - c) / c * 100 for c in caps], marker="o", markersize=3, linewidth=1,
                  color=PROCESS_COLOURS.get(point[0], "black"), alpha=0.7)
    low, high = estimate.CAL_RANGE_FF
    for bar in (cal_spec.max, -cal_spec.max):
        axes.plot([low, high], [bar, bar], color="black", linestyle="--", linewidth=1)
    axes.set_xscale("log")
    caps = sorted({c for readings in curves.values() for c in readings})
    axes.set_xticks(caps, [f"{c:g}" for c in caps])
    axes.minorticks_off()
    _process_legend(axes, processes, extra=f"limit ±{cal_spec.max:g} %, {low:g} to {high:g} fF")
    done["cal_error.png"] = _png(pyplot, figure)

    # Plot the raw zero reading against temperature
    figure, axes = _figure(pyplot, "DUT branch alone with no DUT", "temperature (°C)", "zero_raw (fF)")
    styles = {}
    for point in sorted(zero_row["points"]):
        styles.setdefault(point[2], ["-", "--", ":", "-."][len(styles) % 4])
    for process in processes:
        for vdd, style in styles.items():
            line = sorted((temp, value.value) for (corner, temp, at_vdd), value in zero_row["points"].items()
                          if corner == process and at_vdd == vdd)
            if line:
                axes.plot(*zip(*line), marker="o", markersize=3, linestyle=style,
                          color=PROCESS_COLOURS.get(process, "black"), label=f"{process}, {vdd:g} V")
    if zero_spec.max is not None:
        axes.axhline(zero_spec.max, color="black", linestyle="--", linewidth=1, label=f"limit {zero_spec.max:g} fF")
    axes.legend(fontsize=7, ncol=2)
    done["zero_raw.png"] = _png(pyplot, figure)

    # Plot the DUT branch current
    figure, axes = _figure(pyplot, f"DUT branch current, {len(curves)} points", "C (fF)", "I_DUT (µA)")
    supplies = sorted({point[2] for point in curves})
    colours = dict(zip(supplies, ["tab:purple", "tab:orange", "tab:brown", "tab:gray"]))
    for point, readings in sorted(curves.items()):
        caps = sorted(readings)
        axes.plot(caps, [readings[c][1] * 1e6 for c in caps], marker="o", markersize=3, linewidth=1,
                  color=colours.get(point[2], "black"), alpha=0.7)
    for vdd, colour in colours.items():
        axes.plot([], [], color=colour, label=f"Vdd {vdd:g} V")
    axes.legend(fontsize=8)
    done["i_dut.png"] = _png(pyplot, figure)
    return done


def diagram_plot(time, traces, figures):
    """PNG bytes of the timing diagram: one period in four panels on a shared time axis."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    start = figures["shown_s"][0]
    shown = (time >= start - 1e-15) & (time <= figures["shown_s"][1] + 1e-15)
    ns = (time[shown] - start) * 1e9
    window = [(edge - start) * 1e9 for edge in figures["window_s"]]
    figure, panels = pyplot.subplots(4, 1, sharex=True, figsize=(6.4, 7.2))
    figure.suptitle("cbcm_pair, extracted, tt, 27 °C, 3.3 V, 50 fF on DUT", fontsize=10)
    for axes, roles, unit, scale in (
            (panels[0], ("php", "phn"), "V", 1.0),
            (panels[1], ("gp", "gn"), "V", 1.0),
            (panels[2], ("dut",), "V", 1.0),
            (panels[3], ("supply",), "µA", -1e6)):
        for role, colour in zip(roles, ("tab:red", "tab:blue")):
            axes.plot(ns, traces[role][shown] * scale, color=colour, linewidth=1, label=diagram.LABELS[role])
        axes.axvspan(*window, color="tab:green", alpha=0.12, linewidth=0)
        axes.set_ylabel(unit)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="upper right")
    panels[2].plot([], [], color="tab:green", alpha=0.3, linewidth=6, label="charge window")
    panels[2].legend(fontsize=7, loc="upper right")
    panels[-1].set_xlabel(f"time after {start * 1e9:g} ns (ns)")
    return _png(pyplot, figure)


def _process_legend(axes, processes, extra):
    for process in processes:
        axes.plot([], [], color=PROCESS_COLOURS.get(process, "black"), label=process)
    axes.plot([], [], color="black", linestyle="--", label=extra)
    axes.legend(fontsize=8)


# Document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def render(facts):
    sizing, stamp, rows, corners = facts["sizing"], facts["stamp"], facts["rows"], facts["corners"]
    timing, cell = sizing["timing"], facts["cell"]
    f_mhz = timing["f_hz"] / 1e6
    typical = facts["typical_point"]
    nominal_vdd = typical[2]
    per_ff_na = nominal_vdd * timing["f_hz"] * 1e-15 * 1e9
    short = {role: sizing["devices"][role]["model"].removeprefix("sky130_fd_pr__") for role in ("branch_n", "branch_p")}
    processes = ", ".join(dict.fromkeys(corner["process"] for corner in corners.values()))
    temps = sorted({point[1] for row in rows if row["points"] for point in row["points"]})
    vdds = sorted({point[2] for row in rows if row["points"] for point in row["points"]})
    vddl = sorted({corner.get("params", {}).get("vddl", sizing["supply"]["vddl"]) for corner in corners.values()})
    point_count = len(corners) * len(temps) * len(vdds)
    netlists = {value.netlist for row in rows for value in row["values"]}
    on = ("the extracted layout" if netlists <= {"layout"} else
          "the extracted layout, or on the netlist named beside the row")
    commit = stamp["commit"] + (", with uncommitted changes" if stamp["changes"] == "yes" else "")
    study = facts["crossings"]
    series = study["window"]["series"]
    gap_window = f"{series['gap_down']['edge']:g} to {series['gap_up']['edge']:g} ns"
    window_points = " and ".join(f"{p}, {t:g} °C, {v:g} V" for p, t, v in study["window"]["points"])
    out = []

    # Head
    out += [
        f"# {cell} datasheet",
        "",
        f"This file is generated by `{COMMAND}` (`obelisk-gauge datasheet`) from the last signoff run. "
        "Do not edit it. Run the command again after a new run.",
        "",
        table(["Run", ""], [
            ["commit", commit],
            ["date", stamp["date"].strftime("%Y-%m-%d %H:%M UTC")],
            ["signoff verdict", f"`{facts['verdict']}`"],
            ["sizing file", f"`{facts['sizing_path']}`, sha256 {stamp['sizing_sha256'][:12]}"],
        ] + ([["note", stamp["note"]]] if "note" in stamp else [])),
        "",
    ]

    # Description
    out += [
        "## Description",
        "",
        f"{cell} is a charge-based capacitance measurement (CBCM) pair for SKY130 at {nominal_vdd:g} V. "
        f"It contains two equal branches, a reference branch and a DUT branch. In each, a {short['branch_p']} "
        f"charges the branch node from the branch's own supply pin and an {short['branch_n']} discharges it. "
        "Both branches share the gate drivers and the 1.8 V level shifters, so their gate waveforms are the same.",
        "",
        "You connect the capacitor to be measured between DUT and VSS, drive the two 1.8 V phases PHP_L and "
        "PHN_L, and read the average currents into VDD_REF (I_ref) and VDD_DUT (I_DUT). The capacitance is",
        "",
        "    C = (I_DUT − I_ref) / (Vdd·f)",
        "",
        "The reference branch is a one-point calibration. It is the same branch without a DUT, read at the same "
        "time, supply and temperature, so the subtraction removes the branch's own load and the charge that the "
        "gate edges push through the supply. Draw any lead to the DUT a second time on REF, without the DUT, so "
        f"that it cancels too. At {nominal_vdd:g} V and {f_mhz:g} MHz, 1 fF adds {per_ff_na:.4g} nA to I_DUT.",
        "",
        table(["Pin", "Direction", "Level", "Function"], facts["pins"]),
        "",
    ]

    # Operating conditions
    out += [
        "## Operating conditions",
        "",
        table(["Condition", "Value"], [
            ["supply Vdd (VDD_REF, VDD_DUT, VDDH)", f"{min(vdds):g} to {max(vdds):g} V, {nominal_vdd:g} V nominal"],
            ["level shifter supply VDDL", " or ".join(f"{v:g} V" for v in vddl)],
            ["temperature", f"{min(temps):g} to {max(temps):g} °C"],
            ["process", processes],
            ["DUT range", f"{sizing['range']['c_min_fF']:g} to {sizing['range']['c_max_fF']:g} fF"],
        ]),
        "",
        f"Every swept figure below was simulated on {on} at each process, at {', '.join(f'{t:g}' for t in temps)} °C "
        f"and at {', '.join(f'{v:g}' for v in vdds)} V ({point_count} points).",
        "",
        "Nothing on the die generates the phases. Drive PHP_L and PHN_L with the timing below. Every row of the "
        "specification was simulated at the sizing file's timing. The window is where the offset and charge "
        f"benches held every binding row at {window_points}, with one figure stepped at a time and the others at "
        f"the sizing file's values ({crossings_run_text(study)}, `{crossings.DEFAULT_DOC}`).",
        "",
        table(["Phase timing", "Value", "Window"], [
            ["frequency f", f"{f_mhz:g} MHz", f"{series['f_down']['edge'] / 1e6:g} to {f_mhz:g} MHz"],
            ["gap from PHP_L falling to PHN_L rising, at mid-swing", f"{timing['t_nov_ns']:g} ns", gap_window],
            ["gap from PHN_L falling to PHP_L rising, at mid-swing", f"{timing['t_nov_ns']:g} ns", gap_window],
            ["input edge time, 0 to 100 %", f"{timing['t_input_edge_ns']:g} ns",
             f"{series['edge_down']['edge']:g} to {series['edge_up']['edge']:g} ns"],
            ["levels", "0 V and VDDL", ""],
        ]),
        "",
    ]

    # Electrical characteristics
    lines = []
    for row in rows:
        spec = row["spec"]
        label = LABELS.get(spec.name, spec.about or spec.name)
        marks = [word for word, flag in (("stretch", spec.stretch), ("project row", spec.project)) if flag]
        marks += sorted({value.netlist for value in row["values"]} - {"layout", ""})
        name = f"{label} (`{spec.name}`" + "".join(f", {mark}" for mark in marks) + ")"
        typical_text = value_text(spec, row["typical"]) if row["typical"] is not None else "—"
        worst_text = value_text(spec, row["worst"].value) + (", missed" if row["status"] == "missed" else "")
        lines.append([name, limit_text(spec), typical_text, worst_text, worst_where(row, corners)])
    out += [
        "## Electrical characteristics",
        "",
        f"Each row is a row of the specification, judged by signoff. Typical is the value at {typical[0]}, "
        f"{typical[1]:g} °C, {typical[2]:g} V. Worst is the value with the least margin to its limit, "
        "and Where is its point. Rows without points give their one value.",
        "",
        table(["Parameter", "Limit", "Typical", "Worst", "Where"], lines),
        "",
    ]
    for source in dict.fromkeys(spec.source for spec in facts["others"]):
        specs = [spec for spec in facts["others"] if spec.source == source]
        words = " and ".join(f"{spec.name} ({spec.figure}, {limit_text(spec)}" + (", stretch" if spec.stretch else "")
                             + ")" for spec in specs)
        block = BLOCKS.get(source, f"the bench or cell {source}")
        verbs = ("rows", "belong", "they are") if len(specs) > 1 else ("row", "belongs", "it is")
        out += [f"The {verbs[0]} {words} {verbs[1]} to {block}, which is not built yet, so {verbs[2]} not in "
                "this table.", ""]

    # Readings at the typical point
    readings = facts["curves"].get(typical)
    if readings:
        out += [
            f"### Readings at {typical[0]}, {typical[1]:g} °C, {typical[2]:g} V",
            "",
            "The linearity bench loads five pairs. Each reading is (I_DUT − I_ref)/(Vdd·f) from the currents "
            "that the bench measured.",
            "",
            table(["C", "I_ref", "I_DUT", "Reading", "Error"], [
                [f"{c:g} fF", f"{i_ref * 1e9:.2f} nA", f"{i_dut * 1e9:.1f} nA", f"{reading:.4f} fF",
                 f"{reading - c:+.4f} fF"] for c, (i_ref, i_dut, reading) in sorted(readings.items())]),
            "",
        ]

    # Mismatch
    mismatch = facts["mismatch"]
    if mismatch:
        each = mismatch["row"]
        sample_row = [["samples", f"{mismatch['samples']}, one seed each, at {corner_words(mismatch['corner'], corners)}"],
                      ["mean of the error at 50 fF", f"{mismatch['mean_fF']:+.4f} fF"],
                      ["σ of the error", f"{mismatch['sigma_fF']:.3g} fF"],
                      ["95 % band of σ (chi-square)", f"{mismatch['sigma_low_fF']:.3g} to "
                                                      f"{mismatch['sigma_high_fF']:.3g} fF"]]
        if "band" in mismatch:
            sample_row.append(["mean − 3σ, mean + 3σ", ", ".join(f"{v:+.4f} fF" for v in mismatch["band"])])
        sample_row += [["worst sample", f"sample {mismatch['worst_sample']}, {mismatch['worst_fF']:+.4f} fF"],
                       ["σ predicted by the sizing tool", f"{mismatch['predicted_sigma_fF']:.3g} fF"],
                       ["simulated over predicted σ", f"{mismatch['ratio']:.3f} (95 % band {mismatch['ratio_low']:.3g} "
                                                      f"to {mismatch['ratio_high']:.3g})"]]
        out += ["### Mismatch", "",
                "The mismatch bench reads one pair with 50 fF, each run one sample of the kit's threshold mismatch.",
                "", table(["Figure", "Value"], sample_row), ""]
        if "band" in mismatch:
            band = mismatch["band_row"]
            out += [f"`{band.name}` is judged at both ends of mean ± 3σ, so the run's values hold two figures "
                    f"for it. The electrical characteristics give the end nearer its limit, {limit_text(band)}.", ""]

    # Real DUTs
    real = facts["real_dut"]
    if real:
        names, lines = real_dut_lines(real, corners, typical)
        out += [
            "### Real DUTs",
            "",
            "The real_dut bench reads five test cells. Each holds the pair with a kit MIM capacitor or "
            "metal fingers on DUT, and a copy of the capacitor's lead on REF. A reading is held to "
            "C_ref = C_AC(DUT) − C_AC(REF), taken at 1 MHz in the same ngspice run on a copy of the cell with "
            "both phases low, so C_ref follows the capacitor corner of each process. Each corner column gives "
            f"C_ref and the reading at {typical[1]:g} °C and {typical[2]:g} V. Worst is the largest error as a "
            f"share of C_ref over all {len(real['points'])} points.",
            "",
            table(["Cell", "Capacitor", "Drawn size", "Area"] + [f"At {name}" for name in names] + ["Worst"], lines),
            "",
        ]

    # Resolution
    found = study["resolution"]
    smallest = f"{found['smallest_fF']:g} fF" if found["smallest_fF"] is not None else "none of the loads tried"
    if found["smallest_fF"] == min(crossings.RESOLUTION_LOADS_FF):
        smallest += ", the smallest load tried"
    loads = ", ".join(f"{load:g}" for load in crossings.RESOLUTION_LOADS_FF)
    out += ["### Resolution", "",
            f"Both figures come from the {crossings_run_text(study)}, on the extracted pair. The smallest C is "
            f"the smallest of {loads} fF that reads within {crossings.RESOLUTION_SHARE_PCT:g} % at every point, "
            "with every larger one. The smallest step moves the reading by three times the σ of the zero-DUT "
            f"reading over {found['samples']} mismatch seeds at tt, 27 °C, 3.3 V, plus the tester's assumed "
            "0.1 nA a channel (0.2 nA over Vdd·f). The spread covers the kit's device and MIM mismatch only, "
            "not lead or wiring mismatch.",
            "",
            table(["Figure", "Value"], [
                [f"smallest C read within {crossings.RESOLUTION_SHARE_PCT:g} % at every point", smallest],
                ["smallest step that moves the reading by 3σ plus the tester's resolution",
                 f"{found['step_fF']:.3g} fF"],
                ["σ of the zero-DUT reading", f"{found['sigma_fF']:.3g} fF"],
                ["tester's resolution over Vdd·f", f"{found['tester_fF']:.3g} fF"],
            ]),
            ""]

    # Area
    out += ["### Area", "",
            f"The layout of {cell} takes {facts['area']:.0f} µm² (its bounding box)"
            + (f", against the stretch target of {_number(facts['area_spec'].max)} µm²." if facts["area_spec"] else "."),
            ""]

    # Plots
    cal_spec = facts["cal_spec"]
    out += [
        "## Plots",
        "",
        f"The calibrated error at each load, as a share of C, at all {len(facts['curves'])} points of the "
        f"linearity bench. The dashed lines are the limit of `{cal_spec.name}`.",
        "",
        "![Calibrated error against C](datasheet/cal_error.png)",
        "",
        "The DUT branch alone with no DUT, I_DUT/(Vdd·f), before the reference is subtracted "
        f"(`{facts['zero_spec'].name}`). It is the branch's own effective load, which the calibration removes.",
        "",
        "![zero_raw against temperature](datasheet/zero_raw.png)",
        "",
        "The average current into VDD_DUT at each load and point.",
        "",
        "![I_DUT against C](datasheet/i_dut.png)",
        "",
    ]

    # Timing diagram
    shown, chart = facts["diagram_figures"], facts["diagram_stamp"]
    run_commit = chart["commit"] + (", with uncommitted changes" if chart["changes"] == "yes" else "")
    window = [(edge - shown["shown_s"][0]) * 1e9 for edge in shown["window_s"]]
    out += [
        "### Timing diagram",
        "",
        f"One period of the extracted pair at {diagram.POINT[0]}, {diagram.POINT[1]:g} °C, {diagram.POINT[2]:g} V "
        f"with {diagram.DUT_FF} fF on DUT, driven by the benches' phase model. The lowest panel is the current "
        "that VDD_DUT delivers. The shaded span is the charge window of the charge bench, "
        f"{window[0]:.2f} to {window[1]:.2f} ns into the period.",
        "",
        "![Timing diagram](datasheet/timing.png)",
        "",
        table(["Figure over the charge window", "Value"], [
            ["swing of DUT", f"{shown['swing_V']:.4f} V, against Vdd {shown['vdd']:g} V"],
            ["charge from VDD_DUT over Vdd", f"{shown['c_q_fF']:.3f} fF, against {diagram.DUT_FF} fF plus "
             f"the sizing file's C_eff, {shown['c_expected_fF']:.3f} fF"],
        ]),
        "",
        f"The diagram was made by `obelisk-gauge diagram` (deck `{chart.get('deck', 'unknown')}`) on "
        f"{chart['date']} from commit {run_commit}, on the extracted netlist `{chart.get('extracted', 'unknown')}` "
        f"(sha256 {chart['extracted_sha256'][:12]}) of the stamped sizing file.",
        "",
    ]

    # Faults
    out += [
        "## Planted faults",
        "",
        "Each fault is a patch applied to a copy of the project. signoff rebuilds the copy and must see the fault "
        "caught. The reading is the catching row's worst value.",
        "",
        table(["Fault", "What the patch does", "Caught by", "Reading"],
              [[f"`{fault['name']}`", fault["does"], fault["by"], fault["reading"]] for fault in facts["faults"]]),
        "",
    ]
    return "\n".join(out)


# Output

def write_outputs(out_dir, text, images):
    """Write every plot and then the datasheet, each under a temporary name first."""
    out_dir = Path(out_dir)
    image_dir = out_dir / NAME
    image_dir.mkdir(parents=True, exist_ok=True)
    return replace_files([*((image_dir / name, data) for name, data in images.items()),
                          (out_dir / f"{NAME}.md", text.encode())])


def replace_files(files):
    """Write each (path, bytes) under a temporary name, then rename them all; return the paths."""
    written = []
    try:
        for name, data in files:
            name = Path(name)
            name.parent.mkdir(parents=True, exist_ok=True)
            temporary = name.with_name(f".{name.name}.tmp")
            temporary.write_bytes(data)
            written.append((temporary, name))
        for temporary, name in written:
            os.replace(temporary, name)
    finally:
        for temporary, _ in written:
            temporary.unlink(missing_ok=True)
    return [name for _, name in written]


def generate(run=DEFAULT_RUN, config_path=DEFAULT_CONFIG, sizing_path=netlist.DEFAULT_SIZING,
             readme_path=DEFAULT_README, out_dir=DEFAULT_OUT, stamp_path=None, output_path=None,
             diagram_dir=diagram.DEFAULT_OUT, cells_path=real_dut.DEFAULT_CELLS, sizes_path=real_dut.DEFAULT_SIZES,
             crossings_path=DEFAULT_CROSSINGS, extracted_path=DEFAULT_EXTRACTED, progress=print):
    """Read a signoff run and write the datasheet and its plots; return the paths written."""
    run = Path(run)
    stamp_path = Path(stamp_path or f"{run}.run")
    output_path = Path(output_path or f"{run}.out")
    values_path, table_path, report_path = run / "spec" / "values.csv", run / "spec" / "table.md", run / "report.json"

    # Tie the sizing file to the run
    stamp = read_stamp(stamp_path)
    found = design.sha256(sizing_path)
    if found != stamp["sizing_sha256"]:
        raise GaugeError(f"sizing file {sizing_path} has sha256 {found[:12]}, but the run in {run} used "
                         f"{stamp['sizing_sha256'][:12]} ({stamp_path}); run make run again")
    sizing = design.load(sizing_path)
    progress(f"datasheet: run of commit {stamp['commit']} on {stamp['date']:%Y-%m-%d %H:%M} UTC, "
             f"sizing {found[:12]} as stamped")

    # Read the run
    report = read_report(report_path)
    verdict = read_verdict(output_path, report)
    progress(f"datasheet: {verdict}")
    config = read_config(config_path)
    study = crossings_figures(crossings_path, sizing, stamp, config, extracted_path)
    progress(f"datasheet: crossings of commit {study['meta']['commit'][:12]}, gap window "
             f"{study['window']['series']['gap_down']['edge']:g} to {study['window']['series']['gap_up']['edge']:g} ns, "
             f"smallest step {study['resolution']['step_fF']:.4f} fF")
    cell = sizing.get("cell", "cbcm_pair")
    if cell not in config["cells"]:
        raise GaugeError(f"{config_path} has no [[cell]] {cell}")
    values = read_values(values_path)
    table_rows = read_table(table_path)
    progress(f"datasheet: {sum(map(len, values.values()))} values of {len(values)} rows in {values_path}")
    rows, others, typical_point = judge_rows(config, values, table_rows, values_path, table_path, progress)
    pins = read_pins(readme_path, config["cells"][cell].get("ports", "").split())

    # Check the area against the report
    area_key = f"{cell}.area_um2"
    area = report["figures"].get(area_key)
    if not isinstance(area, (int, float)) or not math.isfinite(area):
        raise GaugeError(f"{report_path} has no figure {area_key}")
    area_row = next((row for row in rows if row["spec"].figure == area_key), None)
    if area_row and not math.isclose(area_row["worst"].value, area, rel_tol=1e-9):
        raise GaugeError(f"{report_path} gives {area_key} = {area:g} but {values_path} gives "
                         f"{area_row['worst'].value:g}")
    progress(f"datasheet: area {area:.1f} um2 from {report_path.name}")

    # Read the curves and the other figures
    curves = linearity_curves(run, sizing, rows, config["corners"], progress)
    real = real_dut_readings(run, sizing, rows, cells_path, sizes_path, progress)
    mismatch = mismatch_figures(rows, sizing, values_path)
    if mismatch:
        progress(f"datasheet: mismatch mean {mismatch['mean_fF']:.5f} fF, sigma {mismatch['sigma_fF']:.5f} fF "
                 + (f"mean ± 3 sigma {mismatch['band'][0]:.5f} to {mismatch['band'][1]:.5f} fF, as values.csv"
                    if "band" in mismatch else ""))
    faults = fault_rows(config, report, config["corners"])
    progress(f"datasheet: {sum(fault['caught'] for fault in faults)} of {len(faults)} planted faults caught")
    diagram_stamp, time, traces, diagram_figures = diagram.read(diagram_dir, sizing, sizing_path)
    progress(f"datasheet: timing diagram from {Path(diagram_dir) / diagram.RAW}, DUT swing "
             f"{diagram_figures['swing_V']:.4f} V, charge over Vdd {diagram_figures['c_q_fF']:.3f} fF")
    zero_row = next((row for row in rows if row["spec"].figure == "offset.zero_raw"), None)
    if zero_row is None or not zero_row["points"]:
        raise GaugeError("no swept row of the specification reads offset.zero_raw")
    cal_spec = next(row["spec"] for row in rows if row["spec"].figure == "linearity.cal_err_pct")
    facts = {
        "sizing": sizing, "sizing_path": sizing_path, "stamp": stamp, "verdict": verdict, "cell": cell,
        "rows": rows, "others": others, "corners": config["corners"], "typical_point": typical_point,
        "pins": pins, "curves": curves, "mismatch": mismatch, "faults": faults, "area": area,
        "area_spec": area_row["spec"] if area_row else None, "cal_spec": cal_spec, "zero_spec": zero_row["spec"],
        "diagram_stamp": diagram_stamp, "diagram_figures": diagram_figures, "real_dut": real, "crossings": study,
    }
    text = render(facts)
    images = plots(curves, zero_row, cal_spec, zero_row["spec"])
    images["timing.png"] = diagram_plot(time, traces, diagram_figures)

    # Write only now that every input is read
    written = write_outputs(out_dir, text, images)
    for path in written:
        progress(f"datasheet: wrote {path}")
    return written
