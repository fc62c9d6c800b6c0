"""Phase model in ngspice."""

import pytest

from obelisk_gauge import rules
from pair_benches import input_edges, pair_deck, write_cell


def crossings(sizing, period_index):
    """Mid-swing times of the input edges of one period: 'php_l rise' and so on."""
    half_edge = sizing["timing"]["t_input_edge_ns"] * 0.5e-9
    return {f"{phase} {way}": start + half_edge for (phase, way), start in input_edges(sizing, period_index).items()}


def when(name, node, level, way, expected, period):
    """A crossing measure that starts a quarter period ahead of where it is expected."""
    return f".meas tran {name} when v({node})={level} {way}=1 td={expected - period / 4:.9g}"


def test_gap_at_the_shifter_inputs(tmp_path, sizing, cell_text, header, run_decks):
    period = 1.0 / sizing["timing"]["f_hz"]
    t_nov = sizing["timing"]["t_nov_ns"] * 1e-9
    edge = sizing["timing"]["t_input_edge_ns"] * 1e-9
    cell_path = write_cell(tmp_path, cell_text)
    expected = crossings(sizing, 2)
    expected["php_l rise next"] = expected["php_l rise"] + period

    # Time every mid-swing crossing of the third period
    measures, names = [], []
    for key, time in expected.items():
        node, way = key.split()[:2]
        name = key.replace(" ", "_")
        measures.append(when(name, node, "{vddl/2}", way, time, period))
        names.append(name)
    measures.append(f".meas tran php_edge trig v(php_l) val={{0.1*vddl}} rise=1 td={expected['php_l rise'] - period / 4:.9g} "
                    f"targ v(php_l) val={{0.9*vddl}} rise=1 td={expected['php_l rise'] - period / 4:.9g}")
    names.append("php_edge")
    deck = pair_deck("phase model at the level shifter inputs", header("tt", 27, 3.3, 1.8, cell_path), sizing, 4, measures)
    values = run_decks({"phases": (deck, tmp_path / "run", names)})["phases"]

    # Compare with the sizing file
    figures = {
        "gap PHP_L fall to PHN_L rise": (values["phn_l_rise"] - values["php_l_fall"], t_nov),
        "gap PHN_L fall to PHP_L rise": (values["php_l_rise_next"] - values["phn_l_fall"], t_nov),
        "period of PHP_L": (values["php_l_rise_next"] - values["php_l_rise"], period),
        "PHP_L 10-90 % edge": (values["php_edge"], 0.8 * edge),
    }
    for key, time in expected.items():
        figures[f"{key} crossing"] = (values[key.replace(" ", "_")], time)
    misses = []
    for name, (measured, wanted) in figures.items():
        print(f"tt, 27 C, 3.3 V: {name} {measured * 1e9:.4f} ns, sizing file {wanted * 1e9:.4f} ns")
        if abs(measured - wanted) > 1e-12:
            misses.append(f"{name} {measured * 1e9:.4f} ns against {wanted * 1e9:.4f} ns")
    assert not misses, "the phase model is more than 1 ps off the sizing file: " + "; ".join(misses)


def driver_points(sizing):
    """The points with the longest and the shortest sum of gate delays."""
    total = {key: sum(point["gate_delays_ns"].values()) for key, point in sizing["predictions"].items()}
    slowest = max(total, key=total.get)
    fastest = min(total, key=total.get)
    return {"slowest": slowest, "fastest": fastest}


def test_driver_points_pick_both_ends():
    predictions = {"a": {"gate_delays_ns": {"gp_rise": 1.0, "gn_rise": 2.0}},
                   "b": {"gate_delays_ns": {"gp_rise": 4.0, "gn_rise": 2.0}}}
    print("gate delay sums 3 and 6 ns, in both orders")
    assert driver_points({"predictions": predictions}) == {"slowest": "b", "fastest": "a"}
    reversed_predictions = dict(reversed(list(predictions.items())))
    assert driver_points({"predictions": reversed_predictions}) == {"slowest": "b", "fastest": "a"}


@pytest.mark.parametrize("end", ["slowest", "fastest"])
def test_gap_at_the_branch_gates(tmp_path, sizing, cell_text, header, run_decks, end):
    key = driver_points(sizing)[end]
    point = sizing["predictions"][key]
    process, temp, vdd = point["process"], point["temp"], point["vdd"]
    period = 1.0 / sizing["timing"]["f_hz"]
    cell_path = write_cell(tmp_path, cell_text)
    inputs = crossings(sizing, 2)

    # Time the gate crossings that follow each input crossing
    measures = [
        when("gp_rise", "x1.gp", "{vdd/2}", "rise", inputs["php_l fall"], period),
        when("gn_rise", "x1.gn", "{vdd/2}", "rise", inputs["phn_l rise"], period),
        when("gn_fall", "x1.gn", "{vdd/2}", "fall", inputs["phn_l fall"], period),
        when("gp_fall", "x1.gp", "{vdd/2}", "fall", inputs["php_l rise"] + period, period),
    ]
    names = ["gp_rise", "gn_rise", "gn_fall", "gp_fall"]
    deck = pair_deck(f"gate gap at {key}", header(process, temp, vdd, sizing["supply"]["vddl"], cell_path),
                     sizing, 4, measures)
    values = run_decks({"gates": (deck, tmp_path / "run", names)})["gates"]

    # Gap less the skew of the two driver paths
    tool = rules.gate_gaps(sizing["timing"]["t_nov_ns"], point["gate_delays_ns"])
    gaps = {
        "PMOS off to NMOS on": ((values["gn_rise"] - values["gp_rise"]) * 1e9, tool["p_off_n_on"]),
        "NMOS off to PMOS on": ((values["gp_fall"] - values["gn_fall"]) * 1e9, tool["n_off_p_on"]),
    }
    for name, (cell_ns, tool_ns) in gaps.items():
        print(f"{end} point {key}: gap at the gates, {name}, {cell_ns:.3f} ns in the cell, "
              f"{tool_ns:.3f} ns from the sizing file's delays")
    assert all(cell_ns > 0 for cell_ns, _ in gaps.values()), f"the gates overlap at {key}: {gaps}"
    far = {name: pair for name, pair in gaps.items() if abs(pair[0] - pair[1]) > 0.3}
    assert not far, f"gate gaps at {key} more than 0.3 ns from the sizing file's delays: {far}"
