"""Ring-oscillator readings to capacitance."""

import math
from pathlib import Path

from . import design, readings, ring
from .errors import GaugeError

FORMAT = ring.FORMAT
CELL = ring.CELL

# Input columns, frequencies in Hz and C_X in fF
COLUMNS = {"f_ref_Hz": "f_ref", "f_x_Hz": "f_x", "f_dut_Hz": "f_dut", "c_x_fF": "c_x"}
SITE = "site"
RESULT_COLUMNS = ("c_dut_fF", "shift_dut_ns", "shift_x_ns", "flags")
FLAGS = {
    "f_ref_out_of_band": "f_ref outside the ring sizing file's reading band",
    "wrong_sign": "a load shift is zero or negative, though every load must slow the ring",
    "out_of_range": "C_DUT outside the ring sizing file's range",
}


def _positive(section, section_name, key, name):
    if key not in section:
        raise GaugeError(f"{name}: no {section_name}.{key}")
    value = section[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise GaugeError(f"{name}: {section_name}.{key} must be a positive number, not {value!r}")
    return float(value)


def check_sizing(sizing, name="ring sizing file"):
    """Refuse a ring sizing whose cell, range or reading band can't be used."""
    if sizing.get("cell") != CELL:
        raise GaugeError(f"{name}: the cell is {sizing.get('cell')!r}, not {CELL}")

    # Check the range and the reading band
    for section_name, low_key, high_key in (("range", "c_min_fF", "c_max_fF"),
                                            ("reading", "f_ref_low_hz", "f_ref_high_hz")):
        section = sizing.get(section_name)
        if not isinstance(section, dict):
            raise GaugeError(f"{name}: no {section_name} section")
        low = _positive(section, section_name, low_key, name)
        high = _positive(section, section_name, high_key, name)
        if low >= high:
            raise GaugeError(f"{name}: {section_name}.{low_key} {low:g} is not below {high_key} {high:g}")


def load_sizing(path):
    """Read and check a ring sizing file; return its contents as a dict."""
    sizing = design.read_json(path, "ring sizing file", FORMAT)
    check_sizing(sizing, f"ring sizing file {path}")
    return sizing


def is_ring_file(path):
    """Tell from its header whether a readings file holds ring readings rather than pair readings."""
    path = Path(path)
    records = readings.records(path, "readings file")
    try:
        _, header = next(records)
    except StopIteration:
        raise GaugeError(f"readings file {path} is empty") from None
    finally:
        records.close()

    # Take any ring column as the mark, even inside a cell, so that a ring file with a column missing or
    # the wrong separator is refused by the ring reader rather than the pair reader
    return any(column in cell for cell in header for column in COLUMNS)


def read(path):
    """Return (header, [(line number, {column: text}, reading)]) from a ring readings file."""
    path = Path(path)
    numbered = list(readings.records(path, "ring readings file"))

    # Check the header
    if not numbered:
        raise GaugeError(f"ring readings file {path} is empty")
    header_line, header = numbered[0]
    header = [cell.strip() for cell in header]
    separator = " (the columns must be separated by commas)" if len(header) == 1 else ""
    readings.check_header(path, header_line, header, (SITE, *COLUMNS), RESULT_COLUMNS,
                          f"a ring readings file needs {SITE}, {', '.join(COLUMNS)}{separator}")
    if len(numbered) == 1:
        raise GaugeError(f"ring readings file {path} has a header on line {header_line} and no readings")

    # Read each row
    site_index = header.index(SITE)
    records = []
    for number, row in numbered[1:]:
        site = row[site_index].strip() if len(row) > site_index else ""
        where = f"{path} line {number}" + (f" (site {site})" if site else "")
        if len(row) != len(header):
            raise GaugeError(f"{where}: {len(row)} fields, the header has {len(header)}")
        cells = dict(zip(header, (cell.strip() for cell in row)))
        if not site:
            raise GaugeError(f"{where}: no site name")
        reading = {key: readings.number(cells[column], column, where) for column, key in COLUMNS.items()}
        for column, key in COLUMNS.items():
            if reading[key] <= 0:
                raise GaugeError(f"{where}: {column} must be positive, not {cells[column]}")

        # Refuse a frequency so low that its period overflows
        for column in ("f_ref_Hz", "f_x_Hz", "f_dut_Hz"):
            if not math.isfinite(1.0 / reading[COLUMNS[column]]):
                raise GaugeError(f"{where}: {column} {cells[column]} has no finite period")
        records.append((number, cells, reading))
    return header, records


def _format(value):
    return f"{value:.12g}"


def estimate(reading, sizing):
    """Return C_DUT, both period shifts and the flags of one site's reading."""
    shift_dut = 1.0 / reading["f_dut"] - 1.0 / reading["f_ref"]
    shift_x = 1.0 / reading["f_x"] - 1.0 / reading["f_ref"]

    # Leave C_DUT undefined when C_X did not move the ring
    c_dut = reading["c_x"] * shift_dut / shift_x if shift_x != 0 else math.nan

    # Collect the flags
    band, limits = sizing["reading"], sizing["range"]
    flags = []
    if not band["f_ref_low_hz"] <= reading["f_ref"] <= band["f_ref_high_hz"]:
        flags.append("f_ref_out_of_band")
    if shift_dut <= 0 or shift_x <= 0:
        flags.append("wrong_sign")

    # Compare C_DUT as it is written, because rounding puts a reading made on a range end either side of it
    written = float(_format(c_dut))
    if not math.isnan(written) and not limits["c_min_fF"] <= written <= limits["c_max_fF"]:
        flags.append("out_of_range")
    return {"c_dut_fF": c_dut, "shift_dut_ns": shift_dut * 1e9, "shift_x_ns": shift_x * 1e9, "flags": flags}


def write_results(readings_path, sizing, out_path):
    """Estimate every ring reading and write the result file whole; return the results."""
    readings_path, out_path = Path(readings_path), Path(out_path)
    if out_path.exists() and out_path.resolve() == readings_path.resolve():
        raise GaugeError(f"the result file {out_path} would overwrite the readings")
    check_sizing(sizing)
    header, records = read(readings_path)
    results = [(cells, estimate(reading, sizing)) for _, cells, reading in records]

    readings.write_rows(out_path, header, RESULT_COLUMNS, [
        (cells, [_format(result["c_dut_fF"]), _format(result["shift_dut_ns"]), _format(result["shift_x_ns"]),
                 " ".join(result["flags"])]) for cells, result in results])
    return results
