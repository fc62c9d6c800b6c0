"""Sizing rule checks."""

import math

import pytest

from obelisk_gauge import rules
from obelisk_gauge.errors import GaugeError

NS = 1e-9
FF = 1e-15
# Step this share either side of each limit
SHARE = 1e-3

# Ten to ninety percent edges; a full ramp is 1.25 times each
EDGES = {"gp_rise": 2.0 * NS, "gp_fall": 1.6 * NS, "gn_rise": 1.2 * NS, "gn_fall": 0.8 * NS}
DELAYS = {"gp_rise": 3.0 * NS, "gp_fall": 2.0 * NS, "gn_rise": 4.0 * NS, "gn_fall": 1.0 * NS}
F_HZ = 10e6
T_NOV = 15 * NS
# Windows at 10 MHz and a 15 ns gap, from the conduction window formula:
# rise = 50 - 15 + 3 - 2 - (2.5 + 2.0) / 2 = 33.75 ns; fall = 50 - 15 + 1 - 4 - (1.0 + 1.5) / 2 = 30.75 ns
WINDOW_RISE = 33.75 * NS
WINDOW_FALL = 30.75 * NS


def both_orders(points):
    """The same points in insertion order and reversed."""
    return [dict(points), dict(reversed(list(points.items())))]


def timing_point(settle_rise, settle_fall):
    return {"edges": dict(EDGES), "delays": dict(DELAYS), "settle_rise": settle_rise, "settle_fall": settle_fall}


def report(row):
    print(f"  {row['name']}: worst {row['worst']} {row['unit']} at {row['point']}, limit {row['limit']}, "
          f"margin {row['margin']}, met {row['met']}")


# Rule 2: settling in the conduction window

@pytest.mark.parametrize("side", ["rise", "fall"])
@pytest.mark.parametrize("share, met", [(1 + SHARE, False), (1 - SHARE, True)], ids=["past", "inside"])
def test_settling_row_limit(side, share, met):
    windows = rules.conduction_windows(F_HZ, T_NOV, EDGES, DELAYS)
    print(f"conduction windows {windows['rise'] / NS:.6f} and {windows['fall'] / NS:.6f} ns, "
          f"expected {WINDOW_RISE / NS} and {WINDOW_FALL / NS} ns")
    assert windows["rise"] == pytest.approx(WINDOW_RISE, rel=1e-12), f"rise window is {windows['rise']} s"
    assert windows["fall"] == pytest.approx(WINDOW_FALL, rel=1e-12), f"fall window is {windows['fall']} s"

    # Put one side at the limit
    window = {"rise": WINDOW_RISE, "fall": WINDOW_FALL}[side]
    settle = {"rise": WINDOW_RISE / 2, "fall": WINDOW_FALL / 2}
    settle[side] = window * share
    row = rules.settling_row({"ss/125/2.97": timing_point(settle["rise"], settle["fall"])}, F_HZ, T_NOV)
    print(f"{side} settling {settle[side] / NS:.6f} ns against {window / NS} ns:")
    report(row)
    assert row["met"] is met, f"settling {share} of the {side} window gave met {row['met']}"
    assert row["worst"] == pytest.approx(settle[side] * 1e9, abs=1e-6), f"worst is {row['worst']} ns"
    assert row["margin"] == pytest.approx((window - settle[side]) * 1e9, abs=1e-6), f"margin is {row['margin']} ns"


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
def test_settling_row_reports_the_worst_point(order):
    points = {
        "ss/125/2.97": timing_point(WINDOW_RISE - 2 * NS, 10 * NS),
        "tt/27/3.3": timing_point(10 * NS, WINDOW_FALL - 1 * NS),
    }
    row = rules.settling_row(both_orders(points)[order], F_HZ, T_NOV)
    print(f"points in order {list(both_orders(points)[order])}:")
    report(row)
    assert row["point"] == "tt/27/3.3", f"the least slack is at tt/27/3.3, the row names {row['point']}"
    assert row["margin"] == pytest.approx(1.0, abs=1e-6), f"margin is {row['margin']} ns, not 1 ns"


# Rule 2 in place: the node at phase end

