"""Mismatch post script and the spread against the sizing."""

import json
import subprocess
import sys

import pytest

import pair_benches
from obelisk_gauge import design, spread
from obelisk_gauge.errors import GaugeError
from pair_benches import write_currents_log

VDD = 3.3
F_HZ = 5e6
# One fF at 3.3 V and 5 MHz draws 16.5 nA
AMPS_PER_FF = 1e-15 * VDD * F_HZ
WINDOW = (4e-7, 1.2e-6)


@pytest.fixture
def hand_sizing(cases):
    """The fixed 5 MHz sizing of the post-script cases."""
    path = cases / "sizing_hand.json"
    assert design.load(path)["timing"]["f_hz"] == F_HZ
    return path


@pytest.fixture
def spread_sizing(cases):
    """A sizing case whose sigma at 50 fF, tt, 27 C, 3.3 V is 0.01 fF."""
    return design.load(cases / "sizing_spread.json")


def run_post(root, sizing_path, log_path):
    """Run the mismatch post script; return (exit code, figures, stderr)."""
    return pair_benches.run_post(root, "mismatch", sizing_path, log_path)


def test_post_hand_calculation(root, hand_sizing, cases):
    # Vdd f = 3.3 V * 5e6 /s = 1.65e7 V/s
    # err_50f = (844.8 - 14.85) nA / 1.65e7 - 50 fF = 829.95 nA / 1.65e7 - 50 fF = 50.3 - 50 = 0.3 fF
    code, figures, stderr = run_post(root, hand_sizing, cases / "mismatch_hand.out")
    print(f"post printed {figures}, expected err_50f = 0.3")
    assert code == 0, f"post refused mismatch_hand.out: {stderr}"
    assert figures == {"err_50f": pytest.approx(0.3, abs=1e-5)}


@pytest.mark.parametrize("reading_ff, past", [(51.51, True), (51.49, False), (48.49, True), (48.51, False)])
def test_figure_lands_on_its_side_of_the_limit(root, hand_sizing, tmp_path, reading_ff, past):
    pairs = {50: (0.9 * AMPS_PER_FF, (0.9 + reading_ff) * AMPS_PER_FF)}
    log = write_currents_log(tmp_path / "run.log", VDD, pairs, WINDOW)
    code, figures, stderr = run_post(root, hand_sizing, log)
    assert code == 0, f"post refused the log: {stderr}"
    print(f"reading {reading_ff} fF: err_50f = {figures['err_50f']:+.4f} fF, past +-1.5 fF: {past}")
    assert figures["err_50f"] == pytest.approx(reading_ff - 50, abs=1e-6)
    assert (abs(figures["err_50f"]) > 1.5) == past


def test_post_swapped_branches_read_below_zero(root, hand_sizing, tmp_path):
    pairs = {50: (50.9 * AMPS_PER_FF, 0.9 * AMPS_PER_FF)}
    code, figures, stderr = run_post(root, hand_sizing, write_currents_log(tmp_path / "run.log", VDD, pairs, WINDOW))
    print(f"branches swapped: {figures}")
    assert code == 0, stderr
    assert figures["err_50f"] == pytest.approx(-100.0, abs=1e-6)


BROKEN_LOGS = [
    ("mismatch_cut.out", "idut_50"),
    ("mismatch_not_a_number.out", "idut_50"),
    ("mismatch_failed_measure.out", "idut_50"),
]


@pytest.mark.parametrize("log_name, words", BROKEN_LOGS, ids=[case[0][:-4] for case in BROKEN_LOGS])
def test_broken_log_is_refused(root, hand_sizing, cases, log_name, words):
    pair_benches.assert_refused(run_post(root, hand_sizing, cases / log_name), log_name, words)


def test_missing_log_is_refused(root, hand_sizing, tmp_path):
    pair_benches.assert_refused(run_post(root, hand_sizing, tmp_path / "run.log"), "a missing log", "does not exist")


