"""Linearity figures and their post script."""

import math
import os
import shutil
import subprocess
import sys

import pytest

from obelisk_gauge import design, estimate, netlist
from obelisk_gauge.errors import GaugeError
from pair_benches import write_currents_log

VDD = 3.3
F_HZ = 10e6
POINT = "tt,27,3.3"
CAPS = netlist.LINEARITY_CAPS_FF
# One fF at 3.3 V and 10 MHz draws 33 nA
AMPS_PER_FF = 1e-15 * VDD * F_HZ
C_EFF_FF = 1.6
# DUT current that sizing_predicted.json predicts, ((c_l + c_wire + C) Vdd + Q_e(C)) f:
# 10 fF: (11.5 * 3.3 + 0.6) fC * 10 MHz = 385.5 nA; 20: 71.65 fC, 716.5 nA; 50: 170.95 fC, 1709.5 nA;
# 100: 336.25 fC, 3362.5 nA; 200: 666.55 fC, 6665.5 nA
PREDICTED_A = {10: 385.5e-9, 20: 716.5e-9, 50: 1709.5e-9, 100: 3362.5e-9, 200: 6665.5e-9}
# Map each printed figure to its spec row
ROWS = {"cal_err_pct": "cal_error", "fit_residual": "fit_residual",
        "current_gap_pct": "predicted_currents", "cl_gap_pct": "predicted_cl"}


def limit(spec_row, figure):
    """The max of a figure's row in the locked limits file."""
    return spec_row("signoff/gauge.limits.toml", ROWS[figure], f"linearity.{figure}")["max"]


def pairs_from(readings_ff, ref_ff=None, dut_a=None):
    """(I_ref, I_DUT) of each pair from calibrated readings and reference loads in fF.

    dut_a, where given, sets a pair's I_DUT in amperes instead of its reading.
    """
    ref_ff = {c: C_EFF_FF for c in CAPS} | (ref_ff or {})
    pairs = {}
    for c in CAPS:
        i_ref = ref_ff[c] * AMPS_PER_FF
        i_dut = (dut_a or {}).get(c, (readings_ff.get(c, c) + ref_ff[c]) * AMPS_PER_FF)
        pairs[c] = (i_ref, i_dut)
    return pairs


def write_log(path, sizing_path, pairs, vdd=VDD):
    """Write a linearity log over the sizing file's window."""
    return write_currents_log(path, vdd, pairs, netlist.measure_window(design.load(sizing_path)))