@pytest.mark.parametrize("end", ["end_hi_error", "end_lo_error"])
@pytest.mark.parametrize("share, met", [(1 + SHARE, False), (1 - SHARE, True)], ids=["past", "inside"])
def test_settled_row_limit(end, share, met):
    vdd = 3.3
    # Put the larger error on one end in turn
    data = {"vdd": vdd, "end_hi_error": 1e-4, "end_lo_error": 1e-4}
    data[end] = rules.SETTLE_SHARE * vdd * share
    row = rules.settled_row({"ss/125/2.97": data})
    print(f"{end} {data[end] * 1e3:.6f} mV against {rules.SETTLE_SHARE * vdd * 1e3:.3f} mV:")
    report(row)
    assert row["met"] is met, f"{end} at {share} of the limit gave met {row['met']}"
    assert row["worst"] == pytest.approx(0.1 * share, abs=1e-6), f"worst is {row['worst']} %"


# Rule 3: gate gaps and crowbar charge

def gap_point():
    """Delays that make the PMOS-off-to-NMOS-on gap the narrow one.

    Full ramps are 5 ns, so each side needs 5 ns; the gaps are t_nov - 1 ns and t_nov + 1 ns,
    so the row's limit sits at t_nov = 6 ns.
    """
    edges = {name: 4.0 * NS for name in ("gp_rise", "gp_fall", "gn_rise", "gn_fall")}
    delays = {"gn_rise": 1.0 * NS, "gp_rise": 2.0 * NS, "gp_fall": 1.5 * NS, "gn_fall": 0.5 * NS}
    return {"edges": edges, "delays": delays}


@pytest.mark.parametrize("share, met", [(1 + SHARE, True), (1 - SHARE, False)], ids=["inside", "past"])
def test_gate_gap_row_limit(share, met):
    t_nov = 6 * NS * share
    point = gap_point()
    needed = rules.gap_needed(point["edges"])
    print(f"gap needed {needed['p_off_n_on'] / NS:.6f} and {needed['n_off_p_on'] / NS:.6f} ns, t_nov {t_nov / NS:.6f} ns:")
    row = rules.gate_gap_row({"ff/-40/3.63": point}, t_nov)
    report(row)
    assert needed["p_off_n_on"] == pytest.approx(5 * NS, rel=1e-12), f"needed gap is {needed['p_off_n_on']} s"
    assert row["met"] is met, f"t_nov {t_nov} s gave met {row['met']}"
    assert row["worst"] == pytest.approx((t_nov - 1 * NS) * 1e9, abs=1e-6), f"worst gap is {row['worst']} ns"


@pytest.mark.parametrize("share, met", [(1 + SHARE, False), (1 - SHARE, True)], ids=["past", "inside"])
def test_crowbar_row_limit(share, met):
    c_min, vdd = 10 * FF, 3.3
    # One percent of 10 fF at 3.3 V is 0.33 fC
    crowbar = 0.33 * FF * share
    row = rules.crowbar_row({"ff/125/3.63": {"crowbar": crowbar, "vdd": vdd}}, c_min)
    print(f"crowbar {crowbar * 1e15:.6f} fC against 0.33 fC:")
    report(row)
    assert row["met"] is met, f"crowbar {share} of the limit gave met {row['met']}"
    assert row["worst"] == pytest.approx(1.0 * share, abs=1e-6), f"worst is {row['worst']} %"


# Rule 4: effective load

@pytest.mark.parametrize("c_min_ff, limit_ff", [(10.0, 2.0), (20.0, 2.0), (5.0, 1.0)],
                         ids=["two_fF_at_10f", "two_fF_at_20f", "fifth_of_5f"])
@pytest.mark.parametrize("share, met", [(1 + SHARE, False), (1 - SHARE, True)], ids=["past", "inside"])
def test_effective_load_row_limit(c_min_ff, limit_ff, share, met):
    c_eff = limit_ff * FF * share
    row = rules.effective_load_row({"ss/-40/2.97": {"c_eff": c_eff}}, c_min_ff * FF)
    print(f"C_min {c_min_ff} fF, C_eff {c_eff * 1e15:.6f} fF against {limit_ff} fF:")
    report(row)
    assert row["limit"] == pytest.approx(limit_ff, abs=1e-9), f"limit is {row['limit']} fF, not {limit_ff} fF"
    assert row["met"] is met, f"C_eff {share} of the limit gave met {row['met']}"


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
def test_effective_load_row_reports_the_worst_point(order):
    points = {"tt/27/3.3": {"c_eff": 1.5 * FF}, "ff/-40/3.63": {"c_eff": 1.9 * FF}}
    row = rules.effective_load_row(both_orders(points)[order], 10 * FF)
    print(f"points in order {list(both_orders(points)[order])}:")
    report(row)
    assert row["point"] == "ff/-40/3.63", f"the largest C_eff is at ff/-40/3.63, the row names {row['point']}"
    assert row["worst"] == pytest.approx(1.9, abs=1e-6), f"worst is {row['worst']} fF, not 1.9 fF"