def test_spread_hand_calculation(cases, spread_sizing):
    # Samples 0.10, 0.12, 0.08, 0.10 fF: mean 0.10 fF
    # sigma = sqrt((0 + 0.02^2 + 0.02^2 + 0) / 3) = sqrt(0.0008 / 3) = 0.016330 fF
    # mean + 3 sigma = 0.14899 fF, ratio to the case's 0.01 fF = 1.6330
    samples = spread.read_samples(cases / "spread_hand.csv")
    figures = spread.spread(samples, spread_sizing)
    print(f"spread of spread_hand.csv: {figures}")
    assert samples == {1: 0.10, 2: 0.12, 3: 0.08, 4: 0.10}
    assert figures["mean_fF"] == pytest.approx(0.10)
    assert figures["sigma_fF"] == pytest.approx(0.016330, abs=1e-6)
    assert figures["three_sigma_fF"] == pytest.approx(0.14899, abs=1e-5)
    assert figures["ratio"] == pytest.approx(1.6330, abs=1e-4)
    assert figures["worst_sample"] == 2 and figures["met"]


def two_samples(sigma, centre=0.1):
    """Two samples whose sample sigma is exactly sigma."""
    half = sigma / 2 ** 0.5
    return {1: centre - half, 2: centre + half}


@pytest.mark.parametrize("sigma, met", [(0.0201, False), (0.0199, True), (0.0049, False), (0.0051, True)])
def test_ratio_just_inside_and_past_each_limit(spread_sizing, sigma, met):
    figures = spread.spread(two_samples(sigma), spread_sizing)
    print(f"sigma {sigma} fF against 0.01 fF predicted: ratio {figures['ratio']:.3f}, met {figures['met']}")
    assert figures["ratio"] == pytest.approx(sigma / 0.01)
    assert figures["met"] == met


@pytest.mark.parametrize("samples, worst", [
    ({1: 0.3, 2: -0.5, 3: 0.1}, 2),
    ({1: -0.5, 2: 0.3, 3: 0.1}, 1),
    ({1: 0.1, 2: 0.2, 3: 0.45}, 3),
    ({1: 0.45, 2: 0.2, 3: 0.1}, 1),
])
def test_worst_sample_in_both_orders(spread_sizing, samples, worst):
    figures = spread.spread(samples, spread_sizing)
    print(f"{samples}: worst sample {figures['worst_sample']}")
    assert figures["worst_sample"] == worst


BROKEN_VALUES = [
    ("spread_not_a_number.csv", "sample 3 has no number"),
    ("spread_missing_sample.csv", "[3]"),
    ("spread_twice.csv", "sample 2 appears twice"),
    ("spread_other_corner.csv", "corner ss"),
    ("spread_no_sample_name.csv", "names no mismatch sample"),
    ("spread_no_columns.csv", "no row, where and value columns"),
    ("spread_no_samples.csv", "0 samples"),
    ("spread_absent.csv", "does not exist"),
]


@pytest.mark.parametrize("name, words", BROKEN_VALUES, ids=[case[0][7:-4] for case in BROKEN_VALUES])
def test_broken_values_are_refused(cases, name, words):
    with pytest.raises(GaugeError) as refused:
        spread.read_samples(cases / name)
    print(f"{name}: {refused.value}")
    assert words in str(refused.value)


@pytest.mark.parametrize("samples", [{1: 0.07, 2: 0.07}, {1: 0.1, 2: 0.1, 3: 0.1}], ids=["two", "three"])
def test_identical_samples_are_refused(spread_sizing, samples):
    # Three samples of 0.1 fF leave numpy a sigma near 1e-17, not zero
    with pytest.raises(GaugeError, match="carry no mismatch"):
        spread.spread(samples, spread_sizing)


@pytest.mark.parametrize("samples, words", [
    ({1: 0.07}, "1 mismatch samples, too few"),
    ({1: 0.07, 2: float("nan"), 3: 0.08}, "sample 2 is not a finite number"),
    ({1: 0.07, 2: 0.08, 3: "0.09"}, "sample 3 is not a finite number"),
], ids=["one_sample", "nan_sample", "text_sample"])
def test_too_few_or_garbled_samples_are_refused(spread_sizing, samples, words):
    with pytest.raises(GaugeError, match=words) as refused:
        spread.spread(samples, spread_sizing)
    print(f"{samples}: {refused.value}")


