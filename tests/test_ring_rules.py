"""Ring monitor sizing rules and equations."""

import json
import math

import pytest

from obelisk_gauge import ring_rules, ring_size
from obelisk_gauge.errors import GaugeError
from edits import setter

NS = 1e-9
PS = 1e-12
FF = 1e-15
# Step this share either side of each limit
SHARE = 1e-3
START = "design/ring_start.json"


def both_orders(points):
    """The same points in insertion order and reversed."""
    return [dict(points), dict(reversed(list(points.items())))]


def report(row):
    print(f"  {row['name']} ({row['rule']}): worst {row['worst']} {row['unit']} at {row['point']}, "
          f"limit {row['limit']}, margin {row['margin']}, met {row['met']}")


def check_row(row, met, point, worst, limit):
    report(row)
    assert row["met"] is met, f"{row['name']} gave met {row['met']}, not {met}"
    assert row["point"] == point, f"{row['name']} names {row['point']}, not {point}"
    assert row["worst"] == pytest.approx(worst, abs=1e-6), f"{row['name']} worst is {row['worst']}, not {worst}"
    assert row["limit"] == pytest.approx(limit, abs=1e-9), f"{row['name']} limit is {row['limit']}, not {limit}"


# R1: mux gate R_on C_max against one loaded edge

@pytest.mark.parametrize("share, met", [(1 + SHARE, False), (1 - SHARE, True)], ids=["past", "inside"])
def test_rc_row_limit(share, met):
    c_max, edge = 200 * FF, 4 * NS
    # A tenth of 4 ns over 200 fF is 2 kohm
    r_on = 2000.0 * share
    row = ring_rules.rc_row({"ss/125/2.97": r_on}, c_max, {"ss/125/2.97": edge})
    print(f"R_on {r_on:.6g} ohm, C_max 200 fF, edge 4 ns:")
    check_row(row, met, "ss/125/2.97", 0.1 * share, ring_rules.RC_SHARE)


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
def test_rc_row_reports_the_worst_point(order):
    r_on = {"tt/27/3.3": 1000.0, "ff/-40/3.63": 1500.0}
    edge = {"tt/27/3.3": 4 * NS, "ff/-40/3.63": 4 * NS}
    row = ring_rules.rc_row(both_orders(r_on)[order], 200 * FF, both_orders(edge)[order])
    print(f"points in order {list(both_orders(r_on)[order])}:")
    check_row(row, True, "ff/-40/3.63", 0.075, ring_rules.RC_SHARE)


# R2: period shift of C_min

@pytest.mark.parametrize("share, met", [(1 - SHARE, False), (1 + SHARE, True)], ids=["past", "inside"])
def test_shift_row_limit(share, met):
    # One percent of 40 ns is 0.4 ns
    shift = 0.4 * NS * share
    row = ring_rules.shift_row({"ff/125/2.97": shift}, {"ff/125/2.97": 40 * NS})
    print(f"shift {shift / NS:.6f} ns on a 40 ns period:")
    check_row(row, met, "ff/125/2.97", 0.01 * share, ring_rules.SHIFT_SHARE_MIN)


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
def test_shift_row_reports_the_worst_point(order):
    shifts = {"ss/-40/2.97": 1.0 * NS, "ff/125/3.63": 0.5 * NS}
    periods = {"ss/-40/2.97": 50 * NS, "ff/125/3.63": 40 * NS}
    row = ring_rules.shift_row(both_orders(shifts)[order], both_orders(periods)[order])
    print(f"points in order {list(both_orders(shifts)[order])}:")
    check_row(row, True, "ff/125/3.63", 0.0125, ring_rules.SHIFT_SHARE_MIN)


# R3: divided pin frequency

@pytest.mark.parametrize("share, met", [(1 + SHARE, False), (1 - SHARE, True)], ids=["past", "inside"])
def test_pin_row_limit(share, met):
    f_ref = 100e6 * share
    row = ring_rules.pin_row({"ff/-40/3.63": f_ref}, 4)
    print(f"f_ref {f_ref * 1e-6:.6f} MHz over 4:")
    check_row(row, met, "ff/-40/3.63", 25 * share, 25.0)


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
def test_pin_row_reports_the_worst_point(order):
    f_ref = {"ff/-40/3.63": 90e6, "tt/27/3.3": 60e6}
    row = ring_rules.pin_row(both_orders(f_ref)[order], 4)
    print(f"points in order {list(both_orders(f_ref)[order])}:")
    check_row(row, True, "ff/-40/3.63", 22.5, 25.0)


