"""Ring-oscillator readings through the estimate command."""

import contextlib
import csv
import io
import math
import shutil

import pytest

from obelisk_gauge import cli, readings, ring_readings
from obelisk_gauge.errors import GaugeError

READINGS_NAME = "ring_readings.csv"
SIZING_NAME = "ring_sizing_reading.json"
RESULT_COLUMNS = ["c_dut_fF", "shift_dut_ns", "shift_x_ns", "flags"]
OLD_RESULTS = "site,c_dut_fF\nkept,1.0\n"

# Most rows of ring_readings.csv are a ring of T_ref = 10 ns that every fF slows by 7.5 ps,
#   f = 1/(T_ref + C * 7.5 ps), with C_X = 60 fF, so a shift of 0.45 ns
# The sizing case reads from 20 to 200 fF, with f_ref from 41 to 160 MHz.
T_REF_S = 10e-9
SHIFT_S_PER_FF = 7.5e-12
C_X_FF = 60.0


def run_estimate(readings_path, out_path, sizing_path=None):
    """Run obelisk-gauge estimate in this process; return (exit code, stdout, stderr)."""
    argv = ["estimate", str(readings_path), "--out", str(out_path)]
    if sizing_path is not None:
        argv += ["--sizing", str(sizing_path)]
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = cli.main(argv)
    return code, stdout.getvalue().strip(), stderr.getvalue().strip()


def read_rows(path):
    """Return (header, [row as a list of cells]) of a CSV file."""
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(handle) if row]
    return rows[0], rows[1:]


@pytest.fixture(scope="module")
def result_file(cases, tmp_path_factory):
    """The result file of ring_readings.csv, estimated once for the module."""
    out = tmp_path_factory.mktemp("ring") / "results.csv"
    code, stdout, stderr = run_estimate(cases / READINGS_NAME, out, cases / SIZING_NAME)
    print(stdout)
    assert code == 0, f"estimate refused {READINGS_NAME}: {stderr}"
    return out


@pytest.fixture(scope="module")
def results(result_file):
    """{site: {column: text}} of the result file."""
    header, rows = read_rows(result_file)
    return {row[header.index("site")]: dict(zip(header, row)) for row in rows}


def hand_frequency(c_ff, t_ref_s=T_REF_S):
    return 1.0 / (t_ref_s + c_ff * SHIFT_S_PER_FF)


@pytest.mark.parametrize("site, c_dut_ff", [("dut_20f", 20.0), ("dut_200f", 200.0)])
def test_reading_at_the_ends_of_the_range(results, site, c_dut_ff):
    row = results[site]

    # Check the case row against the hand periods
    hand = {"f_ref_Hz": 1.0 / T_REF_S, "f_x_Hz": hand_frequency(C_X_FF), "f_dut_Hz": hand_frequency(c_dut_ff)}
    for column, value in hand.items():
        print(f"{site}: {column} = {row[column]}, by hand {value!r}")
        assert float(row[column]) == pytest.approx(value, rel=1e-12), f"the case row's {column} is not the hand value"

    # Compare the reading and both shifts
    expected = {"c_dut_fF": c_dut_ff, "shift_dut_ns": c_dut_ff * SHIFT_S_PER_FF * 1e9,
                "shift_x_ns": C_X_FF * SHIFT_S_PER_FF * 1e9}
    for column, value in expected.items():
        print(f"{site}: {column} = {row[column]}, expected {value}")
        assert float(row[column]) == pytest.approx(value, rel=1e-9), f"{site}: {column} = {row[column]}, not {value}"
    assert row["flags"] == "", f"{site} on the end of the range carries {row['flags']!r}"