# Check a garbled value in either order
@pytest.mark.parametrize("order", [
    0,
    1,
], ids=["nan_last", "nan_first"])
def test_effective_load_row_fails_a_nan_load(order):
    points = {"tt/27/3.3": {"c_eff": 1.5 * FF}, "ss/125/2.97": {"c_eff": math.nan}}
    try:
        row = rules.effective_load_row(both_orders(points)[order], 10 * FF)
    except GaugeError as error:
        print(f"NaN C_eff refused: {error}")
        return
    report(row)
    assert row["met"] is False, f"a NaN C_eff at ss/125/2.97 passed the row at {row['point']}"


# Rules 5 and 6, and finding 5

@pytest.mark.parametrize("share, met", [(1 + SHARE, True), (1 - SHARE, False)], ids=["inside", "past"])
def test_frequency_row_limit(share, met):
    f_hz = 10e6
    row = rules.frequency_row({"ss/125/2.97": f_hz * share, "tt/27/3.3": 3 * f_hz}, f_hz)
    print(f"f_max {f_hz * share:g} Hz against f {f_hz:g} Hz:")
    report(row)
    assert row["met"] is met, f"f_max {share} of f gave met {row['met']}"
    assert row["point"] == "ss/125/2.97", f"the lowest f_max is at ss/125/2.97, the row names {row['point']}"


# Rule 6's load and limit of each range: 5 C_min and 3 % of it
MISMATCH_RANGES = [(10.0, 50.0, 1.5), (100.0, 500.0, 15.0), (1000.0, 5000.0, 150.0)]


@pytest.mark.parametrize("c_min_ff, at_ff, limit_ff", MISMATCH_RANGES, ids=["10f_200f", "100f_2p", "1p_10p"])
def test_mismatch_load_of_each_range(c_min_ff, at_ff, limit_ff):
    at, limit = rules.mismatch_load(c_min_ff * FF)
    print(f"C_min {c_min_ff:g} fF: rule 6 at {at * 1e15:g} fF, three sigma within {limit * 1e15:g} fF")
    assert at == pytest.approx(at_ff * FF) and limit == pytest.approx(limit_ff * FF)


@pytest.mark.parametrize("c_min_ff, at_ff, limit_ff", MISMATCH_RANGES, ids=["10f_200f", "100f_2p", "1p_10p"])
@pytest.mark.parametrize("share, met", [(1 + SHARE, False), (1 - SHARE, True)], ids=["past", "inside"])
def test_mismatch_row_limit(c_min_ff, at_ff, limit_ff, share, met):
    sigma = limit_ff / 3 * FF * share
    row = rules.mismatch_row({"tt/27/3.3": {"sigma": sigma}}, c_min_ff * FF)
    print(f"C_min {c_min_ff:g} fF, three sigma {3 * sigma * 1e15:.6f} fF against {limit_ff:g} fF:")
    report(row)
    assert row["met"] is met, f"three sigma {share} of the limit gave met {row['met']}"
    assert row["limit"] == limit_ff and row["at_fF"] == at_ff, f"row at {row['at_fF']} fF, limit {row['limit']}"


@pytest.mark.parametrize("points", both_orders({"tt/27/3.3": {"sigma": 0.1 * FF}, "ff/125/3.63": {"sigma": 0.2 * FF}}),
                         ids=["worst_last", "worst_first"])
def test_mismatch_row_takes_the_widest_point(points):
    row = rules.mismatch_row(points, 10 * FF)
    report(row)
    assert row["point"] == "ff/125/3.63" and row["worst"] == pytest.approx(0.6), f"row names {row['point']}"


@pytest.mark.parametrize("c_min", [0.0, -10 * FF, math.nan], ids=["zero", "negative", "nan"])
def test_mismatch_load_refuses_no_range(c_min):
    with pytest.raises(GaugeError, match="rule 6"):
        rules.mismatch_load(c_min)


