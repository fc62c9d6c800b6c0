"""The sizing tool: choose the pair's devices and timing from the kit's data."""

import json
import math
import re
from pathlib import Path

from . import characterise, design, estimate, kit, rules
from .errors import GaugeError

START_FORMAT = "obelisk-gauge start 1"
RANGE_VALUE = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fp])F?\s*$")
UNIT = {"f": 1e-15, "p": 1e-12}


def parse_capacitance(word, where):
    match = RANGE_VALUE.match(word)
    if not match:
        raise GaugeError(f"--range: {where} value {word!r} is not a capacitance such as 10f or 0.2p")
    value = float(match.group(1)) * UNIT[match.group(2)]
    if value <= 0:
        raise GaugeError(f"--range: {where} value {word!r} must be above zero")
    return value


def parse_range(text):
    """Return (C_min, C_max) in farads from 'MIN:MAX', such as 10f:200f."""
    if text.count(":") != 1:
        raise GaugeError(f"--range {text!r} is not MIN:MAX, such as 10f:200f")
    low, high = text.split(":")
    c_min, c_max = parse_capacitance(low, "min"), parse_capacitance(high, "max")

    # Compare in whole attofarads, so 0.01p and 10f are equal
    if round(c_min * 1e18) >= round(c_max * 1e18):
        raise GaugeError(f"--range {text!r}: min {c_min * 1e15:g} fF is not below max {c_max * 1e15:g} fF")
    return c_min, c_max


def _device(value, where):
    if not isinstance(value, dict) or not isinstance(value.get("model"), str):
        raise GaugeError(f"start file: {where} has no model")
    for key in ("w_um", "l_um"):
        design.positive(value.get(key), f"{where}.{key}", "start file")
    return value


def load_start(path):
    """Read and check the start file."""
    data = design.read_json(path, "start file", START_FORMAT)
    for key in ("supply", "timing", "fixed_devices", "candidates", "wiring", "layout", "bench"):
        if not isinstance(data.get(key), dict):
            raise GaugeError(f"start file {path}: section '{key}' is missing")
    for role in ("shifter_in_n", "shifter_in_p", "shifter_n", "shifter_p", "buffer_n", "buffer_p"):
        _device(data["fixed_devices"].get(role), f"fixed_devices.{role}")
    for kind in ("branch", "edge"):
        options = data["candidates"].get(kind)
        if not isinstance(options, list) or not options:
            raise GaugeError(f"start file {path}: candidates.{kind} is not a list of candidates")
        for index, option in enumerate(options):
            for side in ("n", "p"):
                _device(option.get(side) if isinstance(option, dict) else None,
                        f"candidates.{kind}[{index}].{side}")
    for key in ("t_input_edge_ns", "f_step_hz", "t_nov_step_ns", "t_edge_step_ns"):
        design.positive(data["timing"].get(key), f"timing.{key}", "start file")
    for key in ("fixed_fF", "per_um_width_fF"):
        design.positive(data["wiring"].get(key), f"wiring.{key}", "start file")
    return data


def _candidates(start):
    branches = [{"branch_n": option["n"], "branch_p": option["p"]} for option in start["candidates"]["branch"]]
    combos = []
    for b, branch in enumerate(branches):
        for e, edge in enumerate(start["candidates"]["edge"]):
            devices = dict(start["fixed_devices"])
            devices.update(branch)
            devices.update({"edge_n": edge["n"], "edge_p": edge["p"]})
            combos.append({"branch": b, "edge": e, "devices": devices})
    return branches, combos


def _describe(combo):
    d = combo["devices"]
    return (f"branch N {d['branch_n']['w_um']}/{d['branch_n']['l_um']} P {d['branch_p']['w_um']}/"
            f"{d['branch_p']['l_um']}, edge stage L {d['edge_n']['l_um']} um")


def _failed(row):
    return (f"fails {row['name']} (rule {row['rule']}) at {row['point']}: {row['worst']} {row['unit']}, "
            f"limit {row['limit']}")


def wiring_allowance(start, devices):
    """Branch node wiring from the start file's layout model, in farads."""
    width = devices["branch_n"]["w_um"] + devices["branch_p"]["w_um"]
    return (start["wiring"]["fixed_fF"] + start["wiring"]["per_um_width_fF"] * width) * 1e-15


