"""Sizing from the range: floor, width ladder, survey window and choice."""

import json
import math

import pytest

from obelisk_gauge import characterise, kit, rules, size
from obelisk_gauge.errors import GaugeError

FF = 1e-15
NS = 1e-9
SLOWEST = "ss/125/2.97"
LIB = str(kit.model_library("sky130"))


@pytest.fixture(scope="module")
def ladder(cases):
    return json.loads((cases / "ladder_devices.json").read_text())["points"]


def wiring(w_n, w_p):
    return (0.36 + 0.29 * (w_n + w_p)) * FF


def flat_floors(ladder, f_hz):
    return {key: f_hz for key in ladder}


def narrowest(ladder, c_min, c_max, f_hz):
    """Kept pairs at a flat floor, and the widths of the first."""
    kept, nearest = rules.branch_pairs(ladder, c_min, c_max, wiring, flat_floors(ladder, f_hz))
    assert kept, f"no pair kept: {nearest}"
    first = kept[0]
    widths = (ladder[SLOWEST]["n"][first["n"]][0], ladder[SLOWEST]["p"][first["p"]][0])
    return kept, widths


# Frequency floor

def test_floor_by_hand():
    floor = rules.frequency_floor(10 * FF, 2.97)
    hand = 2 * 0.1e-9 / (0.01 * 10e-15 * 2.97)
    print(f"floor at 10 fF, 2.97 V: {floor:.1f} Hz, hand {hand:.1f} Hz")
    assert floor == pytest.approx(673_400.7, rel=1e-6)
    assert floor == pytest.approx(hand, rel=1e-12)
    assert rules.frequency_floor(100 * FF, 2.97) == pytest.approx(floor / 10, rel=1e-12)


@pytest.mark.parametrize("c_min, vdd", [(0.0, 2.97), (10 * FF, 0.0), (-1 * FF, 3.3)], ids=["zero_c", "zero_vdd", "negative_c"])
def test_floor_refuses_no_load(c_min, vdd):
    with pytest.raises(GaugeError, match="rule 5"):
        rules.frequency_floor(c_min, vdd)


def floor_points(order):
    points = {"ss/125/2.97": {"vdd": 2.97}, "tt/27/3.63": {"vdd": 3.63}}
    return dict(reversed(list(points.items()))) if order else points


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
@pytest.mark.parametrize("share, met", [(1.0 + 1e-6, True), (1.0 - 1e-6, False)], ids=["just_above", "just_below"])
def test_floor_row_just_past_the_floor(order, share, met):
    floor = rules.frequency_floor(10 * FF, 2.97)
    row = rules.floor_row(floor * share, floor_points(order), 10 * FF)
    print(f"f {floor * share:.2f} Hz against the floor {floor:.2f} Hz at 2.97 V: {row}")
    assert row["met"] is met
    assert row["rule"] == 5 and row["name"] == "frequency_floor"
    assert row["point"] == "ss/125/2.97", "the worst point is not the lowest Vdd"


@pytest.mark.parametrize("lowest, step, f_hz", [
    (9.54e6, 0.5e6, 9.5e6), (12.3e6, 0.5e6, 12e6), (1.57e6, 0.5e6, 1.5e6), (0.834e6, 0.05e6, 0.8e6),
    (0.0449e6, 5e3, 0.04e6),
], ids=["9.54MHz", "12.3MHz", "1.57MHz", "834kHz", "44.9kHz"])
def test_frequency_step_is_half_the_decade(lowest, step, f_hz):
    got = rules.frequency_step(lowest, 0.5e6)
    chosen = rules.choose_frequency({"ss/125/2.97": lowest}, got)
    print(f"lowest f_max {lowest:g} Hz: step {got:g} Hz, f {chosen:g} Hz")
    assert got == pytest.approx(step, rel=1e-9)
    assert chosen == pytest.approx(f_hz, rel=1e-9)


# Settling equation and the width ladder

def test_settle_estimate_by_hand():
    got = rules.settle_estimate(10e3, 200 * FF)
    print(f"ln(1000) 10 kohm 200 fF: {got / NS:.4f} ns")
    assert got == pytest.approx(6.907755 * 10e3 * 200e-15, rel=1e-6)