@pytest.mark.parametrize("share, met", [(1 + SHARE, False), (1 - SHARE, True)], ids=["past", "inside"])
def test_injection_row_limit(share, met):
    injection = 0.01 * share
    row = rules.injection_row({"ff/125/3.63": {"injection": injection}})
    print(f"injection {injection * 100:.6f} % against 1 %:")
    report(row)
    assert row["met"] is met, f"injection {share} of the limit gave met {row['met']}"


# Worst and greatest

@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
def test_worst_and_greatest_pick_in_either_order(order):
    values = both_orders({"ss/125/2.97": -0.25, "tt/27/3.3": 0.75})[order]
    least, most = rules.worst(values), rules.greatest(values)
    print(f"{values}: worst {least}, greatest {most}")
    assert least == ("ss/125/2.97", -0.25), f"worst of {values} is {least}"
    assert most == ("tt/27/3.3", 0.75), f"greatest of {values} is {most}"


@pytest.mark.parametrize("pick", [rules.worst, rules.greatest], ids=["worst", "greatest"])
def test_no_points_are_refused(pick):
    with pytest.raises(GaugeError, match="no points") as refused:
        pick({})
    print(f"{pick.__name__}({{}}): {refused.value}")


def test_row_without_points_is_refused():
    with pytest.raises(GaugeError, match="no points") as refused:
        rules.effective_load_row({}, 10 * FF)
    print(f"effective_load_row with no points: {refused.value}")


# Choosing the gap

def need_point(need_p, need_n):
    """A point whose gate gaps clear their ramps from t_nov = need_p and need_n, one per side."""
    # Zero delays make each side's need its half-ramp sum
    edges = {"gp_rise": need_p / rules.FULL_EDGE, "gn_rise": need_p / rules.FULL_EDGE,
             "gn_fall": need_n / rules.FULL_EDGE, "gp_fall": need_n / rules.FULL_EDGE}
    delays = {name: 0.0 for name in edges}
    return {"edges": edges, "delays": delays}


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
@pytest.mark.parametrize("largest_ns, expected_ns", [(6.4, 7.0), (6.0, 7.0), (6.999, 7.0), (7.001, 8.0)],
                         ids=["between_steps", "on_a_step", "just_below_a_step", "just_above_a_step"])
def test_choose_t_nov_clears_the_largest_need(order, largest_ns, expected_ns):
    step, t_input_edge = 1 * NS, 2 * NS
    points = both_orders({
        "ss/125/2.97": need_point(largest_ns * NS, 3 * NS),
        "tt/27/3.3": need_point(4 * NS, largest_ns * NS - 0.5 * NS),
    })[order]
    t_nov = rules.choose_t_nov(points, t_input_edge, step)
    print(f"largest need {largest_ns} ns on a {step / NS:g} ns grid: t_nov {t_nov / NS:.9f} ns")
    assert t_nov / step == pytest.approx(round(t_nov / step), abs=1e-9), f"t_nov {t_nov} s is off the grid"
    assert t_nov == pytest.approx(expected_ns * NS, abs=1e-18), f"t_nov is {t_nov} s, not {expected_ns} ns"
    assert t_nov > largest_ns * NS and t_nov > t_input_edge, f"t_nov {t_nov} s does not clear the need"

    # Check the gap row meets at the chosen gap
    row = rules.gate_gap_row(points, t_nov)
    report(row)
    assert row["met"], f"the chosen t_nov {t_nov} s fails the gate gap row"


@pytest.mark.parametrize("edge_ns, expected_ns", [(2.0, 3.0), (2.5, 3.0)], ids=["on_a_step", "between_steps"])
def test_choose_t_nov_stays_above_the_input_edge(edge_ns, expected_ns):
    points = {"tt/27/3.3": need_point(1 * NS, 1 * NS)}
    t_nov = rules.choose_t_nov(points, edge_ns * NS, 1 * NS)
    print(f"input edge {edge_ns} ns, needs 1 ns: t_nov {t_nov / NS:.9f} ns")
    assert t_nov == pytest.approx(expected_ns * NS, abs=1e-18), f"t_nov is {t_nov} s, not {expected_ns} ns"


# Choosing the frequency

@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
def test_choose_frequency_floors_the_lowest(order):
    f_max = both_orders({"ss/125/2.97": 10.7e6, "ff/-40/3.63": 12.34e6})[order]
    f_hz = rules.choose_frequency(f_max, 0.5e6)
    print(f"f_max {f_max}: f {f_hz:g} Hz")
    assert f_hz == pytest.approx(10.5e6, abs=1e-6), f"f is {f_hz} Hz, not 10.5 MHz"