def _point_figures(start, combo, branch_data, drive, timing, point, loads):
    """Everything the rules and predictions need at one point for one candidate."""
    vdd, f_hz = point["vdd"], combo["f_hz"]
    c_l = branch_data["c_l"]
    c_wire = wiring_allowance(start, combo["devices"])
    q_e = {c: timing["q_period"][c] - (c_l + c * 1e-15) * vdd for c in loads}

    # Compare each DUT branch with its own REF branch where the run has one
    q_ref = timing.get("q_reference", {c: timing["q_period"][0.0] for c in loads})
    injection = max(abs(timing["q_period"][c] - q_ref[c] - c * 1e-15 * vdd) / (c * 1e-15 * vdd)
                    for c in (min(loads[1:]), max(loads)))

    c_eff = c_l + c_wire + q_e[0.0] / vdd
    return {
        "vdd": vdd,
        "edges": drive["edges"],
        "delays": drive["delays"],
        "settle_rise": branch_data["settle_rise"],
        "settle_fall": branch_data["settle_fall"],
        "c_l": c_l,
        "c_junction": branch_data["c_junction"],
        "c_overlap": branch_data["c_overlap"],
        "c_wire": c_wire,
        "r_on_n": branch_data["r_on_n"],
        "r_on_p": branch_data["r_on_p"],
        "q_e": q_e,
        "c_eff": c_eff,
        "crowbar": timing["crowbar"],
        "end_hi_error": timing["end_hi_error"],
        "end_lo_error": timing["end_lo_error"],
        "injection": injection,
        "f_hz": f_hz,
    }


def _confirmed(start, combo, branch_data, drive, confirm, point, loads, coefficients):
    """One point's figures from the confirmation run, with the survey's edges and statics."""
    figures = _point_figures(start, combo, branch_data, drive, confirm, point, loads)
    sigmas = {}
    for side, role in (("n", "branch_n"), ("p", "branch_p")):
        device = combo["devices"][role]
        sigma = coefficients[device["model"]] / math.sqrt(device["w_um"] * device["l_um"])
        sigmas[f"dut_{side}"] = sigmas[f"ref_{side}"] = sigma
    figures["sigma"] = rules.sigma_reading(confirm["sensitivities"], sigmas, figures["vdd"])
    figures["sensitivities"] = confirm["sensitivities"]
    return figures


def _rows(combo, figures, c_min, confirmed=False):
    """Rule rows; mismatch waits for the confirmation run."""
    rows = [
        rules.settling_row(figures, combo["f_hz"], combo["t_nov"]),
        rules.settled_row(figures),
        rules.gate_gap_row(figures, combo["t_nov"]),
        rules.crowbar_row(figures, c_min),
        rules.effective_load_row(figures, c_min),
        rules.frequency_row(combo["f_max"], combo["f_hz"]),
        rules.injection_row(figures),
    ]
    if confirmed:
        rows.insert(6, rules.mismatch_row(figures))
    return rows


def _prediction(point, data, loads, c_max):
    vdd, f_hz = data["vdd"], data["f_hz"]
    r_on = max(data["r_on_n"], data["r_on_p"])
    prediction = {
        "process": point["process"], "temp": point["temp"], "vdd": vdd,
        "c_l_fF": data["c_l"] * 1e15,
        "c_junction_fF": data["c_junction"] * 1e15,
        "c_overlap_fF": data["c_overlap"] * 1e15,
        "c_wire_fF": data["c_wire"] * 1e15,
        "c_eff_fF": data["c_eff"] * 1e15,
        "r_on_n_ohm": data["r_on_n"],
        "r_on_p_ohm": data["r_on_p"],
        "q_e_fC": {f"{c:g}": data["q_e"][c] * 1e15 for c in loads},
    }

    # Predict currents with the post scripts' arithmetic
    prediction["i_ref_nA"] = estimate.predicted_current(prediction, 0.0, f_hz) * 1e9
    prediction["i_dut_nA"] = {f"{c:g}": estimate.predicted_current(prediction, c, f_hz) * 1e9
                              for c in loads if c > 0}
    prediction.update({
        "i_dut_per_fF_nA": vdd * f_hz * 1e-15 * 1e9,
        "settle_ns": max(data["settle_rise"], data["settle_fall"]) * 1e9,
        "settle_6p9_rc_ns": 6.9 * r_on * (c_max + data["c_l"]) * 1e9,
        "gate_edges_ns": {edge: value * 1e9 for edge, value in data["edges"].items()},
        "gate_delays_ns": {edge: value * 1e9 for edge, value in data["delays"].items()},
        "crowbar_fC": data["crowbar"] * 1e15,
        "injection_pct": data["injection"] * 100,
        **({"sigma_50f_fF": data["sigma"] * 1e15} if "sigma" in data else {}),
    })
    return prediction


def _round(value):
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {key: _round(item) for key, item in value.items()}
    if isinstance(value, list):
        return [_round(item) for item in value]
    return value