def test_reading_takes_period_shifts(results):
    # Row shift_30pct: T_ref 10 ns, T_x 13 ns (30 %), T_dut 16 ns, C_X 60 fF
    #   periods: 60 * (16 - 10) / (13 - 10) = 120 fF
    #   frequencies: 60 * (100 - 62.5) / (100 - 76.923) MHz = 97.5 fF
    row = results["shift_30pct"]
    f_ref, f_x, f_dut = (float(row[column]) for column in ("f_ref_Hz", "f_x_Hz", "f_dut_Hz"))
    by_periods = C_X_FF * (16.0 - 10.0) / (13.0 - 10.0)
    by_frequencies = C_X_FF * (f_ref - f_dut) / (f_ref - f_x)
    print(f"shift_30pct: tool {row['c_dut_fF']} fF, periods {by_periods} fF, frequencies {by_frequencies:.6g} fF")

    # Make sure the case tells the two apart
    assert by_frequencies == pytest.approx(97.5, rel=1e-9), f"the case row gives {by_frequencies} fF by frequencies"
    assert abs(by_frequencies - by_periods) > 20.0, "the case row does not tell periods from frequencies"
    assert float(row["c_dut_fF"]) == pytest.approx(by_periods, rel=1e-9), \
        f"shift_30pct reads {row['c_dut_fF']} fF, not {by_periods} fF by periods"
    assert float(row["shift_dut_ns"]) == pytest.approx(6.0, rel=1e-9), f"shift_dut_ns is {row['shift_dut_ns']}"
    assert float(row["shift_x_ns"]) == pytest.approx(3.0, rel=1e-9), f"shift_x_ns is {row['shift_x_ns']}"


# Each case: flag, sites just past its limit, sites on or just inside it
FLAG_CASES = [
    # f_ref 40.99 MHz against 41 MHz, and 41 and 41.01 MHz
    ("f_ref_out_of_band", ["band_low_past"], ["band_low_on", "band_low_inside"]),
    # f_ref 160.01 MHz against 160 MHz, and 160 and 159.99 MHz
    ("f_ref_out_of_band", ["band_high_past"], ["band_high_on", "band_high_inside"]),
    # C_DUT 19.9 fF against 20 fF, and 20 and 20.1 fF
    ("out_of_range", ["range_low_past"], ["dut_20f", "range_low_inside"]),
    # C_DUT 200.1 fF against 200 fF, and 200 and 199.9 fF
    ("out_of_range", ["range_high_past"], ["dut_200f", "range_high_inside"]),
]


@pytest.mark.parametrize("flag, past, inside", FLAG_CASES, ids=[case[1][0].removesuffix("_past") for case in FLAG_CASES])
def test_flag_rises_just_past_its_limit(results, flag, past, inside):
    for site, expected in [(site, [flag]) for site in past] + [(site, []) for site in inside]:
        row = results[site]
        flags = row["flags"].split()
        print(f"{site}: f_ref {row['f_ref_Hz']} Hz, c_dut_fF {row['c_dut_fF']}, flags {flags}, expected {expected}")
        assert flags == expected, f"{site} carries flags {flags}, not {expected}"


# Each case: site, C_DUT in fF or None for nan, flags
#   dut_shift_negative: T_dut 9.9 ns, 60 * -0.1 / 0.45 = -13.33 fF
#   x_shift_negative: T_x 9.55 ns, T_dut 10.75 ns, 60 * 0.75 / -0.45 = -100 fF
#   both_shifts_negative: T_x 9.55 ns, T_dut 9.25 ns, 60 * -0.75 / -0.45 = 100 fF, in range but still wrong
#   dut_shift_zero: f_dut = f_ref, 0 fF
#   x_shift_zero: f_x = f_ref, so C_DUT can't be formed
SIGN_CASES = [
    ("dut_shift_negative", -40.0 / 3.0, ["wrong_sign", "out_of_range"]),
    ("x_shift_negative", -100.0, ["wrong_sign", "out_of_range"]),
    ("both_shifts_negative", 100.0, ["wrong_sign"]),
    ("dut_shift_zero", 0.0, ["wrong_sign", "out_of_range"]),
    ("x_shift_zero", None, ["wrong_sign"]),
]