# R4: first divider stage at 1.2 f_ref

@pytest.mark.parametrize("share, met", [(1 + SHARE, False), (1 - SHARE, True)], ids=["past", "inside"])
def test_toggle_row_limit(share, met):
    f_toggle = 600e6
    # 1.2 times 500 MHz is the highest toggle clock
    f_ref = 500e6 * share
    row = ring_rules.toggle_row("ff/-40/3.63", f_ref, f_toggle)
    print(f"f_ref {f_ref * 1e-6:.6f} MHz against a toggle clock of 600 MHz:")
    check_row(row, met, "ff/-40/3.63", 600 * share, 600.0)


# R5: reading error from the shift equation

@pytest.mark.parametrize("sign", [1, -1], ids=["over", "under"])
@pytest.mark.parametrize("share, met", [(1 + SHARE, False), (1 - SHARE, True)], ids=["past", "inside"])
def test_nonlinearity_row_limit(sign, share, met):
    error = sign * 2.0 * share
    row = ring_rules.nonlinearity_row({"ss/125/2.97": error})
    print(f"reading error {error:+.6f} %:")
    check_row(row, met, "ss/125/2.97", 2.0 * share, ring_rules.NONLINEARITY_MAX_PCT)


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
def test_nonlinearity_row_reports_the_worst_point(order):
    errors = {"tt/27/3.3": 1.5, "ff/-40/2.97": -1.8}
    row = ring_rules.nonlinearity_row(both_orders(errors)[order])
    print(f"points in order {list(both_orders(errors)[order])}:")
    check_row(row, True, "ff/-40/2.97", 1.8, ring_rules.NONLINEARITY_MAX_PCT)


# R6: loaded node's swing at C_max

def test_swing_share_by_hand():
    # (2 + 10) / (40 + 10)
    value = ring_rules.swing_share(2 * NS, 10 * NS, 40 * NS)
    print(f"swing share {value:.12g}, by hand 0.24")
    assert value == pytest.approx(0.24, rel=1e-12), f"swing share is {value}"


@pytest.mark.parametrize("share, met", [(1 + SHARE, False), (1 - SHARE, True)], ids=["past", "inside"])
def test_swing_row_limit(share, met):
    # A period of 40 ns and a shift of 10 ns at C_max put the limit at a load delay of 2.5 ns
    load_delay = 0.25 * share * 50 * NS - 10 * NS
    row = ring_rules.swing_row({"ss/-40/3.63": load_delay}, {"ss/-40/3.63": 10 * NS}, {"ss/-40/3.63": 40 * NS})
    print(f"load delay {load_delay / NS:.6f} ns:")
    check_row(row, met, "ss/-40/3.63", 0.25 * share, ring_rules.SWING_SHARE)


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
def test_swing_row_reports_the_worst_point(order):
    load_delay = {"ss/-40/3.63": 2 * NS, "tt/27/3.3": 1 * NS}
    shift = {"ss/-40/3.63": 10 * NS, "tt/27/3.3": 10 * NS}
    period = {"ss/-40/3.63": 40 * NS, "tt/27/3.3": 40 * NS}
    row = ring_rules.swing_row(*(both_orders(values)[order] for values in (load_delay, shift, period)))
    print(f"points in order {list(both_orders(load_delay)[order])}:")
    check_row(row, True, "ss/-40/3.63", 0.24, ring_rules.SWING_SHARE)


# Reading and its error

def test_reading_by_hand():
    # 100 fF times 1.5 ns over 3 ns
    value = ring_rules.reading(100 * FF, 3 * NS, 1.5 * NS)
    print(f"reading {value / FF:.12g} fF, by hand 50 fF")
    assert value == pytest.approx(50 * FF, rel=1e-12), f"reading is {value} F"


def test_reading_errors_of_a_linear_shift():
    errors = ring_rules.reading_errors(lambda c: c * 25 * PS / FF, 100 * FF, [20 * FF, 50 * FF, 200 * FF])
    print(f"errors of a linear shift: {errors}")
    for c, error in errors.items():
        assert error == pytest.approx(0.0, abs=1e-12), f"a linear shift reads {error} off at {c} F"