def test_width_for_one_picofarad_settles_at_the_slowest_point(ladder):
    """The narrowest kept pair settles 1 pF within half a period at 2 MHz by the equation; a narrower PMOS does not."""
    f_hz = 2e6
    kept, (w_n, w_p) = narrowest(ladder, 50 * FF, 1000 * FF, f_hz)
    pair = kept[0]
    print(f"1 pF at {f_hz:g} Hz: N {w_n} um, P {w_p} um, equation {pair['settle'] / NS:.1f} ns at "
          f"{pair['settle_point']}, half period {0.5 / f_hz / NS:.0f} ns")
    assert pair["settle_point"] == SLOWEST
    assert pair["settle"] < 0.5 / f_hz
    data = ladder[SLOWEST]
    _, c_n, r_n = data["n"][pair["n"]]
    _, c_p, r_p = data["p"][pair["p"]]
    hand = math.log(1000) * max(r_n, r_p) * (1000 * FF + c_n + c_p)
    assert pair["settle"] == pytest.approx(hand, rel=1e-9)
    if pair["p"] > 0:
        _, c_narrow, r_narrow = data["p"][pair["p"] - 1]
        slower = math.log(1000) * r_narrow * (1000 * FF + c_n + c_narrow)
        print(f"the next narrower PMOS needs {slower / NS:.1f} ns")
        assert slower >= 0.5 / f_hz


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
def test_widths_grow_with_c_max(ladder, order):
    f_hz = 2e6
    ranges = [(50 * FF, 500 * FF), (50 * FF, 1500 * FF)][::(-1 if order else 1)]
    widths = {c_max: narrowest(ladder, c_min, c_max, f_hz)[1] for c_min, c_max in ranges}
    print(f"narrowest pair at {f_hz:g} Hz: {widths}")
    small, large = widths[500 * FF], widths[1500 * FF]
    assert large[1] > small[1], "the PMOS for 1.5 pF is not wider than for 0.5 pF"
    assert large[0] >= small[0]


def test_ladder_prunes_by_rule_4(ladder):
    kept, nearest = rules.branch_pairs(ladder, 2 * FF, 50 * FF, wiring, flat_floors(ladder, 1e6))
    print(f"2 to 50 fF: {len(kept)} kept, nearest {nearest}")
    assert not kept
    assert "rule 4" in nearest and "effective_load" in nearest and "0.4 fF" in nearest


def test_ladder_prunes_by_the_floor(ladder):
    kept, nearest = rules.branch_pairs(ladder, 50 * FF, 10_000 * FF, wiring, flat_floors(ladder, 2e6))
    print(f"10 pF at 2 MHz: {len(kept)} kept, nearest {nearest}")
    assert not kept
    assert "rule 5" in nearest and "frequency_floor" in nearest


def test_ladder_orders_by_static_load(ladder):
    kept, _ = rules.branch_pairs(ladder, 10 * FF, 200 * FF, wiring, flat_floors(ladder, 0.7e6))
    loads = [pair["static"] for pair in kept]
    print(f"static loads of the kept pairs: {[round(load / FF, 3) for load in loads]}")
    assert loads == sorted(loads)
    assert all(ladder[SLOWEST]["p"][pair["p"]][0] >= ladder[SLOWEST]["n"][pair["n"]][0] for pair in kept)
    assert max(loads) < 2 * FF


def test_ladder_without_points_is_refused():
    with pytest.raises(GaugeError, match="rule 1"):
        rules.branch_pairs({}, 10 * FF, 200 * FF, wiring, {})


# Survey window

def test_survey_window_holds_a_slow_c_max(root):
    """A 1 pF settling of 290 ns gets phases longer than twice it, past the old 2.5 MHz probe's 138 ns."""
    start = size.load_start(root / "design" / "start.json")
    settle = 290 * NS
    probe_f = characterise.probe_frequency(settle, start["timing"]["t_input_edge_ns"])
    timing = characterise.probe_timing(start["timing"]["t_input_edge_ns"], probe_f)
    old = characterise.probe_timing(start["timing"]["t_input_edge_ns"])
    width, old_width = float(timing["width"]), float(old["width"])
    print(f"probe {probe_f:g} Hz, phase {width / NS:.1f} ns; the old probe's phase {old_width / NS:.1f} ns")
    assert width >= characterise.PROBE_SETTLE_SHARE * settle * (1 - 1e-6)
    assert old_width < settle
    assert characterise.probe_frequency(20 * NS, 2.0) == characterise.PROBE_F_MAX_HZ