@pytest.mark.parametrize("site, c_dut_ff, flags", SIGN_CASES, ids=[case[0] for case in SIGN_CASES])
def test_shift_that_does_not_slow_the_ring_is_flagged(results, site, c_dut_ff, flags):
    row = results[site]
    print(f"{site}: c_dut_fF {row['c_dut_fF']}, shifts {row['shift_dut_ns']} and {row['shift_x_ns']} ns, "
          f"flags {row['flags']!r}, expected {c_dut_ff} fF and {flags}")
    if c_dut_ff is None:
        assert row["c_dut_fF"] == "nan", f"{site} reads {row['c_dut_fF']} fF, not nan"
    else:
        assert float(row["c_dut_fF"]) == pytest.approx(c_dut_ff, rel=1e-9, abs=1e-12), f"{site} reads {row['c_dut_fF']}"
    assert row["flags"].split() == flags, f"{site} carries {row['flags']!r}, not {flags}"


def test_every_flag_has_a_case():
    covered = {case[0] for case in FLAG_CASES} | {flag for case in SIGN_CASES for flag in case[2]}
    print(f"flags with cases {sorted(covered)}, flags of the ring reader {sorted(ring_readings.FLAGS)}")
    assert covered == set(ring_readings.FLAGS), f"flags without a case: {set(ring_readings.FLAGS) - covered}"


def test_result_keeps_input_columns_and_order(cases, result_file):
    in_header, in_rows = read_rows(cases / READINGS_NAME)
    out_header, out_rows = read_rows(result_file)
    print(f"input header {in_header}")
    print(f"result header {out_header}")
    assert out_header == in_header + RESULT_COLUMNS, f"result header is {out_header}"

    # Compare row by row
    assert len(out_rows) == len(in_rows), f"{len(in_rows)} readings gave {len(out_rows)} results"
    for line, (given, written) in enumerate(zip(in_rows, out_rows), 2):
        assert written[:len(in_header)] == given, f"line {line} came out as {written}, from {given}"


# Each case: ring readings file in tests/cases, or None for one that does not exist, and words the message must hold
GARBLED = [
    pytest.param("ring_missing_column.csv", ["line 1", "f_x_Hz"], id="missing_column"),
    pytest.param("ring_twice.csv", ["line 1", "f_x_Hz", "twice"], id="column_twice"),
    pytest.param("ring_result_column.csv", ["line 1", "c_dut_fF", "result column"], id="result_column"),
    pytest.param("ring_semicolons.csv", ["line 1", "f_ref_Hz", "commas"], id="semicolons"),
    pytest.param("ring_utf16.csv", ["not a CSV text file"], id="utf16"),
    pytest.param("ring_not_a_number.csv", ["line 3", "site B2", "f_dut_Hz", "'n/a'"], id="not_a_number"),
    pytest.param("ring_letter_in_number.csv", ["line 4", "site C3", "f_x_Hz"], id="letter_in_number"),
    pytest.param("ring_digit_groups.csv", ["line 3", "site B2", "f_ref_Hz"], id="digit_groups"),
    pytest.param("ring_nan.csv", ["line 3", "site B2", "f_ref_Hz", "finite"], id="nan"),
    pytest.param("ring_negative_f.csv", ["line 3", "site B2", "f_x_Hz", "positive"], id="negative_f"),
    pytest.param("ring_zero_c_x.csv", ["line 3", "site B2", "c_x_fF", "positive"], id="zero_c_x"),
    pytest.param("ring_no_period.csv", ["line 3", "site B2", "f_dut_Hz", "period"], id="no_period"),
    # A blank line 3 is skipped but still counted
    pytest.param("ring_field_count.csv", ["line 5", "site D4", "6 fields"], id="field_count"),
    pytest.param("ring_missing_site.csv", ["line 3", "no site"], id="missing_site"),
    # A quoted line break in a note moves the rows after it down a line
    pytest.param("ring_quoted_break.csv", ["line 4", "site B2", "f_dut_Hz"], id="quoted_break"),
    pytest.param("ring_header_only.csv", ["line 1", "no readings"], id="header_only"),
    pytest.param("ring_empty.csv", ["empty"], id="empty"),
    pytest.param(None, ["does not exist"], id="missing_file"),
]


