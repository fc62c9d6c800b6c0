"""Estimator arithmetic and the offset post script."""

import tomllib

import pytest

import pair_benches
from obelisk_gauge import design, estimate
from obelisk_gauge.errors import GaugeError
from pair_benches import write_currents_log

LEAD = estimate.LEAD_PAIR

VDD = 3.3
F_HZ = 5e6
# One fF at 3.3 V and 5 MHz draws 16.5 nA
AMPS_PER_FF = 1e-15 * VDD * F_HZ


def limits(root, row_name):
    """Return (min, max) of a row of the locked limits file."""
    rows = tomllib.loads((root / "signoff" / "gauge.limits.toml").read_text())["spec"]
    row = next((row for row in rows if row["name"] == row_name), None)
    assert row is not None, f"no row {row_name} in signoff/gauge.limits.toml"
    return row.get("min"), row.get("max")


def within(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def pairs_from_readings(zero_dut_ff, zero_ref_ff, reading_5_ff, reading_10_ff, ref_ff=0.9, lead_ff=1.7):
    """Synthetic (I_ref, I_DUT) of the bench's pairs from branch loads in fF."""
    return {
        0: (zero_ref_ff * AMPS_PER_FF, zero_dut_ff * AMPS_PER_FF),
        5: (ref_ff * AMPS_PER_FF, (ref_ff + reading_5_ff) * AMPS_PER_FF),
        10: (ref_ff * AMPS_PER_FF, (ref_ff + reading_10_ff) * AMPS_PER_FF),
        LEAD: ((ref_ff + lead_ff) * AMPS_PER_FF, (ref_ff + lead_ff + reading_10_ff) * AMPS_PER_FF),
    }


@pytest.fixture
def hand_sizing(cases):
    """A fixed 5 MHz sizing file, so the cases keep their windows."""
    return cases / "sizing_hand.json"


def write_log(path, vdd, pairs):
    """Write an offset log over the 5 MHz case's window."""
    return write_currents_log(path, vdd, pairs, (4e-7, 1.2e-6))


def run_post(root, hand_sizing, log_path):
    """Run the offset post script; return (exit code, figures, stderr)."""
    f_hz = design.load(hand_sizing)["timing"]["f_hz"]
    assert f_hz == F_HZ, f"the synthetic currents assume {F_HZ} Hz, the sizing file has {f_hz} Hz"
    return pair_benches.run_post(root, "offset", hand_sizing, log_path)


# Each case: row, figure, the branch loads that set it, the figure's value, past the limit
LIMIT_CASES = [
    ("zero_offset", "zero_raw", (2.01, 2.01, 5.0, 10.0), 2.01, True),
    ("zero_offset", "zero_raw", (1.99, 1.99, 5.0, 10.0), 1.99, False),
    ("zero_offset_pair", "zero_cal", (5.01, 3.0, 5.0, 10.0), 2.01, True),
    ("zero_offset_pair", "zero_cal", (4.99, 3.0, 5.0, 10.0), 1.99, False),
    ("zero_offset_pair", "zero_cal", (0.99, 3.0, 5.0, 10.0), -2.01, True),
    ("zero_offset_pair", "zero_cal", (1.01, 3.0, 5.0, 10.0), -1.99, False),
    ("error_10f", "err_10f", (0.9, 0.9, 5.0, 11.01), 1.01, True),
    ("error_10f", "err_10f", (0.9, 0.9, 5.0, 10.99), 0.99, False),
    ("error_10f", "err_10f", (0.9, 0.9, 5.0, 8.99), -1.01, True),
    ("error_10f", "err_10f", (0.9, 0.9, 5.0, 9.01), -0.99, False),
]


@pytest.mark.parametrize("row, figure, loads, expected, past", LIMIT_CASES,
                         ids=[f"{case[0]}_{case[3]:+.2f}" for case in LIMIT_CASES])
def test_figure_lands_on_its_side_of_the_limit(root, hand_sizing, tmp_path, row, figure, loads, expected, past):
    bounds = limits(root, row)
    pairs = pairs_from_readings(*loads)

    # Compute the figure directly
    value = estimate.offset_figures(pairs, VDD, F_HZ)[figure]
    print(f"{row}: {figure} = {value:.6f} fF against {bounds}, expected {expected} fF")
    assert value == pytest.approx(expected, abs=1e-9), f"{figure} read {value} fF, not {expected} fF"
    assert within(value, bounds) is not past, (
        f"{figure} = {value} fF should be {'past' if past else 'inside'} the {row} limit {bounds}")

    # Compute it through post
    code, figures, stderr = run_post(root, hand_sizing, write_log(tmp_path / "run.log", VDD, pairs))
    assert code == 0, f"post refused a whole log: {stderr}"
    print(f"  post printed {figure} = {figures[figure]}")
    assert figures[figure] == pytest.approx(expected, abs=1e-5), f"post printed {figure} = {figures[figure]}"


def test_swapped_branches_flip_the_calibrated_sign(root, hand_sizing, tmp_path):
    i_ref, i_dut = 14.85e-9, 31.35e-9

    # Compare one pair both ways
    forward = estimate.calibrated_capacitance(i_ref, i_dut, VDD, F_HZ) * 1e15
    backward = estimate.calibrated_capacitance(i_dut, i_ref, VDD, F_HZ) * 1e15
    print(f"(I_DUT - I_ref)/(Vdd f): {forward:.6f} fF in order, {backward:.6f} fF swapped")
    assert forward == pytest.approx(1.0, abs=1e-9), f"reading in order is {forward} fF, not 1 fF"
    assert backward == pytest.approx(-forward, abs=1e-12), f"swapped reading {backward} fF is not {-forward} fF"

    # Swap every pair
    pairs = pairs_from_readings(1.2, 0.9, 5.3, 10.4)
    swapped = {c_ff: (i_dut, i_ref) for c_ff, (i_ref, i_dut) in pairs.items()}
    straight = estimate.offset_figures(pairs, VDD, F_HZ)
    crossed = estimate.offset_figures(swapped, VDD, F_HZ)
    print(f"in order: {straight}")
    print(f"swapped:  {crossed}")
    assert straight["zero_cal"] == pytest.approx(0.3, abs=1e-9), f"zero_cal in order is {straight['zero_cal']} fF"
    assert crossed["zero_cal"] == pytest.approx(-0.3, abs=1e-9), f"zero_cal swapped is {crossed['zero_cal']} fF"
    assert crossed["err_10f"] == pytest.approx(-10.4 - 10.0, abs=1e-9), f"err_10f swapped is {crossed['err_10f']} fF"
    assert straight["zero_raw"] == pytest.approx(1.2, abs=1e-9), f"zero_raw in order is {straight['zero_raw']} fF"
    assert crossed["zero_raw"] == pytest.approx(0.9, abs=1e-9), f"zero_raw swapped is {crossed['zero_raw']} fF"

    # Swap them in the log
    code, in_order, stderr = run_post(root, hand_sizing, write_log(tmp_path / "in_order.log", VDD, pairs))
    assert code == 0, f"post refused the log in order: {stderr}"
    code, reversed_log, stderr = run_post(root, hand_sizing, write_log(tmp_path / "swapped.log", VDD, swapped))
    assert code == 0, f"post refused the swapped log: {stderr}"
    print(f"post: zero_cal {in_order['zero_cal']} in order, {reversed_log['zero_cal']} swapped")
    assert reversed_log["zero_cal"] == pytest.approx(-in_order["zero_cal"], abs=1e-5), (
        f"post read zero_cal {in_order['zero_cal']} and {reversed_log['zero_cal']} fF")


def test_hand_calculation(root, hand_sizing, cases):
    # Work out the figures of offset_hand.out from its currents
    # Vdd f = 3.3 V * 5e6 /s = 1.65e7 V/s
    # zero_raw = 16.5 nA / 1.65e7 = 1.0 fF
    # zero_cal = (16.5 - 14.85) nA / 1.65e7 = 1.65 nA / 1.65e7 = 0.1 fF
    # err_5f = (100.7 - 14.9) nA / 1.65e7 - 5 fF = 85.8 nA / 1.65e7 - 5 fF = 5.2 - 5 = 0.2 fF
    # err_10f = (188.25 - 15.0) nA / 1.65e7 - 10 fF = 173.25 nA / 1.65e7 - 10 fF = 10.5 - 10 = 0.5 fF
    # lead_gap = (216.58 - 43.0) nA / 1.65e7 - 10.5 fF = 173.58 nA / 1.65e7 - 10.5 fF = 10.52 - 10.5 = 0.02 fF
    hand = {"zero_raw": 1.0, "zero_cal": 0.1, "err_5f": 0.2, "err_10f": 0.5, "lead_gap": 0.02}

    code, figures, stderr = run_post(root, hand_sizing, cases / "offset_hand.out")
    print(f"post printed {figures}, expected {hand}")
    assert code == 0, f"post refused offset_hand.out: {stderr}"
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, abs=1e-5), f"{name} = {figures[name]} fF, expected {value} fF"