def size(range_text, out, kit_name="sky130", jobs=None, start_path="design/start.json", progress=print):
    """Size the pair for a DUT range and write the sizing file; return its contents."""
    # Refuse bad input before any run
    c_min, c_max = parse_range(range_text)
    kit.kit_root(kit_name)
    lib = kit.model_library(kit_name)
    start = load_start(start_path)
    if jobs is not None and jobs < 1:
        raise GaugeError(f"--jobs {jobs} must be at least 1")
    jobs = jobs or characterise.default_jobs()
    out = Path(out)
    work = out.parent / "runs"
    models = {device["model"] for option in start["candidates"]["branch"] for device in option.values()}
    coefficients = kit.mismatch_coefficients(kit_name, sorted(models))
    c_min_ff, c_max_ff = round(c_min * 1e15, 6), round(c_max * 1e15, 6)
    grid = characterise.load_grid(c_min_ff, c_max_ff)
    loads = sorted({0.0, characterise.MISMATCH_C_FF, *grid})
    points = characterise.points(start["supply"])
    branches, combos = _candidates(start)
    progress(f"size: range {c_min_ff:g} to {c_max_ff:g} fF, kit {kit_name}, {len(points)} points, "
             f"{len(branches)} branch and {len(start['candidates']['edge'])} edge-stage candidates, {jobs} jobs")
    for name, value in coefficients.items():
        progress(f"size: mismatch coefficient of {name}: {value * 1e3:g} mV um (from the kit's model files)")

    # Survey every candidate at every point
    decks = {characterise.point_key(point): characterise.survey_deck(start, point, branches, combos, c_max_ff, lib)
             for point in points}
    values = characterise.run_points(decks, work / "survey", jobs, "survey", progress)
    survey = {}
    for point in points:
        key = characterise.point_key(point)
        survey[key] = characterise.survey_figures(values[key], point, branches, combos)

    # Derive each candidate's timing
    t_input_edge = start["timing"]["t_input_edge_ns"] * 1e-9
    for index, combo in enumerate(combos):
        per_point = {}
        for point in points:
            key = characterise.point_key(point)
            branch_data, combo_data = survey[key]
            per_point[key] = {**combo_data[index], **branch_data[combo["branch"]]}
        combo["survey"] = per_point
        combo["t_nov"] = rules.choose_t_nov(per_point, t_input_edge, start["timing"]["t_nov_step_ns"] * 1e-9)
        combo["f_max"] = rules.highest_frequency(per_point, combo["t_nov"])
        combo["f_hz"] = rules.choose_frequency(combo["f_max"], start["timing"]["f_step_hz"])
        progress(f"size: candidate {index} ({_describe(combo)}): gap {combo['t_nov'] * 1e9:g} ns, "
                 f"f {combo['f_hz'] * 1e-6:g} MHz")

    # Drop candidates whose static load already breaks rule 4
    for index, combo in enumerate(combos):
        row = rules.static_load_row(combo["survey"], wiring_allowance(start, combo["devices"]), c_min)
        combo["failure"] = None if row["met"] else row
        if not row["met"]:
            combo["c_eff_worst"] = row["worst"] * 1e-15
            progress(f"size: candidate {index}: device and wiring load alone reach {row['worst']} fF "
                     f"at {row['point']}, over rule 4's {row['limit']} fF; not run further")
    timed_combos = [combo for combo in combos if combo["failure"] is None]
    if not timed_combos:
        failure = combos[0]["failure"]
        raise GaugeError(f"no candidate meets rule 4 (effective_load): the first reaches {failure['worst']} fF "
                         f"at {failure['point']} from its device and wiring load alone")

    # Run each candidate at its own timing
    decks = {}
    for point in points:
        key = characterise.point_key(point)
        timed = [{"devices": combo["devices"], "f_hz": combo["f_hz"], "t_nov": combo["t_nov"],
                  "edges": combo["survey"][key]["edges"], "delays": combo["survey"][key]["delays"]}
                 for combo in timed_combos]
        decks[key] = characterise.timing_deck(start, point, timed, loads, lib)
    values = characterise.run_points(decks, work / "timing", jobs, "timing", progress)

    # Judge every candidate
    timings = {characterise.point_key(point): characterise.timing_figures(values[characterise.point_key(point)],
                                                                          point, timed_combos, loads)
               for point in points}
    for index, combo in enumerate(combos):
        if combo["failure"] is not None:
            continue
        slot = timed_combos.index(combo)
        figures = {}
        for point in points:
            key = characterise.point_key(point)
            timing = timings[key][slot]
            branch_data = survey[key][0][combo["branch"]]
            figures[key] = _point_figures(start, combo, branch_data, combo["survey"][key], timing, point, loads)
        combo["figures"] = figures
        combo["rows"] = _rows(combo, figures, c_min)
        combo["failure"] = rules.first_failure(combo["rows"])
        combo["c_eff_worst"] = max(data["c_eff"] for data in figures.values())
        verdict = "meets every rule" if combo["failure"] is None else _failed(combo["failure"])
        progress(f"size: candidate {index}: {verdict}")

    # Pick the highest f, then the least C_eff
    order = sorted(range(len(combos)), key=lambda i: (-combos[i]["f_hz"], combos[i]["c_eff_worst"], i))
    feasible = [i for i in order if combos[i]["failure"] is None]
    if not feasible:
        best = combos[order[0]]
        raise GaugeError(f"no candidate meets every rule; the best ({_describe(best)}) {_failed(best['failure'])}")

    # Confirm each in turn with its own drivers
    chosen = None
    for index in feasible:
        combo = combos[index]
        trial = {"timing": _timing(start, combo), "devices": combo["devices"]}
        decks = {characterise.point_key(point): characterise.confirm_deck(start, point, trial, loads, lib)
                 for point in points}
        values = characterise.run_points(decks, work / f"confirm{index}", jobs, f"confirm {index}", progress)
        figures = {}
        for point in points:
            key = characterise.point_key(point)
            confirm = characterise.confirm_figures(values[key], point, loads)
            figures[key] = _confirmed(start, combo, survey[key][0][combo["branch"]], combo["survey"][key], confirm,
                                      point, loads, coefficients)
        combo["figures"] = figures
        combo["rows"] = _rows(combo, combo["figures"], c_min, confirmed=True)
        combo["failure"] = rules.first_failure(combo["rows"])
        if combo["failure"] is None:
            chosen = combo
            progress(f"size: chose candidate {index} ({_describe(combo)}), f {combo['f_hz'] * 1e-6:g} MHz, "
                     f"gap {combo['t_nov'] * 1e9:g} ns")
            break
        progress(f"size: candidate {index} with its own drivers {_failed(combo['failure'])}")
    if chosen is None:
        best = combos[feasible[0]]
        raise GaugeError(f"no candidate meets every rule with its own drivers; the best ({_describe(best)}) "
                         f"{_failed(best['failure'])}")
    result = _sizing_file(start, chosen, combos, kit_name, range_text, start_path, c_min_ff, c_max_ff,
                          grid, loads, points, coefficients)
    out.parent.mkdir(parents=True, exist_ok=True)

    # Check the file before it replaces the last one
    draft = out.with_name(out.name + ".draft")
    draft.write_text(json.dumps(result, indent=1) + "\n")
    try:
        design.load(draft)
    except GaugeError:
        draft.unlink()
        raise
    draft.replace(out)
    for row in result["rules"]:
        progress(f"size: {row['name']} (rule {row['rule']}): worst {row['worst']} {row['unit']} at {row['point']}, "
                 f"limit {row['limit']}, margin {row['margin']}")
    progress(f"size: wrote {out}")
    return result


