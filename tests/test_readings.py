"""Tester readings through the estimate command."""

import csv
import subprocess
import sys

import pytest

from obelisk_gauge import estimate

SIZING_NAME = "sizing_estimator.json"
GOOD_NAME = "readings_good.csv"
RESULT_COLUMNS = ["c_fF", "raw_fF", "i_ref_low_A", "i_ref_high_A", "flags"]
OLD_RESULTS = "site,c_fF\nkept,1.0\n"

# The sizing case sets C_eff at 0 and 100 C and at 3.0 and 3.6 V, 200 fF at most and 10 MHz.
# ss falls from 1.2 to 0.8 fF with Vdd at either temperature.
# tt rises from 1.6 to 2.4 fF with temperature at either supply.
#
# Most rows of readings_good.csv sit at 3.15 V and 25 C, a quarter of the way along both,
# so a weight taken from the wrong end moves the band.
#   ss = 1.2 + (0.8 - 1.2) * 0.25 = 1.1 fF, tt = 1.6 + (2.4 - 1.6) * 0.25 = 1.8 fF
#   C_eff band = 1.1 / 1.1 to 1.8 / 0.9 = 1.0 to 2.0 fF
#   Vdd f = 3.15 V * 10 MHz = 3.15e7 V/s, so I_ref runs from 31.5 nA to 63 nA
#   I_DUT - I_ref = 31.5 nA per fF
VDD_F = 3.15e7
BAND_LOW_A = 31.5e-9
BAND_HIGH_A = 63e-9


def run_estimate(root, cases, readings_path, out_path):
    """Run obelisk-gauge estimate with the sizing case; return (exit code, stdout, stderr)."""
    result = subprocess.run(
        [sys.executable, "-m", "obelisk_gauge", "estimate", str(readings_path),
         "--sizing", str(cases / SIZING_NAME), "--out", str(out_path)],
        cwd=root, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout.strip(), result.stderr.strip()


def read_rows(path):
    """Return (header, [row as a list of cells]) of a CSV file."""
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(handle) if row]
    return rows[0], rows[1:]


@pytest.fixture(scope="module")
def result_file(root, cases, tmp_path_factory):
    """The result file of readings_good.csv, estimated once for the module."""
    out = tmp_path_factory.mktemp("estimate") / "results.csv"
    code, stdout, stderr = run_estimate(root, cases, cases / GOOD_NAME, out)
    print(stdout)
    assert code == 0, f"estimate refused {GOOD_NAME}: {stderr}"
    return out


@pytest.fixture(scope="module")
def results(result_file):
    """{site: {column: text}} of the result file."""
    header, rows = read_rows(result_file)
    return {row[header.index("site")]: dict(zip(header, row)) for row in rows}


# Each case: flag, site just past its limit, site just inside it
FLAG_CASES = [
    # I_ref 31.4 and 31.6 nA against the band's 31.5 nA
    ("iref_low", "iref_low_past", "iref_low_inside"),
    # I_ref 63.1 and 62.9 nA against the band's 63 nA
    ("iref_high", "iref_high_past", "iref_high_inside"),
    # I_DUT 0.1 nA under and over I_ref, so -0.0032 and +0.0032 fF
    ("below_zero", "below_zero_past", "below_zero_inside"),
    # I_DUT = 47.25 nA + 200.2 or 199.8 fF * 31.5 nA, so 6353.55 and 6340.95 nA, against 200 fF
    ("above_range", "above_range_past", "above_range_inside"),
    # Vdd 3.61 and 3.59 V against 3.6 V
    ("vdd_outside", "vdd_high_past", "vdd_high_inside"),
    # Vdd 2.99 and 3.01 V against 3.0 V
    ("vdd_outside", "vdd_low_past", "vdd_low_inside"),
    # 100.1 and 99.9 C against 100 C
    ("temp_outside", "temp_high_past", "temp_high_inside"),
    # -0.1 and 0.1 C against 0 C
    ("temp_outside", "temp_low_past", "temp_low_inside"),
    # f 10.01 and 9.99 MHz against 10 MHz
    ("f_above", "f_above_past", "f_above_inside"),
]


@pytest.mark.parametrize("flag, past, inside", FLAG_CASES, ids=[case[1].removesuffix("_past") for case in FLAG_CASES])
def test_flag_rises_just_past_its_limit(results, flag, past, inside):
    for site, expected in ((past, [flag]), (inside, [])):
        flags = results[site]["flags"].split()
        print(f"{site}: c_fF {results[site]['c_fF']}, band {results[site]['i_ref_low_A']} to "
              f"{results[site]['i_ref_high_A']} A, flags {flags}, expected {expected}")
        assert flags == expected, f"{site} carries flags {flags}, not {expected}"