def run_post(root, sizing_path, log_path=None, point=POINT, environment=None):
    """Run the linearity post script; return (exit code, figures, stdout, stderr)."""
    variables = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    variables.update(environment or {})
    command = [sys.executable, "-m", "obelisk_gauge.post", "linearity", "--sizing", str(sizing_path)]
    if log_path is not None:
        command += ["--log", str(log_path)]
    if point is not None:
        command += ["--point", point]
    result = subprocess.run(command, cwd=root, env=variables, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stdout.strip(), result.stderr.strip()


def printed(value):
    """A figure as the post script prints it, to six digits."""
    return float(f"{value:.6g}")


# The fit residual

def test_fit_residual_of_a_line_is_zero():
    points = [(c, 1.02 * c + 0.3) for c in (10, 20, 50, 100, 200)]
    residual = estimate.fit_residual(points)
    print(f"fit residual of reading = 1.02 C + 0.3: {residual!r} fF")
    assert residual == pytest.approx(0.0, abs=1e-12), f"residual of a straight line is {residual} fF"


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
def test_fit_residual_against_leverage(order):
    # Leverage of x=50 in {10, 20, 50, 100, 200}: 1/5 + (50 - 76)^2 / 24120 = 0.228027,
    # so a 1 fF step at 50 fF leaves 1 - 0.228027 = 0.771973 fF there
    points = [(c, 1.02 * c + 0.3 + (1.0 if c == 50 else 0.0)) for c in (10, 20, 50, 100, 200)]
    points = points if order == 0 else points[::-1]
    residual = estimate.fit_residual(points)
    print(f"fit residual with +1 fF at 50 fF: {residual:.6f} fF, expected 0.771973 fF")
    assert residual == pytest.approx(0.771973, abs=1e-5), f"residual is {residual} fF, not 0.771973 fF"


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
def test_fit_line_keeps_the_former_figures(order):
    # The literals are the slope, intercept and residual of the hand-written least squares
    # that fit_residual used before numpy, at these five points
    points = [(10, 10.31), (20, 20.12), (50, 50.87), (100, 100.46), (200, 201.93)]
    points = points if order == 0 else points[::-1]
    slope, intercept, residual = estimate.fit_line(points)
    print(f"numpy fit: slope {slope!r}, intercept {intercept!r}, residual {residual!r} fF")
    assert slope == pytest.approx(1.0083150912106136, abs=1e-9), f"slope is {slope}"
    assert intercept == pytest.approx(0.106053067993372, abs=1e-9), f"intercept is {intercept}"
    assert residual == pytest.approx(0.4775621890547228, abs=1e-9), f"residual is {residual} fF"
    assert estimate.fit_residual(points) == residual
    assert all(type(value) is float for value in (slope, intercept, residual)), "the fit returned numpy scalars"


@pytest.mark.parametrize("points, words", [
    ([(10, 10.0)], "three points"),
    ([(10, 10.0), (20, 20.0)], "three points"),
    ([(50, 49.0), (50, 50.0), (50, 51.0)], "two different values"),
    ([(10, 10.0), (20, math.nan), (50, 50.0)], "reading"),
    ([(10, 10.0), (20, math.inf), (50, 50.0)], "reading"),
    ([(10, 10.0), (math.nan, 20.0), (50, 50.0)], "C"),
    ([(10, 10.0), (20, "20.1"), (50, 50.0)], "reading must be a finite number"),
    ([(10, 10.0), (None, 20.0), (50, 50.0)], "C must be a finite number"),
], ids=["one_point", "two_points", "one_c", "nan_reading", "inf_reading", "nan_c", "text_reading", "no_c"])
def test_fit_residual_refuses(points, words):
    with pytest.raises(GaugeError, match=words) as refused:
        estimate.fit_residual(points)
    print(f"fit_residual({points}): {refused.value}")


# A hand case through the product and the post script

@pytest.mark.parametrize("step_ff", [0.0, 0.5], ids=["line", "step_at_10f"])
def test_hand_case(root, predicted_sizing, tmp_path, step_ff):
    # Read 1.01 C + 0.2 fF, with a step at 10 fF; the 50 fF pair's reference branch loads 1.5 fF
    readings = {c: 1.01 * c + 0.2 + (step_ff if c == 10 else 0.0) for c in CAPS}
    pairs = pairs_from(readings, ref_ff={50: 1.5})

    # Compute each figure from the chosen readings
    # cal_err_pct: 20 to 200 fF only; |0.01 C + 0.2| / C is largest at 20 fF, 0.4 / 20 = 2 %
    #   (10 fF reads 10.3 fF + the step, 8 % off with the 0.5 fF step, and is left out)
    # fit_residual: the line fits exactly; the step at x=10 leaves step * (1 - 1/5 - (10 - 76)^2 / 24120)
    # current_gap_pct: largest at 10 fF, I_DUT = (10.3 + step + 1.6) * 33 nA against 385.5 nA predicted
    # cl_gap_pct: I_ref / (Vdd f) is 1.6 fF but 1.5 fF at 50 fF; |1.6 - 1.5| / 1.5 = 6.666667 %
    i_dut_10 = (10.3 + step_ff + 1.6) * 33e-9
    hand = {
        "cal_err_pct": 2.0,
        "fit_residual": step_ff * (1 - 0.2 - 66 ** 2 / 24120),
        "current_gap_pct": (i_dut_10 - 385.5e-9) / i_dut_10 * 100,
        "cl_gap_pct": 0.1 / 1.5 * 100,
    }
    print(f"step {step_ff} fF at 10 fF, expected {hand}")

    # Compare the product's arithmetic
    prediction = design.prediction_at(design.load(predicted_sizing), "tt", 27, 3.3)
    direct = estimate.linearity_figures(pairs, VDD, F_HZ, prediction)
    print(f"  estimate.linearity_figures: {direct}")
    for name, value in hand.items():
        assert direct[name] == pytest.approx(value, rel=1e-6, abs=1e-9), (
            f"{name} = {direct[name]}, expected {value}")

    # Compare the printed figures
    code, figures, stdout, stderr = run_post(root, predicted_sizing, write_log(tmp_path / "run.log",
                                                                               predicted_sizing, pairs))
    print(f"  post printed {figures}")
    assert code == 0, f"post refused a whole log: {stderr}"
    assert set(figures) == set(hand), f"post printed {sorted(figures)}"
    for name, value in hand.items():
        assert figures[name] == pytest.approx(printed(value), rel=1e-6, abs=1e-9), (
            f"post printed {name} = {figures[name]}, expected {value}")


# Worst picks in either order

def current_gaps(first, second):
    """DUT currents 4 % under the prediction at one pair and 2 % over it at another."""
    dut_a = dict(PREDICTED_A)
    dut_a[first] = PREDICTED_A[first] / 1.04
    dut_a[second] = PREDICTED_A[second] / (1 - 0.02)
    return pairs_from({}, dut_a=dut_a), 4.0


def load_gaps(first, second):
    """Reference loads 8 % under C_eff at one pair and 3 % over it at another."""
    ref_ff = {first: C_EFF_FF / 1.08, second: C_EFF_FF / (1 - 0.03)}
    return pairs_from({}, ref_ff=ref_ff, dut_a=PREDICTED_A), 8.0


def calibration_errors(first, second):
    """Readings 2.5 % high at one pair and 1 % low at another, both within 20 to 200 fF."""
    return pairs_from({first: first * 1.025, second: second * 0.99}), 2.5


@pytest.mark.parametrize("figure, gaps, first, second", [
    *[("cal_err_pct", calibration_errors, *pair) for pair in [(20, 200), (200, 20), (50, 100), (100, 50)]],
    *[("current_gap_pct", current_gaps, *pair) for pair in [(20, 100), (100, 20), (10, 200), (200, 10)]],
    *[("cl_gap_pct", load_gaps, *pair) for pair in [(10, 200), (200, 10), (50, 100), (100, 50)]],
])
def test_gap_takes_the_largest(root, predicted_sizing, tmp_path, figure, gaps, first, second):
    pairs, largest = gaps(first, second)
    code, figures, stdout, stderr = run_post(root, predicted_sizing, write_log(tmp_path / "run.log",
                                                                               predicted_sizing, pairs))
    print(f"{figure}: {largest:g} % gap at {first} fF and a smaller one at {second} fF: post printed {figures}")
    assert code == 0, f"post refused a whole log: {stderr}"
    assert figures[figure] == pytest.approx(largest, rel=1e-6), (
        f"{figure} is {figures[figure]}, not the {largest:g} % at {first} fF")


# Figures either side of their limits

def limit_case(figure, share):
    """Pairs whose figure lands at share times its limit, other figures well inside."""
    if figure == "cal_err_pct":
        return pairs_from({20: 20 * (1 + 0.03 * share)})
    if figure == "fit_residual":
        # Step 50 fF so its residual, step * 0.771973, is share fF
        return pairs_from({50: 50 + share / (1 - 0.2 - 26 ** 2 / 24120)})
    if figure == "current_gap_pct":
        return pairs_from({}, dut_a=PREDICTED_A | {200: PREDICTED_A[200] / (1 + 0.05 * share)})
    return pairs_from({}, ref_ff={10: C_EFF_FF / (1 + 0.1 * share)}, dut_a=PREDICTED_A)


LIMIT_CASES = [(figure, share, past) for figure in ROWS
               for share, past in ((1.001, True), (0.999, False))]


@pytest.mark.parametrize("figure, share, past", LIMIT_CASES,
                         ids=[f"{case[0]}_{'past' if case[2] else 'inside'}" for case in LIMIT_CASES])
def test_figure_lands_on_its_side_of_the_limit(root, spec_row, predicted_sizing, tmp_path, figure, share, past):
    most = limit(spec_row, figure)
    pairs = limit_case(figure, share)
    code, figures, stdout, stderr = run_post(root, predicted_sizing, write_log(tmp_path / "run.log",
                                                                               predicted_sizing, pairs))
    print(f"{figure} aimed at {share} of {most}: post printed {figures}")
    assert code == 0, f"post refused a whole log: {stderr}"
    assert figures[figure] == pytest.approx(most * share, rel=1e-5), f"{figure} is {figures[figure]}"
    assert (figures[figure] > most) is past, (
        f"{figure} = {figures[figure]} should be {'past' if past else 'inside'} its limit {most}")


# Missing or garbled input

def check_refused(code, stdout, stderr, words, what):
    print(f"{what}: exit {code}, message {stderr!r}")
    assert code != 0, f"post accepted {what} and printed {stdout!r}"
    assert stderr.startswith("error:") and "Traceback" not in stderr, f"post's message for {what} is {stderr!r}"
    assert words in stderr, f"post's message for {what} does not name {words!r}: {stderr!r}"
    assert stdout == "", f"post printed figures for {what}: {stdout!r}"


def test_whole_case_log_is_read(root, predicted_sizing, cases):
    code, figures, stdout, stderr = run_post(root, predicted_sizing, cases / "linearity_whole.out")
    print(f"linearity_whole.out: exit {code}, figures {figures}")
    assert code == 0, f"post refused linearity_whole.out: {stderr}"
    assert set(figures) == set(ROWS), f"post printed {sorted(figures)}"


# Each case: log in tests/cases, --point, words the message must hold
BROKEN_CASES = [
    ("linearity_missing_idut.out", POINT, "idut_50"),
    ("linearity_failed.out", POINT, "idut_20"),
    ("linearity_cut.out", POINT, "idut_200"),
    ("linearity_vdd_bench.out", POINT, "ran at 3 V"),
    ("linearity_whole.out", "ss,125,2.97", "no predictions at ss, 125 C, 2.97 V"),
    ("linearity_whole.out", "tt,hot,3.3", "not a number"),
    ("linearity_whole.out", "tt,27", "not PROCESS,TEMP,VDD"),
]


@pytest.mark.parametrize("log_name, point, words", BROKEN_CASES,
                         ids=[f"{case[0][10:-4]}_{case[1]}" for case in BROKEN_CASES])
def test_broken_input_is_refused(root, predicted_sizing, cases, log_name, point, words):
    code, figures, stdout, stderr = run_post(root, predicted_sizing, cases / log_name, point)
    check_refused(code, stdout, stderr, words, f"{log_name} at {point}")


def test_missing_log_is_refused(root, predicted_sizing, tmp_path):
    code, figures, stdout, stderr = run_post(root, predicted_sizing, tmp_path / "run.log")
    check_refused(code, stdout, stderr, "does not exist", "a missing log")


def test_point_from_the_environment(root, predicted_sizing, cases, tmp_path):
    shutil.copy(cases / "linearity_whole.out", tmp_path / "run.log")
    folder = {"SIGNOFF_DIR": str(tmp_path)}

    # Leave the point unset
    code, figures, stdout, stderr = run_post(root, predicted_sizing, None, None, folder)
    check_refused(code, stdout, stderr, "SIGNOFF_PROCESS, SIGNOFF_TEMP, SIGNOFF_VDD not set", "no point")

    # Set the point
    point = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3"}
    code, figures, stdout, stderr = run_post(root, predicted_sizing, None, None, folder | point)
    print(f"point from the environment: exit {code}, figures {figures}")
    assert code == 0, f"post refused the point from its environment: {stderr}"
    assert set(figures) == set(ROWS), f"post printed {sorted(figures)}"


def test_sizing_without_predictions_is_refused(root, cases):
    code, figures, stdout, stderr = run_post(root, cases / "sizing_hand.json", cases / "linearity_whole.out")
    check_refused(code, stdout, stderr, "has no predictions", "sizing_hand.json")


@pytest.mark.parametrize("pairs, words", [
    ({10: (52.8e-9, 382.8e-9), 20: (52.8e-9, 712.8e-9)}, "not enough"),
    ({10: (52.8e-9, 382.8e-9), 12: (52.8e-9, 448.8e-9), 15: (52.8e-9, 547.8e-9)}, "no pair between"),
    ({10: (52.8e-9, 382.8e-9), 20: (52.8e-9, math.nan), 50: (52.8e-9, 1702.8e-9)}, "I_DUT"),
    ({10: (52.8e-9, 382.8e-9), 20: (0.0, 712.8e-9), 50: (52.8e-9, 1702.8e-9)}, "I_ref"),
], ids=["two_pairs", "none_in_range", "nan_current", "zero_reference"])
def test_estimator_refuses(predicted_sizing, pairs, words):
    prediction = design.prediction_at(design.load(predicted_sizing), "tt", 27, 3.3)
    with pytest.raises(GaugeError, match=words) as refused:
        estimate.linearity_figures(pairs, VDD, F_HZ, prediction)
    print(f"pairs {sorted(pairs)}: {refused.value}")