@pytest.mark.parametrize("name, words", GARBLED)
def test_garbled_ring_readings_are_refused(cases, tmp_path, name, words):
    readings_path = cases / name if name else tmp_path / "ring_absent.csv"

    # Refuse into an empty folder
    out = tmp_path / "results.csv"
    code, stdout, stderr = run_estimate(readings_path, out, cases / SIZING_NAME)
    print(f"{readings_path.name}: exit {code}, message {stderr!r}")
    assert code == 1, f"estimate gave exit code {code} for {readings_path.name}: {stdout}"
    assert stderr.startswith("obelisk-gauge: error:"), f"the message is {stderr!r}"
    assert str(readings_path) in stderr, f"the message does not name {readings_path}: {stderr!r}"
    for word in words:
        assert word in stderr, f"the message does not say {word!r}: {stderr!r}"
    left = sorted(path.name for path in tmp_path.iterdir())
    print(f"  files left {left}")
    assert left == [], f"a refused input left {left}"

    # Refuse onto an old result file
    out.write_text(OLD_RESULTS)
    code, stdout, stderr = run_estimate(readings_path, out, cases / SIZING_NAME)
    left = sorted(path.name for path in tmp_path.iterdir())
    print(f"  over an old result file: exit {code}, files left {left}")
    assert code == 1, f"estimate gave exit code {code} over an old result file"
    assert out.read_text() == OLD_RESULTS, f"a refused input changed the old result file to {out.read_text()!r}"
    assert left == [out.name], f"a refused input left {left}"


@pytest.mark.parametrize("name", ["missing", "readings_empty.csv", "."])
def test_header_check_gives_the_pair_reader_message(cases, tmp_path, name):
    readings_path = tmp_path / "absent.csv" if name == "missing" else cases / name
    with pytest.raises(GaugeError) as pair_error:
        readings.read(readings_path)

    # Compare with the message of the command
    code, stdout, stderr = run_estimate(readings_path, tmp_path / "results.csv", cases / SIZING_NAME)
    print(f"{readings_path.name}: pair reader {str(pair_error.value)!r}, command {stderr!r}")
    assert code == 1, f"estimate gave exit code {code} for {readings_path.name}"
    assert stderr == f"obelisk-gauge: error: {pair_error.value}", f"the command says {stderr!r}"


def test_byte_order_mark_is_read(cases, tmp_path):
    readings_path = tmp_path / "ring_bom.csv"
    readings_path.write_bytes(b"\xef\xbb\xbf" + (cases / READINGS_NAME).read_bytes())
    out = tmp_path / "results.csv"
    code, stdout, stderr = run_estimate(readings_path, out, cases / SIZING_NAME)
    print(f"ring readings with a byte order mark: exit {code}, {stdout.splitlines()[0] if stdout else stderr}")
    assert code == 0, f"a ring file saved with a byte order mark was refused: {stderr}"
    assert out.read_text().startswith("lot,site,"), "the result's header does not start with lot,site"


def test_result_over_the_readings_is_refused(cases, tmp_path):
    readings_path = tmp_path / READINGS_NAME
    shutil.copy(cases / READINGS_NAME, readings_path)
    with pytest.raises(GaugeError, match="would overwrite the readings") as error:
        ring_readings.write_results(readings_path, ring_readings.load_sizing(cases / SIZING_NAME), readings_path)
    print(f"result onto its readings: {error.value}")
    assert readings_path.read_bytes() == (cases / READINGS_NAME).read_bytes(), "the readings were changed"


# Each case: ring sizing file in tests/cases and words the message must hold
BAD_SIZINGS = [
    pytest.param("ring_sizing_wrong_cell.json", ["cbcm_pair", "ring_monitor"], id="wrong_cell"),
    pytest.param("ring_sizing_no_band.json", ["no reading section"], id="no_band"),
    pytest.param("ring_sizing_band_reversed.json", ["f_ref_low_hz", "not below"], id="band_reversed"),
    pytest.param("ring_sizing_band_equal.json", ["f_ref_low_hz", "not below"], id="band_equal"),
    pytest.param("ring_sizing_band_zero.json", ["f_ref_low_hz", "positive"], id="band_zero"),
    pytest.param("ring_sizing_band_text.json", ["f_ref_high_hz", "positive"], id="band_text"),
    pytest.param("ring_sizing_no_range.json", ["no range section"], id="no_range"),
    pytest.param("ring_sizing_range_reversed.json", ["c_min_fF", "not below"], id="range_reversed"),
    pytest.param("ring_sizing_range_negative.json", ["c_min_fF", "positive"], id="range_negative"),
    pytest.param("sizing_estimator.json", ["obelisk-gauge ring sizing 1"], id="pair_sizing"),
]