def _timing(start, combo):
    """The sizing file's timing section for a candidate."""
    step = start["timing"]["t_edge_step_ns"]
    slowest = max(max(data["edges"].values()) for data in combo["survey"].values()) * 1e9
    return {
        "f_hz": combo["f_hz"],
        "t_nov_ns": combo["t_nov"] * 1e9,
        "t_edge_max_ns": math.ceil(slowest / step - 1e-9) * step,
        "t_input_edge_ns": start["timing"]["t_input_edge_ns"],
    }


def _sizing_file(start, chosen, combos, kit_name, range_text, start_path, c_min_ff, c_max_ff, grid, loads,
                 points, coefficients):
    predictions = {}
    for point in points:
        key = characterise.point_key(point)
        predictions[key] = _prediction(point, chosen["figures"][key], loads, c_max_ff * 1e-15)
    return _round({
        "format": design.FORMAT,
        "cell": start["cell"],
        "source": f"written by obelisk-gauge size --range {range_text} from {start_path}; do not edit, "
                  f"run make size",
        "kit": kit_name,
        "range": {"c_min_fF": c_min_ff, "c_max_fF": c_max_ff, "loads_fF": grid},
        "supply": start["supply"],
        "timing": _timing(start, chosen),
        "devices": chosen["devices"],
        "layout": start["layout"],
        "bench": start["bench"],
        "wiring": {"branch_node_fF": wiring_allowance(start, chosen["devices"]) * 1e15,
                   "source": start["wiring"]["source"]},
        "mismatch_coefficients_mV_um": {name: value * 1e3 for name, value in coefficients.items()},
        "rules": chosen["rows"],
        "candidates": [{
            "about": _describe(combo), "f_hz": combo["f_hz"], "t_nov_ns": combo["t_nov"] * 1e9,
            "c_eff_worst_fF": combo["c_eff_worst"] * 1e15,
            "fails": None if combo["failure"] is None else
            f"{combo['failure']['name']} at {combo['failure']['point']}",
        } for combo in combos],
        "predictions": predictions,
    })