# Each case: log in tests/cases, words the message must hold
BROKEN_LOGS = [
    ("offset_failed_measure.out", "iref_5"),
    ("offset_missing_name.out", "idut_5"),
    ("offset_cut.out", "iref_10"),
    ("offset_cut_in_number.out", "idut_lead"),
    ("offset_not_a_number.out", "idut_0"),
    ("offset_nan.out", "idut_0"),
    ("offset_twice.out", "iref_0"),
    ("offset_window_empty.out", "iref_0"),
    ("offset_window_clipped.out", "window"),
]


@pytest.mark.parametrize("log_name, words", BROKEN_LOGS, ids=[case[0][:-4] for case in BROKEN_LOGS])
def test_broken_log_is_refused(root, hand_sizing, cases, log_name, words):
    pair_benches.assert_refused(run_post(root, hand_sizing, cases / log_name), log_name, words)


def test_missing_log_is_refused(root, hand_sizing, tmp_path):
    pair_benches.assert_refused(run_post(root, hand_sizing, tmp_path / "run.log"), "a missing log", "does not exist")


def test_estimator_refuses_a_missing_pair():
    pairs = pairs_from_readings(0.9, 0.9, 5.0, 10.0)
    del pairs[5]
    with pytest.raises(GaugeError, match="5 fF") as refused:
        estimate.offset_figures(pairs, VDD, F_HZ)
    print(f"no 5 fF pair: {refused.value}")