def test_reading_errors_of_a_curved_shift():
    # Shift c (1 + k c) with k = 1e12 /F reads c (1 + k c) / (1 + k C_X), so the error is k (c - C_X) / (1 + k C_X):
    # 20 fF: -0.08 / 1.1; 200 fF: 0.1 / 1.1
    k = 1e12
    errors = ring_rules.reading_errors(lambda c: 20 * PS / FF * c * (1 + k * c), 100 * FF, [20 * FF, 200 * FF])
    print(f"errors of a curved shift: {errors}, by hand {-0.08 / 1.1:.9f} and {0.1 / 1.1:.9f}")
    assert errors[20 * FF] == pytest.approx(-0.08 / 1.1, rel=1e-9), f"error at 20 fF is {errors[20 * FF]}"
    assert errors[200 * FF] == pytest.approx(0.1 / 1.1, rel=1e-9), f"error at 200 fF is {errors[200 * FF]}"


# Period and shift equations

DELAYS = {"nand": 1 * NS, "pre": 2 * NS, "load": 3 * NS, "after": 4 * NS, "mid": 5 * NS, "tap": 6 * NS}


@pytest.mark.parametrize("stages, period_ns", [(5, 1 + 2 + 3 + 4 + 6), (9, 1 + 2 + 3 + 4 + 6 + 4 * 5)])
def test_period_ref_by_hand(stages, period_ns):
    period = ring_size.period_ref(DELAYS, stages)
    print(f"{stages} stages: period {period / NS:.9g} ns, by hand {period_ns} ns")
    assert period == pytest.approx(period_ns * NS, rel=1e-12), f"period of {stages} stages is {period} s"


def shift_entry():
    """Open chains at 20 and 200 fF: 0.5 ns (25 ps/fF) and 4.6 ns (23 ps/fF) over the unloaded span."""
    return {"span0": 10 * NS, "span_min": 10.5 * NS, "span_max": 14.6 * NS, "delays": {"load": 2 * NS}}


def test_shift_model_at_the_range_ends():
    shift, _ = ring_size.shift_model(shift_entry(), 20 * FF, 200 * FF)
    print(f"shift {shift(20 * FF) / NS:.12g} ns at 20 fF and {shift(200 * FF) / NS:.12g} ns at 200 fF")
    assert shift(20 * FF) == pytest.approx(0.5 * NS, rel=1e-12), f"shift at C_min is {shift(20 * FF)} s"
    assert shift(200 * FF) == pytest.approx(4.6 * NS, rel=1e-12), f"shift at C_max is {shift(200 * FF)} s"


@pytest.mark.parametrize("c_ff, per_ps", [(65, 24.5), (110, 24.0), (155, 23.5)])
def test_shift_model_between(c_ff, per_ps):
    shift, _ = ring_size.shift_model(shift_entry(), 20 * FF, 200 * FF)
    per = shift(c_ff * FF) / c_ff / PS
    print(f"{c_ff} fF: {per:.12g} ps/fF, straight line {per_ps} ps/fF")
    assert per == pytest.approx(per_ps, rel=1e-12), f"shift per fF at {c_ff} fF is {per} ps"


def test_shift_model_node_load():
    # 2 ns over 25 ps/fF
    _, c_node = ring_size.shift_model(shift_entry(), 20 * FF, 200 * FF)
    print(f"node load {c_node / FF:.12g} fF, by hand 80 fF")
    assert c_node == pytest.approx(80 * FF, rel=1e-12), f"node load is {c_node} F"


# Toggle ladder

def toggle_values(spans=None, drop=()):
    """qa and qb of every clock of the ladder, four periods apart unless spans {index: share} says otherwise."""
    spans = spans or {}
    values = {}
    for index, f_hz in enumerate(ring_size.toggle_ladder()):
        values[f"qa{index}"] = 20 * NS
        values[f"qb{index}"] = 20 * NS + 4 / f_hz * spans.get(index, 1.0)
    for name in drop:
        del values[name]
    return values


def test_highest_toggle_all_pass():
    ladder = ring_size.toggle_ladder()
    best = ring_size.highest_toggle(toggle_values())
    print(f"every stage divides: {best * 1e-6:.6g} MHz, top of the ladder {ladder[-1] * 1e-6:.6g} MHz")
    assert len(ladder) == ring_size.TOGGLE_COUNT, f"the ladder has {len(ladder)} clocks"
    assert best == ladder[-1], f"highest toggle is {best} Hz, not the top of the ladder"