def test_survey_deck_runs_two_probe_periods(root):
    start = size.load_start(root / "design" / "start.json")
    branches = [{"branch_n": rung["n"], "branch_p": rung["p"]}
                for rung in characterise.width_ladder(start["candidates"]["branch"])[:1]]
    _, combos = size._candidates(start, branches)
    point = {"process": "tt", "temp": 27, "vdd": 3.3}
    text, _ = characterise.survey_deck(start, point, branches, combos, 1000.0, LIB, 0.8e6)
    stop = next(line for line in text.splitlines() if line.startswith(".tran")).split()[2]
    print(f"survey at 0.8 MHz: .tran stop {stop}")
    assert float(stop) == pytest.approx(2 / 0.8e6, rel=1e-5)


# Choice among candidates

def combos_of(*pairs):
    return [{"c_eff_worst": c_eff * FF, "f_hz": f_hz} for c_eff, f_hz in pairs]


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
def test_choice_takes_least_c_eff_before_highest_f(order):
    pairs = [(1.30, 7.5e6), (1.3012, 9.5e6)][::(-1 if order else 1)]
    combos = combos_of(*pairs)
    first = combos[size._choice_order(combos)[0]]
    print(f"candidates {pairs}: first {first}")
    assert first["c_eff_worst"] == pytest.approx(1.30 * FF)


@pytest.mark.parametrize("order", [0, 1], ids=["in_order", "reversed"])
def test_choice_takes_highest_f_within_the_tie(order):
    pairs = [(1.3025, 7.8e6), (1.3020, 6.9e6)][::(-1 if order else 1)]
    combos = combos_of(*pairs)
    first = combos[size._choice_order(combos)[0]]
    print(f"candidates {pairs}: first {first}")
    assert first["f_hz"] == pytest.approx(7.8e6)


def test_choice_puts_unjudged_candidates_last():
    combos = combos_of((math.inf, 20e6), (1.6, 5e6))
    assert size._choice_order(combos)[0] == 1


# Start file ladder

@pytest.mark.parametrize("key, value, words", [
    ("w_ratio", 1.0, "w_ratio must be above 1"),
    ("w_count", 2.5, "whole number"),
    ("tried", 0, "must be a positive number"),
    ("n_model", None, "n_model is missing"),
], ids=["ratio_one", "count_fraction", "tried_zero", "no_model"])
def test_bad_ladder_is_refused(root, tmp_path, key, value, words):
    start = json.loads((root / "design" / "start.json").read_text())
    if value is None:
        del start["candidates"]["branch"][key]
    else:
        start["candidates"]["branch"][key] = value
    path = tmp_path / "start.json"
    path.write_text(json.dumps(start))
    with pytest.raises(GaugeError, match=words):
        size.load_start(path)


def test_ladder_widths_on_the_grid(root):
    start = size.load_start(root / "design" / "start.json")
    widths = [rung["n"]["w_um"] for rung in characterise.width_ladder(start["candidates"]["branch"])]
    print(f"ladder {widths}")
    assert widths[0] == 0.42 and widths[2] == 0.84 and widths[4] == 1.68
    assert all(abs(w / characterise.GRID_UM - round(w / characterise.GRID_UM)) < 1e-6 for w in widths)
    assert widths == sorted(widths)


# Every measure serves a named rule