def test_lead_pair_never_moves_the_zero_figures():
    pairs = {0: (14.85e-9, 16.5e-9), 5: (14.9e-9, 100.7e-9), 10: (15.0e-9, 188.25e-9)}
    bare = estimate.offset_figures(pairs, 3.3, 5e6)
    with_lead = estimate.offset_figures({**pairs, estimate.LEAD_PAIR: (43.0e-9, 216.58e-9)}, 3.3, 5e6)
    print(f"without the lead pair {bare}, with it {with_lead}")
    for name in ("zero_raw", "zero_cal", "err_5f", "err_10f"):
        assert with_lead[name] == bare[name], f"the lead pair moved {name}"
    assert "lead_gap" not in bare


# Interpolation of the predictions

# C_eff of one process at 0 and 100 C and at 3.0 and 3.6 V
GRID = {"tt": {0.0: [(3.0, 1.5), (3.6, 1.8)], 100.0: [(3.0, 2.5), (3.6, 2.8)]}}


@pytest.mark.parametrize("vdd, temp, c_eff", [
    # 3.2 V is a third of the way: 1.5 + 0.3 / 3 = 1.6 fF at 0 C, 2.6 fF at 100 C; 25 C adds a quarter, 1.85 fF
    (3.2, 25.0, 1.85),
    # Held below 3.0 V and 0 C, and above 3.6 V and 100 C
    (2.7, -40.0, 1.5),
    (3.9, 150.0, 2.8),
    # Held in Vdd only: 1.5 + (2.5 - 1.5) * 0.6 = 2.1 fF
    (2.5, 60.0, 2.1),
], ids=["between", "held_low", "held_high", "held_in_vdd"])
def test_ref_band_interpolates_and_holds(vdd, temp, c_eff):
    low, high = estimate.ref_band(GRID, vdd, temp)
    print(f"{vdd} V, {temp} C: C_eff band {low:.6f} to {high:.6f} fF, expected {c_eff} / 1.1 to {c_eff} / 0.9")
    assert low == pytest.approx(c_eff / 1.1, rel=1e-12)
    assert high == pytest.approx(c_eff / 0.9, rel=1e-12)
    assert type(low) is float and type(high) is float


def test_ref_band_without_temperature_takes_both_ends():
    # At 3.3 V: 1.65 fF at 0 C and 2.65 fF at 100 C
    low, high = estimate.ref_band(GRID, 3.3)
    print(f"3.3 V, any temperature: {low:.6f} to {high:.6f} fF")
    assert (low, high) == (pytest.approx(1.65 / 1.1), pytest.approx(2.65 / 0.9))


PREDICTION = {"vdd": 3.3, "c_l_fF": 1.5, "c_wire_fF": 0.5, "q_e_fC": {"0": 0.2, "10": 0.6, "20": 1.4}}


@pytest.mark.parametrize("c_ff, q_e", [(0.0, 0.2), (5.0, 0.4), (10.0, 0.6), (12.5, 0.8), (20.0, 1.4)])
def test_predicted_current_interpolates_the_edge_charge(c_ff, q_e):
    # ((1.5 + 0.5 + C) * 3.3 + Q_e) fC * 10 MHz
    current = estimate.predicted_current(PREDICTION, c_ff, 10e6)
    expected = ((2.0 + c_ff) * 3.3 + q_e) * 1e-15 * 10e6
    print(f"{c_ff} fF: {current * 1e9:.6f} nA, expected {expected * 1e9:.6f} nA")
    assert current == pytest.approx(expected, rel=1e-12)
    assert type(current) is float


@pytest.mark.parametrize("c_ff", [-0.01, 20.01])
def test_predicted_current_refuses_a_load_past_the_predictions(c_ff):
    with pytest.raises(GaugeError, match="outside the predicted loads 0 to 20 fF") as refused:
        estimate.predicted_current(PREDICTION, c_ff, 10e6)
    print(f"{c_ff} fF: {refused.value}")