@pytest.mark.parametrize("name, words", BAD_SIZINGS)
def test_bad_ring_sizing_is_refused(cases, tmp_path, name, words):
    with pytest.raises(GaugeError) as error:
        ring_readings.load_sizing(cases / name)
    message = str(error.value)
    print(f"{name}: {message}")
    assert name in message, f"the message does not name {name}: {message!r}"
    for word in words:
        assert word in message, f"the message does not say {word!r}: {message!r}"

    # Refuse through the command, leaving no result
    out = tmp_path / "results.csv"
    code, stdout, stderr = run_estimate(cases / READINGS_NAME, out, cases / name)
    assert code == 1 and stderr == f"obelisk-gauge: error: {message}", f"the command gave {code}, {stderr!r}"
    assert not out.exists(), "a refused sizing left a result file"


def test_command_reads_a_ring_file(cases, tmp_path):
    out = tmp_path / "results.csv"
    code, stdout, stderr = run_estimate(cases / READINGS_NAME, out, cases / SIZING_NAME)
    print(stdout)
    assert code == 0, f"estimate gave exit code {code}: {stderr}"
    header, rows = read_rows(out)
    assert header[-len(RESULT_COLUMNS):] == RESULT_COLUMNS, f"the result columns are {header}"

    # Check the summary against the flags written
    flagged = [row[header.index("site")] for row in rows if row[header.index("flags")]]
    lines = stdout.strip().splitlines()
    assert lines[0] == f"wrote {out}: {len(rows)} readings, {len(flagged)} flagged", f"the summary is {lines[0]!r}"
    assert [line.split(":")[0].strip() for line in lines[1:]] == flagged, f"the flagged sites are {lines[1:]}"


def test_command_still_reads_a_pair_file(cases, tmp_path):
    out = tmp_path / "results.csv"
    code, stdout, stderr = run_estimate(cases / "readings_good.csv", out, cases / "sizing_estimator.json")
    print(stdout)
    assert code == 0, f"estimate gave exit code {code} for a pair file: {stderr}"
    in_header, _ = read_rows(cases / "readings_good.csv")
    out_header, _ = read_rows(out)
    assert out_header == in_header + list(readings.RESULT_COLUMNS), f"the pair result header is {out_header}"


def test_default_sizing_follows_the_kind_of_file(cases, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    kinds = [(READINGS_NAME, SIZING_NAME, cli.RING_SIZING), ("readings_good.csv", "sizing_estimator.json",
                                                            cli.PAIR_SIZING)]
    for readings_name, sizing_name, default in kinds:
        # Refuse without the default sizing
        code, stdout, stderr = run_estimate(cases / readings_name, tmp_path / "results.csv")
        print(f"{readings_name} without {default}: exit {code}, {stderr!r}")
        assert code == 1 and default in stderr, f"{readings_name} did not look for {default}: {stderr!r}"

        # Read with the default sizing in place
        (tmp_path / default).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(cases / sizing_name, tmp_path / default)
        code, stdout, stderr = run_estimate(cases / readings_name, tmp_path / "results.csv")
        print(f"{readings_name} with {default}: exit {code}, {stdout.splitlines()[0] if stdout else stderr}")
        assert code == 0, f"{readings_name} was refused with {default} in place: {stderr}"
        (tmp_path / default).unlink()


def test_nan_is_not_out_of_range(cases):
    sizing = ring_readings.load_sizing(cases / SIZING_NAME)
    reading = {"f_ref": 1e8, "f_x": 1e8, "f_dut": 1e8, "c_x": C_X_FF}
    result = ring_readings.estimate(reading, sizing)
    print(f"every frequency equal: {result}")
    assert math.isnan(result["c_dut_fF"]), f"C_DUT is {result['c_dut_fF']}"
    assert result["flags"] == ["wrong_sign"], f"the flags are {result['flags']}"