def stage_decks(root):
    start = size.load_start(root / "design" / "start.json")
    ladder = characterise.width_ladder(start["candidates"]["branch"])
    branches = [{"branch_n": rung["n"], "branch_p": rung["p"]} for rung in ladder[:2]]
    _, combos = size._candidates(start, branches)
    point = {"process": "tt", "temp": 27, "vdd": 3.3}
    loads = [0.0, 10.0, 20.0, 50.0, 100.0, 200.0]
    edges = {edge: 5 * NS for edge in characterise.GATE_EDGES}
    delays = {edge: 10 * NS for edge in characterise.GATE_EDGES}
    timed = [{"devices": combo["devices"], "f_hz": 5e6, "t_nov": 16 * NS, "edges": edges, "delays": delays}
             for combo in combos]
    trial = {"timing": {"f_hz": 5e6, "t_nov_ns": 16.0, "t_input_edge_ns": 2.0, "t_edge_max_ns": 12.5},
             "devices": combos[0]["devices"]}
    context = {"ladder": [rung["n"]["w_um"] for rung in ladder], "c_max_ff": 200.0,
               "branches": ["a", "b"], "combos": combos, "first": 0, "loads": loads,
               "slots": list(range(len(combos))), "candidate": 0}
    return {
        "devices": characterise.devices_deck(start, point, ladder, LIB)[1],
        "survey": characterise.survey_deck(start, point, branches, combos, 200.0, LIB)[1],
        "timing": characterise.timing_deck(start, point, timed, loads, LIB)[1],
        "confirm": characterise.confirm_deck(start, point, trial, loads, 50.0, {"edges": edges, "delays": delays},
                                             LIB)[1],
    }, context


@pytest.mark.parametrize("stage", ["devices", "survey", "timing", "confirm"])
def test_every_measure_names_its_rule(root, stage):
    names, context = stage_decks(root)
    rules_seen = set()
    for name in names[stage]:
        text, _ = size.measure_rule(stage, name, context)
        assert text.startswith("rule "), f"{name}: {text}"
        rules_seen.add(text.split(",")[0])
    print(f"{stage}: {len(names[stage])} measures serve {sorted(rules_seen)}")


def test_unknown_measure_is_refused():
    with pytest.raises(GaugeError, match="serves no rule"):
        size.measure_rule("timing", "mystery3", {})


# Own run folder

def test_run_folders_differ_by_output(tmp_path):
    first = size._RunFolder(tmp_path / "a.json").path
    second = size._RunFolder(tmp_path / "b.json").path
    print(f"run folders {first.name} and {second.name}")
    assert first != second and first.parent == second.parent == tmp_path


def test_second_call_on_one_output_is_refused(tmp_path):
    out = tmp_path / "cbcm_pair.json"
    with size._RunFolder(out) as work:
        (work / "survey").mkdir()
        with pytest.raises(GaugeError, match="another size call"):
            with size._RunFolder(out):
                pass
    with size._RunFolder(out) as work:
        print(f"after the first call: {sorted(item.name for item in work.iterdir())}")
        assert not (work / "survey").exists(), "the runs of the last call were kept"



def test_choice_ties_to_the_least_remaining():
    """A tie is measured from the least C_eff left, not from fixed bins."""
    combos = combos_of((1.3000, 7e6), (1.3008, 9e6), (1.3015, 12e6), (1.3022, 5e6))
    order = size._choice_order(combos)
    print(f"order {order}")
    assert order == [1, 0, 2, 3]


@pytest.mark.parametrize("stage, name, owners", [
    ("survey", "settle_rise1", list(range(7, 14))),
    ("survey", "q_bare0", list(range(0, 7))),
    ("survey", "gn_fall_delay7", [7]),
    ("timing", "q2_3", [2]),
    ("timing", "qcb5_0", [5]),
    ("timing", "end_lo4", [4]),
    ("confirm", "end_hi", None),
    ("devices", "q_n3", None),
    ("devices", "ioffs_p2", None),
], ids=["survey_settle", "survey_statics", "survey_edge", "timing_charge", "timing_crowbar", "timing_end", "confirm",
        "devices", "devices_leakage"])
def test_missing_measure_fails_its_own_candidates(root, stage, name, owners):
    """A measure owned by some candidates fails only those; None fails the stage."""
    _, context = stage_decks(root)
    text, got = size.measure_rule(stage, name, context)
    print(f"{stage} {name}: {text}; candidates {got}")
    assert got == owners