@pytest.mark.parametrize("values", [
    toggle_values({7: 1 + ring_size.TOGGLE_TOLERANCE * (1 + 10 * SHARE)}),
    toggle_values({7: 2.0}),
    toggle_values(drop=("qb7",)),
    {**toggle_values(), "qb7": math.nan},
], ids=["just_past", "skipped_edge", "missing", "nan"])
def test_highest_toggle_stops_at_a_failure(values):
    ladder = ring_size.toggle_ladder()
    best = ring_size.highest_toggle(values)
    print(f"clock 7 fails: {best * 1e-6:.6g} MHz, clock 6 is {ladder[6] * 1e-6:.6g} MHz")
    assert best == ladder[6], f"highest toggle is {best} Hz, not clock 6"


def test_highest_toggle_just_inside():
    values = toggle_values({7: 1 + ring_size.TOGGLE_TOLERANCE * (1 - 10 * SHARE)})
    best = ring_size.highest_toggle(values)
    print(f"clock 7 just inside the tolerance: {best * 1e-6:.6g} MHz")
    assert best == ring_size.toggle_ladder()[-1], f"highest toggle is {best} Hz"


@pytest.mark.parametrize("values", [toggle_values({0: 2.0}), {**toggle_values(), "qa0": math.nan}],
                         ids=["skipped_edge", "nan"])
def test_highest_toggle_first_fails(values):
    best = ring_size.highest_toggle(values)
    print(f"the first clock fails: {best} Hz")
    assert best == 0, f"highest toggle is {best} Hz, not 0"


# Choice among candidates

@pytest.fixture(scope="module")
def start(root):
    return ring_size.load_start(root / START)


def combo(name, nonlinearity, drive, mux):
    return {"name": name, "nonlinearity": nonlinearity, "drive": drive, "mux": mux}


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
@pytest.mark.parametrize("gap, first", [(0.1 * (1 - SHARE), "small"), (0.1 * (1 + SHARE), "large")],
                         ids=["tie", "no_tie"])
def test_choice_order(start, order, gap, first):
    # The committed start's areas: drive 0 with mux 0 is 48.84 um2, drive 1 with mux 2 is 145.67 um2
    combos = [combo("large", 1.0, 1, 2), combo("small", 1.0 + gap, 0, 0), combo("worst", 1.5, 0, 0)]
    combos = combos if order == 0 else combos[::-1]
    names = [combos[index]["name"] for index in ring_size.choice_order(start, combos)]
    print(f"nonlinearity gap {gap:.6g} %: order {names}")
    second = "large" if first == "small" else "small"
    assert names == [first, second, "worst"], f"order is {names}"


# Start file

def test_load_start_committed(root):
    start = ring_size.load_start(root / START)
    print(f"{START}: {len(start['candidates']['drive'])} drive and {len(start['candidates']['mux'])} mux "
          f"candidates, stages up to {start['candidates']['stages_max']}")


def drop_model(data):
    del data["fixed_devices"]["nand_n"]["model"]


def drop_candidate_model(data):
    del data["candidates"]["drive"][1]["p"]["model"]


START_FAULTS = {
    "no_bench": lambda data: data.pop("bench"),
    "no_supply": lambda data: data.pop("supply"),
    "fixed_device_without_model": drop_model,
    "candidate_without_model": drop_candidate_model,
    "stages_max_tiny": setter(("candidates", "stages_max"), 3),
    "stages_max_empty": setter(("candidates", "stages_max"), 0),
    "mux_empty": setter(("candidates", "mux"), []),
    "c_x_side_number": setter(("candidates", "c_x_side_um"), 5.0),
    "c_x_side_empty": setter(("candidates", "c_x_side_um"), []),
    "skip_periods_zero": setter(("bench", "skip_periods"), 0),
    "measure_periods_zero": setter(("bench", "measure_periods"), 0),
}


def write_start(root, tmp_path, change):
    data = json.loads((root / START).read_text())
    change(data)
    path = tmp_path / "ring_start.json"
    path.write_text(json.dumps(data, indent=1))
    return path


@pytest.mark.parametrize("fault", sorted(START_FAULTS))
def test_load_start_refuses(root, tmp_path, fault):
    path = write_start(root, tmp_path, START_FAULTS[fault])
    with pytest.raises(GaugeError) as caught:
        ring_size.load_start(path)
    print(f"{fault}: {caught.value}")


def test_load_start_refuses_even_stages_max(root, tmp_path):
    path = write_start(root, tmp_path, setter(("candidates", "stages_max"), 40))
    with pytest.raises(GaugeError) as caught:
        ring_size.load_start(path)
    print(f"stages_max 40: {caught.value}")