def test_every_flag_has_a_case():
    covered = {case[0] for case in FLAG_CASES}
    print(f"flags with cases {sorted(covered)}, flags of the estimator {sorted(estimate.FLAGS)}")
    assert covered == set(estimate.FLAGS), f"flags without a case: {set(estimate.FLAGS) - covered}"


def test_hand_calculation(results):
    # Row hand, at 3.15 V, 10 MHz and 25 C with I_ref 47.25 nA and I_DUT 1590.75 nA
    #   c_fF = (1590.75 - 47.25) nA / 3.15e7 V/s = 1543.5 / 31.5 = 49.0 fF
    #   raw_fF = 1590.75 nA / 3.15e7 V/s = 50.5 fF
    #   band = 31.5 nA to 63 nA, as worked out at the top
    hand = {"c_fF": 49.0, "raw_fF": 50.5, "i_ref_low_A": BAND_LOW_A, "i_ref_high_A": BAND_HIGH_A}

    row = results["hand"]
    for name, value in hand.items():
        print(f"hand: {name} = {row[name]}, expected {value}")
        assert float(row[name]) == pytest.approx(value, rel=1e-9), f"{name} = {row[name]}, expected {value}"
    assert row["flags"] == "", f"the hand row carries flags {row['flags']!r}"


# Each case: site, expected I_ref band in A
#   vdd_high_past at 3.61 V holds ss at its 3.6 V value 0.8 fF, tt is 1.8 fF
#   vdd_low_past at 2.99 V holds ss at its 3.0 V value 1.2 fF, tt is 1.8 fF
#   temp_high_past at 100.1 C holds tt at its 100 C value 2.4 fF, ss is 1.1 fF
#   temp_low_past at -0.1 C holds tt at its 0 C value 1.6 fF, ss is 1.1 fF
#   no_temp has no temperature, so the band spans tt at both, 1.6 and 2.4 fF, and ss at 1.1 fF
HELD_BANDS = [
    ("vdd_high_past", 0.8 / 1.1 * 3.61e-8, 1.8 / 0.9 * 3.61e-8),
    ("vdd_low_past", 1.2 / 1.1 * 2.99e-8, 1.8 / 0.9 * 2.99e-8),
    ("temp_high_past", 1.1 / 1.1 * VDD_F * 1e-15, 2.4 / 0.9 * VDD_F * 1e-15),
    ("temp_low_past", 1.1 / 1.1 * VDD_F * 1e-15, 1.6 / 0.9 * VDD_F * 1e-15),
    ("no_temp", 1.1 / 1.1 * VDD_F * 1e-15, 2.4 / 0.9 * VDD_F * 1e-15),
]


@pytest.mark.parametrize("site, low, high", HELD_BANDS, ids=[case[0] for case in HELD_BANDS])
def test_band_is_held_at_the_end_points(results, site, low, high):
    row = results[site]
    print(f"{site}: band {row['i_ref_low_A']} to {row['i_ref_high_A']} A, expected {low:.12g} to {high:.12g} A")
    assert float(row["i_ref_low_A"]) == pytest.approx(low, rel=1e-9), f"{site} band starts at {row['i_ref_low_A']}"
    assert float(row["i_ref_high_A"]) == pytest.approx(high, rel=1e-9), f"{site} band ends at {row['i_ref_high_A']}"


# Each case: site in order, site swapped, calibrated reading in order in fF, flags in order, flags swapped
#   hand swapped puts 1590.75 nA on REF, far above the 63 nA band, and reads -49 fF
#   close holds 40 and 50 nA, both inside the band, so only the sign flag follows
SWAPS = [
    ("hand", "hand_swapped", 49.0, [], ["below_zero", "iref_high"]),
    ("close", "close_swapped", 10.0 / 31.5, [], ["below_zero"]),
]


@pytest.mark.parametrize("forward, backward, c_ff, forward_flags, backward_flags", SWAPS,
                         ids=[case[0] for case in SWAPS])
def test_swapped_currents_flip_the_reading(results, forward, backward, c_ff, forward_flags, backward_flags):
    straight, crossed = results[forward], results[backward]
    print(f"{forward}: c_fF {straight['c_fF']}, flags {straight['flags']!r}")
    print(f"{backward}: c_fF {crossed['c_fF']}, flags {crossed['flags']!r}")

    # Compare the readings
    assert float(straight["c_fF"]) == pytest.approx(c_ff, rel=1e-9), f"{forward} reads {straight['c_fF']} fF"
    assert float(crossed["c_fF"]) == pytest.approx(-c_ff, rel=1e-9), f"{backward} reads {crossed['c_fF']} fF"

    # Compare the flags
    assert sorted(straight["flags"].split()) == forward_flags, f"{forward} carries {straight['flags']!r}"
    assert sorted(crossed["flags"].split()) == backward_flags, f"{backward} carries {crossed['flags']!r}"