@pytest.mark.parametrize("lowest, expected", [
    (10e6, 10e6),
    (10e6 * (1 - 1e-6), 9.5e6),
    (10e6 * (1 - 1e-11), 9.5e6),
], ids=["on_a_step", "just_below_a_step", "a_hair_below_a_step"])
def test_choose_frequency_never_exceeds_f_max(lowest, expected):
    f_max = {"ss/125/2.97": lowest, "tt/27/3.3": 20e6}
    f_hz = rules.choose_frequency(f_max, 0.5e6)
    row = rules.frequency_row(f_max, f_hz)
    print(f"lowest f_max {lowest!r} Hz: f {f_hz!r} Hz")
    report(row)
    assert f_hz <= lowest, f"f {f_hz!r} Hz is above the lowest f_max {lowest!r} Hz"
    assert f_hz == pytest.approx(expected, abs=1e-6), f"f is {f_hz} Hz, not {expected} Hz"
    assert row["met"], "the chosen f fails the frequency row"


@pytest.mark.parametrize("lowest", [0.49e6, 0.0, -1e6], ids=["below_one_step", "zero", "negative"])
def test_choose_frequency_without_a_frequency_is_refused(lowest):
    with pytest.raises(GaugeError, match="rule 5") as refused:
        rules.choose_frequency({"ss/125/2.97": lowest, "tt/27/3.3": 20e6}, 0.5e6)
    print(f"lowest f_max {lowest:g} Hz: {refused.value}")
    assert "ss/125/2.97" in str(refused.value), "the message does not name the point"


# Sigma, first failure and the static load bound

def test_sigma_reading_by_hand():
    # 3 fC/V and 4 fC/V at 10 mV give 30 aC and 40 aC; together 50 aC, over 2.5 V is 0.02 fF
    sensitivities = {"dut_n": 3e-15, "ref_p": 4e-15}
    sigmas = {"dut_n": 0.01, "ref_p": 0.01}
    sigma = rules.sigma_reading(sensitivities, sigmas, 2.5)
    print(f"sigma of the reading {sigma * 1e15:.9f} fF, expected 0.02 fF")
    assert sigma == pytest.approx(0.02 * FF, rel=1e-12), f"sigma is {sigma} F, not 0.02 fF"

    # Flip a sensitivity's sign
    flipped = rules.sigma_reading({"dut_n": -3e-15, "ref_p": 4e-15}, sigmas, 2.5)
    print(f"with a negative sensitivity {flipped * 1e15:.9f} fF")
    assert flipped == pytest.approx(0.02 * FF, rel=1e-12), f"sigma with a negative sensitivity is {flipped} F"


def test_first_failure():
    rows = [{"name": "settling", "met": True}, {"name": "gate_gap", "met": False}, {"name": "crowbar", "met": False}]
    found = rules.first_failure(rows)
    print(f"first failure of {[(row['name'], row['met']) for row in rows]}: {found['name']}")
    assert found["name"] == "gate_gap", f"first failure is {found['name']}, not gate_gap"
    assert rules.first_failure(rows[:1]) is None, "a met row is reported as a failure"
    assert rules.first_failure([]) is None, "no rows gave a failure"


@pytest.mark.parametrize("c_min_ff, limit_ff", [(10.0, 2.0), (5.0, 1.0)], ids=["two_fF", "fifth_of_5f"])
@pytest.mark.parametrize("share, past", [(1 + SHARE, True), (1 - SHARE, False)], ids=["past", "inside"])
def test_static_load_row(c_min_ff, limit_ff, share, past):
    # Split the load between device and wiring
    total = limit_ff * FF * share
    row = rules.static_load_row({"ss/125/2.97": {"c_l": 0.5 * total}}, 0.4 * total, c_min_ff * FF,
                                {"ss/125/2.97": 0.1 * total})
    print(f"C_min {c_min_ff} fF, load {total * 1e15:.6f} fF against {limit_ff} fF")
    report(row)
    assert row["met"] is not past, f"load {share} of the limit gave met {row['met']}"
    assert row["margin"] == pytest.approx(limit_ff * (1 - share), abs=1e-6), f"margin is {row['margin']} fF"