def test_sigma_band_against_the_chi_square_table(spread_sizing):
    # 40 samples at 0.1 -+ a fF have a sample sigma of a * sqrt(40 / 39), so a = 0.01 * sqrt(39 / 40) gives 0.01 fF.
    # The table gives chi-square(0.025, 39) = 23.654 and chi-square(0.975, 39) = 58.120.
    step = 0.01 * (39 / 40) ** 0.5
    samples = {sample: 0.1 + (step if sample % 2 else -step) for sample in range(1, 41)}
    figures = spread.spread(samples, spread_sizing)
    low, high = 0.01 * (39 / 58.120) ** 0.5, 0.01 * (39 / 23.654) ** 0.5
    print(f"40 samples, sigma {figures['sigma_fF']:.6f} fF: band {figures['sigma_low_fF']:.6f} to "
          f"{figures['sigma_high_fF']:.6f} fF, table {low:.6f} to {high:.6f} fF")
    assert figures["samples"] == 40 and figures["mean_fF"] == pytest.approx(0.1, rel=1e-12)
    assert figures["sigma_fF"] == pytest.approx(0.01, rel=1e-12)
    assert figures["sigma_low_fF"] == pytest.approx(low, rel=1e-4)
    assert figures["sigma_high_fF"] == pytest.approx(high, rel=1e-4)

    # Take the ratio's band against the case's 0.01 fF
    assert figures["ratio_low"] == pytest.approx(low / 0.01, rel=1e-4)
    assert figures["ratio_high"] == pytest.approx(high / 0.01, rel=1e-4)
    assert all(type(figures[name]) is float for name in ("mean_fF", "sigma_fF", "sigma_low_fF", "sigma_high_fF",
                                                          "ratio_low", "ratio_high"))


@pytest.mark.parametrize("sigma, met", [(0.0199, True), (0.0201, False)])
def test_band_past_a_limit_never_moves_the_verdict(spread_sizing, sigma, met):
    # Two samples give a band from 0.446 to 31.9 times the ratio, so it straddles the upper limit on either side
    figures = spread.spread(two_samples(sigma), spread_sizing)
    print(f"sigma {sigma} fF: ratio {figures['ratio']:.3f}, band {figures['ratio_low']:.3f} to "
          f"{figures['ratio_high']:.3f}, met {figures['met']}")
    assert figures["ratio_low"] < 2 < figures["ratio_high"]
    assert figures["met"] == met


def test_sizing_without_a_sigma_is_refused(cases):
    sizing = design.load(cases / "sizing_predicted.json")
    with pytest.raises(GaugeError, match="sigma_fF") as refused:
        spread.spread({1: 0.07, 2: 0.08}, sizing)
    print(f"no sigma in the sizing: {refused.value}")


@pytest.mark.parametrize("at_ff", [500.0, None], ids=["other_load", "no_load"])
def test_sigma_at_another_load_is_refused(spread_sizing, at_ff):
    """A sizing of another range takes sigma at its own 5 C_min, which the 50 fF bench does not read."""
    sizing = json.loads(json.dumps(spread_sizing))
    if at_ff is None:
        del sizing["rules"][0]["at_fF"]
    else:
        sizing["rules"][0]["at_fF"] = at_ff
    with pytest.raises(GaugeError, match="not at the mismatch bench's 50 fF") as refused:
        spread.spread({1: 0.07, 2: 0.08}, sizing)
    print(f"sigma at {at_ff} fF: {refused.value}")


def test_command_prints_the_ratio_and_fails_past_it(root, cases, tmp_path):
    command = [sys.executable, "-m", "obelisk_gauge", "spread", "--sizing", str(cases / "sizing_spread.json")]
    # The ratio's band is 1.633 * sqrt(3 / 9.348) to 1.633 * sqrt(3 / 0.2158), chi-square at 0.975 and 0.025, 3 degrees
    within = subprocess.run(command + ["--values", str(cases / "spread_hand.csv")], cwd=root,
                            capture_output=True, text=True)
    print(within.stdout)
    assert within.returncode == 0, within.stderr
    assert "simulated over predicted 1.633 (95 % band 0.925 to 6.09, limits 0.5 to 2)" in within.stdout

    # Spread the same samples three times wider
    wide = tmp_path / "values.csv"
    lines = (cases / "spread_hand.csv").read_text().splitlines()
    rows = [line for line in lines if not line.startswith("mismatch_50f_each")]
    for line in lines:
        if line.startswith("mismatch_50f_each"):
            row, where, value, unit, netlist = line.split(",")
            rows.append(",".join((row, where, f"{0.1 + 3 * (float(value) - 0.1):.4f}", unit, netlist)))
    wide.write_text("\n".join(rows) + "\n")
    past = subprocess.run(command + ["--values", str(wide)], cwd=root, capture_output=True, text=True)
    print(past.stdout, past.stderr)
    assert past.returncode == 1 and "4.899 times the predicted sigma" in past.stderr