def test_result_keeps_input_columns_and_order(cases, result_file):
    in_header, in_rows = read_rows(cases / GOOD_NAME)
    out_header, out_rows = read_rows(result_file)
    print(f"input header {in_header}")
    print(f"result header {out_header}")
    assert out_header == in_header + RESULT_COLUMNS, f"result header is {out_header}"

    # Compare row by row
    print(f"sites in {[row[1] for row in in_rows]}")
    print(f"sites out {[row[1] for row in out_rows]}")
    assert len(out_rows) == len(in_rows), f"{len(in_rows)} readings gave {len(out_rows)} results"
    for line, (given, written) in enumerate(zip(in_rows, out_rows), 2):
        assert written[:len(in_header)] == given, f"line {line} came out as {written}, from {given}"


# Each case: readings file in tests/cases, or None for one that does not exist, and words the message must hold
GARBLED = [
    pytest.param("readings_missing_column.csv", ["line 1", "f_Hz"], id="missing_column"),
    pytest.param("readings_not_a_number.csv", ["line 3", "site B2", "i_dut_A"], id="not_a_number"),
    pytest.param("readings_zero_vdd.csv", ["line 4", "site C1", "vdd_V"], id="zero_vdd"),
    pytest.param("readings_negative_f.csv", ["line 3", "site B2", "f_Hz"], id="negative_f"),
    pytest.param("readings_empty.csv", ["empty"], id="empty"),
    pytest.param(None, ["does not exist"], id="missing_file"),
    pytest.param("readings_header_only.csv", ["no readings"], id="header_only"),
    # A blank line 3 is skipped but still counted
    pytest.param("readings_field_count.csv", ["line 5", "site D4", "fields"], id="field_count"),
    pytest.param("readings_missing_site.csv", ["line 3", "no site"], id="missing_site"),
    pytest.param("readings_digit_groups.csv", ["line 3", "site B2", "i_dut_A"], id="digit_groups"),
    # A quoted line break in a note moves the rows after it down a line
    pytest.param("readings_quoted_break.csv", ["line 4", "site B2", "i_dut_A"], id="quoted_break"),
    pytest.param(".", ["can't be read"], id="directory"),
]


@pytest.mark.parametrize("name, words", GARBLED)
def test_garbled_readings_are_refused(root, cases, tmp_path, name, words):
    readings_path = cases / name if name else tmp_path / "readings_absent.csv"

    # Refuse into an empty folder
    out = tmp_path / "results.csv"
    code, stdout, stderr = run_estimate(root, cases, readings_path, out)
    print(f"{readings_path.name}: exit {code}, message {stderr!r}")
    assert code == 1, f"estimate gave exit code {code} for {readings_path.name}: {stdout}"
    assert stderr.startswith("obelisk-gauge: error:"), f"the message is {stderr!r}"
    assert "Traceback" not in stderr, f"estimate crashed on {readings_path.name}: {stderr}"
    assert str(readings_path) in stderr, f"the message does not name {readings_path}: {stderr!r}"
    for word in words:
        assert word in stderr, f"the message does not say {word!r}: {stderr!r}"
    left = sorted(path.name for path in tmp_path.iterdir())
    print(f"  files left {left}")
    assert left == [], f"a refused input left {left}"

    # Refuse onto an old result file
    out.write_text(OLD_RESULTS)
    code, stdout, stderr = run_estimate(root, cases, readings_path, out)
    left = sorted(path.name for path in tmp_path.iterdir())
    print(f"  over an old result file: exit {code}, files left {left}")
    assert code == 1, f"estimate gave exit code {code} over an old result file"
    assert out.read_text() == OLD_RESULTS, f"a refused input changed the old result file to {out.read_text()!r}"
    assert left == [out.name], f"a refused input left {left}"


def test_spreadsheet_byte_order_mark_is_read(root, cases, tmp_path):
    readings_path = tmp_path / "readings_bom.csv"
    readings_path.write_bytes(b"\xef\xbb\xbf" + (cases / "readings_digit_groups.csv").read_bytes().replace(b"1_7", b"1.7"))
    out = tmp_path / "results.csv"
    code, stdout, stderr = run_estimate(root, cases, readings_path, out)
    print(f"readings with a byte order mark: exit {code}, {stdout.strip()} {stderr.strip()}")
    assert code == 0, f"a file saved with a byte order mark was refused: {stderr}"
    assert out.read_text().startswith("site,"), "the result's header does not start with site"
