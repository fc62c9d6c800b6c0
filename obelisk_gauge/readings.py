"""Tester readings to capacitance."""

import csv
import math
import os
import tempfile
from pathlib import Path

from . import estimate
from .errors import GaugeError

# Input columns, in SI units
COLUMNS = {"vdd_V": "vdd", "f_Hz": "f", "i_ref_A": "i_ref", "i_dut_A": "i_dut"}
SITE = "site"
TEMP = "temp_C"
RESULT_COLUMNS = ("c_fF", "raw_fF", "i_ref_low_A", "i_ref_high_A", "flags")


def number(text, column, where):
    """Read one cell as a finite number, or stop with where and the column named."""
    # Refuse digit groups, which float() takes
    try:
        if "_" in text:
            raise ValueError(text)
        value = float(text)
    except ValueError:
        raise GaugeError(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise GaugeError(f"{where}: {column} {text!r} is not a finite number")
    return value


def records(path, kind):
    """Yield (line number, cells) of every record of a CSV file that is not blank."""
    # Number each record by the line it starts on; a quoted cell may hold a line break
    try:
        with path.open(newline="", encoding="utf-8-sig") as handle:
            reader = csv.reader(handle)
            start = 1
            for row in reader:
                if any(cell.strip() for cell in row):
                    yield start, row
                start = reader.line_num + 1
    except FileNotFoundError:
        raise GaugeError(f"{kind} {path} does not exist") from None
    except OSError as error:
        raise GaugeError(f"{kind} {path} can't be read: {error.strerror}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise GaugeError(f"{kind} {path} is not a CSV text file: {error}") from None


def check_header(path, line, header, required, result_columns, needs):
    """Refuse a header with a column twice, a required column missing or a result column."""
    duplicates = sorted({name for name in header if header.count(name) > 1})
    if duplicates:
        raise GaugeError(f"{path} line {line}: column {', '.join(duplicates)} appears twice")
    missing = [name for name in required if name not in header]
    if missing:
        raise GaugeError(f"{path} line {line}: no column {', '.join(missing)}; {needs}")
    clashes = [name for name in result_columns if name in header]
    if clashes:
        raise GaugeError(f"{path} line {line}: column {', '.join(clashes)} is a result column")


def write_rows(out_path, header, result_columns, rows):
    """Write the header with the result columns and rows of (cells, result texts) whole to out_path."""
    # Write beside the target, then move into place
    out_path.parent.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", newline="", dir=out_path.parent, prefix=f".{out_path.name}.",
                                         delete=False)
    try:
        with handle:
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow([*header, *result_columns])
            for cells, texts in rows:
                writer.writerow([cells[name] for name in header] + list(texts))
        os.replace(handle.name, out_path)
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise


def read(path):
    """Return (header, [(line number, {column: text}, reading)]) from a readings file."""
    path = Path(path)
    numbered = list(records(path, "readings file"))

    # Check the header
    if not numbered:
        raise GaugeError(f"readings file {path} is empty")
    header_line, header = numbered[0]
    header = [cell.strip() for cell in header]
    check_header(path, header_line, header, (SITE, *COLUMNS), RESULT_COLUMNS,
                 f"a readings file needs {SITE}, {', '.join(COLUMNS)} and may add {TEMP}")
    if len(numbered) == 1:
        raise GaugeError(f"readings file {path} has a header and no readings")

    # Read each row
    rows = []
    for line, row in numbered[1:]:
        site = row[header.index(SITE)].strip() if len(row) > header.index(SITE) else ""
        where = f"{path} line {line}" + (f" (site {site})" if site else "")
        if len(row) != len(header):
            raise GaugeError(f"{where}: {len(row)} fields, the header has {len(header)}")
        cells = dict(zip(header, (cell.strip() for cell in row)))
        if not site:
            raise GaugeError(f"{where}: no site name")
        reading = {key: number(cells[column], column, where) for column, key in COLUMNS.items()}
        for key, column in (("vdd", "vdd_V"), ("f", "f_Hz")):
            if reading[key] <= 0:
                raise GaugeError(f"{where}: {column} must be positive, not {cells[column]}")
        reading["temp"] = number(cells[TEMP], TEMP, where) if cells.get(TEMP) else None
        rows.append((line, cells, reading))
    return header, rows


def _format(value):
    return f"{value:.12g}"


def write_results(readings_path, sizing, out_path):
    """Estimate every reading and write the result file whole; return the results."""
    readings_path, out_path = Path(readings_path), Path(out_path)
    if out_path.exists() and out_path.resolve() == readings_path.resolve():
        raise GaugeError(f"the result file {out_path} would overwrite the readings")
    estimate.check_sizing(sizing)
    header, records = read(readings_path)

    # Estimate every row before writing any
    results = []
    for line, cells, reading in records:
        try:
            result = estimate.estimate(reading, sizing)
        except GaugeError as error:
            raise GaugeError(f"{readings_path} line {line} (site {cells[SITE]}): {error}") from None
        results.append((cells, result))

    write_rows(out_path, header, RESULT_COLUMNS, [
        (cells, [_format(result["c_fF"]), _format(result["raw_fF"]), _format(result["i_ref_low_A"]),
                 _format(result["i_ref_high_A"]), " ".join(result["flags"])]) for cells, result in results])
    return results
