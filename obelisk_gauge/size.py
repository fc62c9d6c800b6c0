"""The sizing tool: choose the pair's devices and timing from the kit's data."""

import fcntl
import json
import math
import re
import shutil
from pathlib import Path

from . import characterise, design, estimate, kit, rules
from .errors import GaugeError

START_FORMAT = "obelisk-gauge start 2"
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


def _device(value, where, kind="start file"):
    if not isinstance(value, dict) or not isinstance(value.get("model"), str):
        raise GaugeError(f"{kind}: {where} has no model")
    for key in ("w_um", "l_um"):
        design.positive(value.get(key), f"{where}.{key}", kind)
    return value


def load_start(path):
    """Read and check the start file."""
    data = design.read_json(path, "start file", START_FORMAT)
    for key in ("supply", "timing", "fixed_devices", "candidates", "wiring", "layout", "bench"):
        if not isinstance(data.get(key), dict):
            raise GaugeError(f"start file {path}: section '{key}' is missing")
    for role in ("shifter_in_n", "shifter_in_p", "shifter_n", "shifter_p", "buffer_n", "buffer_p"):
        _device(data["fixed_devices"].get(role), f"fixed_devices.{role}")
    options = data["candidates"].get("edge")
    if not isinstance(options, list) or not options:
        raise GaugeError(f"start file {path}: candidates.edge is not a list of candidates")
    for index, option in enumerate(options):
        for side in ("n", "p"):
            _device(option.get(side) if isinstance(option, dict) else None, f"candidates.edge[{index}].{side}")
    branch = data["candidates"].get("branch")
    if not isinstance(branch, dict):
        raise GaugeError(f"start file {path}: candidates.branch is not a width ladder")
    for side in ("n", "p"):
        if not isinstance(branch.get(f"{side}_model"), str):
            raise GaugeError(f"start file {path}: candidates.branch.{side}_model is missing")
    for key in ("l_um", "w_min_um", "w_ratio", "w_count", "tried"):
        design.positive(branch.get(key), f"candidates.branch.{key}", "start file")
    for key in ("w_count", "tried"):
        if not float(branch[key]).is_integer():
            raise GaugeError(f"start file {path}: candidates.branch.{key} must be a whole number, "
                             f"not {branch[key]!r}")
    if branch["w_ratio"] <= 1:
        raise GaugeError(f"start file {path}: candidates.branch.w_ratio must be above 1, not {branch['w_ratio']!r}")
    for key in ("t_input_edge_ns", "f_step_hz", "t_nov_step_ns", "t_edge_step_ns"):
        design.positive(data["timing"].get(key), f"timing.{key}", "start file")
    for key in ("fixed_fF", "per_um_width_fF"):
        design.positive(data["wiring"].get(key), f"wiring.{key}", "start file")
    return data


def _candidates(start, branches):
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
    if "message" in row:
        return f"fails {row['message']}"
    return (f"fails {row['name']} (rule {row['rule']}) at {row['point']}: {row['worst']} {row['unit']}, "
            f"limit {row['limit']}")


def wiring_allowance(start, devices):
    """Branch node wiring from the start file's layout model, in farads."""
    width = devices["branch_n"]["w_um"] + devices["branch_p"]["w_um"]
    return (start["wiring"]["fixed_fF"] + start["wiring"]["per_um_width_fF"] * width) * 1e-15


def threshold_sigmas(devices, coefficients):
    """Threshold sigma of each branch device from the kit's coefficient and its area, in volts."""
    sigmas = {}
    for side, role in (("n", "branch_n"), ("p", "branch_p")):
        device = devices[role]
        sigma = coefficients[device["model"]] / math.sqrt(device["w_um"] * device["l_um"])
        sigmas[f"dut_{side}"] = sigmas[f"ref_{side}"] = sigma
    return sigmas


def leakage_figures(combo, drive, leak, sigmas, vdd):
    """Leakage term of C_eff and the leakage part of sigma(C) at one point, before any timing run."""
    exposure = rules.exposures(combo["f_hz"], combo["t_nov"], drive["delays"])
    sensitivities = rules.leakage_sensitivities(leak, exposure)
    return {
        "exposure": exposure,
        "leak": leak,
        "c_leak": rules.leakage_charge(leak, exposure) / vdd,
        "sensitivities": sensitivities,
        "sigma": rules.sigma_reading(sensitivities, sigmas, vdd),
    }


def _point_figures(start, combo, branch_data, drive, timing, point, loads, c_min_ff, leakage):
    """Everything the rules and predictions need at one point for one candidate.

    C_eff comes from the run's charge a period, which holds the leakage already; sigma is the
    leakage part alone until the confirmation adds the edges.
    """
    vdd, f_hz = point["vdd"], combo["f_hz"]
    c_l = branch_data["c_l"]
    c_wire = wiring_allowance(start, combo["devices"])
    q_e = {c: timing["q_period"][c] - (c_l + c * 1e-15) * vdd for c in loads}

    # Compare each DUT branch with its own REF branch where the run has one
    q_ref = timing.get("q_reference", {c: timing["q_period"][0.0] for c in loads})
    injection = max(abs(timing["q_period"][c] - q_ref[c] - c * 1e-15 * vdd) / (c * 1e-15 * vdd)
                    for c in (c_min_ff, max(loads)))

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
        **leakage,
    }


def _confirmed(start, combo, branch_data, drive, confirm, point, loads, c_min_ff, leakage, sigmas):
    """One point's figures from the confirmation run, with the survey's edges and statics."""
    figures = _point_figures(start, combo, branch_data, drive, confirm, point, loads, c_min_ff, leakage)
    figures["sensitivities"] = rules.with_leakage(confirm["sensitivities"], leakage["leak"], leakage["exposure"],
                                                  characterise.SHIFT_V)
    figures["sigma"] = rules.sigma_reading(figures["sensitivities"], sigmas, figures["vdd"])
    return figures


def _rows(combo, figures, c_min, confirmed=False):
    """Rule rows; before the confirmation, mismatch holds the leakage part alone."""
    part = "the kit's threshold mismatch" if confirmed else "the leakage part of the kit's threshold mismatch"
    return [
        rules.settling_row(figures, combo["f_hz"], combo["t_nov"]),
        rules.settled_row(figures),
        rules.gate_gap_row(figures, combo["t_nov"]),
        rules.crowbar_row(figures, c_min),
        rules.effective_load_row(figures, c_min),
        rules.frequency_row(combo["f_max"], combo["f_hz"]),
        rules.floor_row(combo["f_hz"], figures, c_min),
        rules.mismatch_row(figures, c_min, part),
        rules.injection_row(figures),
    ]


SHARED_RULES = (4, 6)


def shared_failures(batch, order, slot):
    """Later candidates that a confirmation failure of batch[slot] also fails, in order.

    Rules 4 and 6 do not depend on the edge stage, so a failure of either drops every later
    candidate of order, not yet failed, with the same branch pair and f. A failure of any other
    rule, or a missing measure, drops none.
    """
    failure = batch[slot]["failure"]
    if failure is None or failure.get("rule") not in SHARED_RULES:
        return []
    later = order[order.index(slot) + 1:]
    return [other for other in later
            if batch[other]["failure"] is None and batch[other]["branch"] == batch[slot]["branch"]
            and batch[other]["f_hz"] == batch[slot]["f_hz"]]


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
        "c_leak_fF": data["c_leak"] * 1e15,
        "i_off_n_nA": data["leak"]["n"]["i_off"] * 1e9,
        "i_off_p_nA": data["leak"]["p"]["i_off"] * 1e9,
        "sigma_fF": data["sigma"] * 1e15,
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


def _label(key):
    process, temp, vdd = key.split("/")
    return f"{process}, {temp} °C, {vdd} V"


def _branch_owner(m, c, group=2):
    return [i for i, combo in enumerate(c["combos"]) if combo["branch"] == int(m[group])]


# Each measure's pattern, the rule it serves and the candidates that own it
MEASURE_NAMES = {
    "devices": [
        (re.compile(r"^(q_|i_r)([np])(\d+)$"),
         lambda m, c: f"rule 1, device data: the {'charge' if m[1] == 'q_' else 'on-current'} of the "
                      f"{m[2].upper()}MOS of ladder width {c['ladder'][int(m[3])]} um has no value",
         lambda m, c: None),
        (re.compile(r"^ioff([uds]?)_([np])(\d+)$"),
         lambda m, c: f"rule 4, effective_load, and rule 6, mismatch: the off current of the {m[2].upper()}MOS "
                      f"of ladder width {c['ladder'][int(m[3])]} um at gate offset "
                      f"{dict(characterise.LEAK_OFFSETS)[m[1]]:g} V has no value",
         lambda m, c: None),
    ],
    "survey": [
        (re.compile(r"^settle_(rise|fall)(\d+)$"),
         lambda m, c: f"rule 2, settling: {c['c_max_ff']:g} fF has not settled ({m[1]}) within the run "
                      f"for branch {m[2]} ({c['branches'][int(m[2])]})",
         _branch_owner),
        (re.compile(r"^(gp_fall|gp_rise|gn_rise|gn_fall)_(edge|delay)(\d+)$"),
         lambda m, c: f"rule 3, gate_gap: the {m[1]} gate {m[2]} of candidate {c['first'] + int(m[3])} did not "
                      f"finish within the run",
         lambda m, c: [int(m[3])]),
        (re.compile(r"^(q_all|q_bare|i_rp|i_rn)(\d+)$"),
         lambda m, c: f"rule 1, device data: {m[1]} of branch {m[2]} ({c['branches'][int(m[2])]}) has no value",
         _branch_owner),
    ],
    "timing": [
        (re.compile(r"^(q)(\d+)_(\d+)$"),
         lambda m, c: f"rule 4, effective_load: the charge of the {c['loads'][int(m[3])]:g} fF branch of "
                      f"candidate {c['first'] + c['slots'][int(m[2])]} has no value",
         lambda m, c: [c["slots"][int(m[2])]]),
        (re.compile(r"^qcb(\d+)_(\d+)$"),
         lambda m, c: f"rule 3, crowbar: the crowbar charge of the {c['loads'][int(m[2])]:g} fF branch of "
                      f"candidate {c['first'] + c['slots'][int(m[1])]} has no value",
         lambda m, c: [c["slots"][int(m[1])]]),
        (re.compile(r"^end_(hi|lo)(\d+)$"),
         lambda m, c: f"rule 2, settled_at_phase_end: the {max(c['loads']):g} fF node of candidate "
                      f"{c['first'] + c['slots'][int(m[2])]} has no value at the end of its "
                      f"{'charge' if m[1] == 'hi' else 'discharge'} phase",
         lambda m, c: [c["slots"][int(m[2])]]),
    ],
    "confirm": [
        (re.compile(r"^(q)([bc])([01])$"),
         lambda m, c: f"rule 6, mismatch: the charge of the threshold-shifted {('REF', 'DUT')[int(m[3])]} branch "
                      f"of candidate {c['candidate']} has no value",
         lambda m, c: None),
        (re.compile(r"^(q)p(\d+)([01])$"),
         lambda m, c: f"rule 4, effective_load: the charge of the {('REF', 'DUT')[int(m[3])]} branch of the "
                      f"{c['loads'][int(m[2])]:g} fF set of candidate {c['candidate']} has no value",
         lambda m, c: None),
        (re.compile(r"^qcb(p\d+|b|c)([01])$"),
         lambda m, c: f"rule 3, crowbar: the crowbar charge of branch {m[1]}{m[2]} of candidate {c['candidate']} "
                      f"has no value",
         lambda m, c: None),
        (re.compile(r"^end_(hi|lo)$"),
         lambda m, c: f"rule 2, settled_at_phase_end: the {max(c['loads']):g} fF node of candidate "
                      f"{c['candidate']} has no value at the end of its "
                      f"{'charge' if m[1] == 'hi' else 'discharge'} phase",
         lambda m, c: None),
    ],
}


def measure_rule(stage, name, context):
    """(rule sentence, owning candidates or None for all) of one measure of a stage."""
    for pattern, words, owner in MEASURE_NAMES[stage]:
        match = pattern.match(name)
        if match:
            return words(match, context), owner(match, context)
    raise GaugeError(f"the {stage} measure '{name}' serves no rule that the tool knows")


def missing_message(stage, context, names, key, folder):
    """Error text for a run whose measures names have no value."""
    text, _ = measure_rule(stage, names[0], context)
    more = f" and {len(names) - 1} more" if len(names) > 1 else ""
    return f"{text} at {_label(key)}; run folder {folder}, ngspice printed no value for '{names[0]}'{more}"


def _run_stage(stage, context, decks, folder, jobs, progress):
    """Run a stage; return (values, {candidate: message}) with the candidates that a missing measure fails.

    A measure that no candidate owns fails the whole stage.
    """
    missing = {}
    values = characterise.run_points(decks, folder, jobs, stage, progress,
                                     lambda names, key, run: missing_message(stage, context, names, key, run),
                                     missing)
    failed = {}
    for key, (names, run_folder) in sorted(missing.items()):
        for name in names:
            _, owners = measure_rule(stage, name, context)
            if owners is None:
                raise GaugeError(missing_message(stage, context, [name], key, run_folder))
            for owner in owners:
                failed.setdefault(owner, missing_message(stage, context, [name], key, run_folder))
    return values, failed


class _RunFolder:
    """The run folder of one size call, held with a lock while the call runs."""

    def __init__(self, out):
        self.path = out.with_name(out.name + ".runs")
        self.handle = None

    def __enter__(self):
        self.path.mkdir(parents=True, exist_ok=True)
        self.handle = open(self.path / "lock", "w")
        try:
            fcntl.flock(self.handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except OSError:
            self.handle.close()
            raise GaugeError(f"another size call is using {self.path}; wait for it, or give another --out") from None

        # Clear the runs of an earlier call, so that no old log is read
        for item in self.path.iterdir():
            if item.name != "lock":
                shutil.rmtree(item) if item.is_dir() else item.unlink()
        return self.path

    def __exit__(self, *_):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()


def wiring_of(start):
    def wiring(w_n, w_p):
        return (start["wiring"]["fixed_fF"] + start["wiring"]["per_um_width_fF"] * (w_n + w_p)) * 1e-15
    return wiring


def _choice_order(combos):
    """Candidate order of rule 5: least worst C_eff, then highest f among those within the tie of it."""
    left = sorted(range(len(combos)), key=lambda index: (combos[index]["c_eff_worst"], index))
    order = []
    while left:
        least = combos[left[0]]["c_eff_worst"]
        tied = [index for index in left
                if index == left[0] or combos[index]["c_eff_worst"] - least <= rules.C_EFF_TIE_F]
        pick = min(tied, key=lambda index: (-combos[index]["f_hz"], combos[index]["c_eff_worst"], index))
        order.append(pick)
        left.remove(pick)
    return order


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
    with _RunFolder(out) as work:
        progress(f"size: run folder {work}")
        return _size(start, c_min, c_max, range_text, out, work, kit_name, lib, jobs, start_path, progress)


def _size(start, c_min, c_max, range_text, out, work, kit_name, lib, jobs, start_path, progress):
    branch = start["candidates"]["branch"]
    coefficients = kit.mismatch_coefficients(kit_name, sorted({branch["n_model"], branch["p_model"]}))
    c_min_ff, c_max_ff = round(c_min * 1e15, 6), round(c_max * 1e15, 6)
    grid = characterise.load_grid(c_min_ff, c_max_ff)
    mid_ff = round(rules.mismatch_load(c_min)[0] * 1e15, 6)
    loads = sorted({0.0, mid_ff, *grid})
    points = characterise.points(start["supply"])
    floor = rules.frequency_floor(c_min, min(start["supply"]["vdd_points"]))
    progress(f"size: range {c_min_ff:g} to {c_max_ff:g} fF, kit {kit_name}, {len(points)} points, {jobs} jobs; "
             f"frequency floor {floor * 1e-6:.4g} MHz")
    for name, value in coefficients.items():
        progress(f"size: mismatch coefficient of {name}: {value * 1e3:g} mV um (from the kit's model files)")

    # Measure the width ladder and keep the pairs the range allows
    ladder = characterise.width_ladder(branch)
    decks = {characterise.point_key(point): characterise.devices_deck(start, point, ladder, lib) for point in points}
    values, _ = _run_stage("devices", {"ladder": [rung["n"]["w_um"] for rung in ladder]}, decks, work / "devices",
                           jobs, progress)
    ladder_data = {characterise.point_key(point): characterise.devices_figures(values[characterise.point_key(point)],
                                                                               point, ladder)
                   for point in points}
    floors = {key: rules.frequency_floor(c_min, data["vdd"]) for key, data in ladder_data.items()}
    pairs, nearest = rules.branch_pairs(ladder_data, c_min, c_max, wiring_of(start), floors)
    if not pairs:
        raise GaugeError(f"no branch pair of the width ladder meets the range; the nearest fails {nearest}")
    progress(f"size: {len(pairs)} branch pairs meet rule 4 and settle C_max at the floor")

    # Try the pairs of least static load a batch at a time
    combos, chosen, batch = [], None, int(branch["tried"])
    for first in range(0, len(pairs), batch):
        branches = [{"branch_n": ladder[pair["n"]]["n"], "branch_p": ladder[pair["p"]]["p"]}
                    for pair in pairs[first:first + batch]]
        for offset, pair in enumerate(pairs[first:first + batch]):
            progress(f"size: branch {first + offset}: N {ladder[pair['n']]['n']['w_um']} um, "
                     f"P {ladder[pair['p']]['p']['w_um']} um, static load {pair['static'] * 1e15:.4g} fF at "
                     f"{pair['static_point']}, settling equation {pair['settle'] * 1e9:.4g} ns at "
                     f"{pair['settle_point']}")
        leaks = [{key: {"n": data["leak"]["n"][pair["n"]], "p": data["leak"]["p"][pair["p"]]}
                  for key, data in ladder_data.items()} for pair in pairs[first:first + batch]]
        settle = max(pair["settle"] for pair in pairs[first:first + batch]) * rules.SETTLE_EQUATION_FACTOR
        chosen = _try_batch(start, branches, leaks, settle, combos, c_min, c_min_ff, c_max_ff, loads, mid_ff,
                            points, lib, work, jobs, coefficients, progress)
        if chosen is not None:
            break
        progress(f"size: no candidate of branches {first} to {first + len(branches) - 1} meets every rule")
    if chosen is None:
        best = combos[_choice_order(combos)[0]]
        raise GaugeError(f"no candidate meets every rule; the one of least C_eff ({_describe(best)}) "
                         f"{_failed(best['failure'])}")
    result = _sizing_file(start, chosen, combos, kit_name, range_text, start_path, c_min_ff, c_max_ff,
                          grid, loads, points, coefficients, floor)
    write_checked(result, out, design.load, progress)
    return result


def write_checked(result, out, load, progress):
    """Write a sizing file through a draft that load must accept, then print its rules."""
    out.parent.mkdir(parents=True, exist_ok=True)

    # Check the file before it replaces the last one
    draft = out.with_name(out.name + ".draft")
    draft.write_text(json.dumps(result, indent=1) + "\n")
    try:
        load(draft)
    except GaugeError:
        draft.unlink()
        raise
    draft.replace(out)
    for row in result["rules"]:
        progress(f"size: {row['name']} (rule {row['rule']}): worst {row['worst']} {row['unit']} at {row['point']}, "
                 f"limit {row['limit']}, margin {row['margin']}")
    progress(f"size: wrote {out}")


def _fail(combo, index, row_or_text, progress):
    combo["failure"] = row_or_text if isinstance(row_or_text, dict) else {"message": row_or_text}
    progress(f"size: candidate {index} {_failed(combo['failure'])}; not run further")


def _try_batch(start, branches, leaks, settle, combos, c_min, c_min_ff, c_max_ff, loads, mid_ff, points, lib,
               work, jobs, coefficients, progress):
    """Survey, time, judge and confirm the candidates of a batch of branch pairs; return the chosen one or None.

    The batch's candidates are appended to combos, numbered after those already there.
    """
    first = len(combos)
    _, batch = _candidates(start, branches)
    combos += batch
    branch_names = [f"N {b['branch_n']['w_um']} um, P {b['branch_p']['w_um']} um" for b in branches]
    tag = f"{first}" if first else ""

    # Survey every candidate at every point
    probe_f = characterise.probe_frequency(settle, start["timing"]["t_input_edge_ns"])
    progress(f"size: candidates {first} to {len(combos) - 1} ({len(branches)} branch pair"
             f"{'s' if len(branches) > 1 else ''}, {len(start['candidates']['edge'])} edge stages); "
             f"survey at {probe_f * 1e-6:.4g} MHz")
    decks = {characterise.point_key(point): characterise.survey_deck(start, point, branches, batch, c_max_ff, lib,
                                                                     probe_f)
             for point in points}
    context = {"c_max_ff": c_max_ff, "branches": branch_names, "combos": batch, "first": first}
    values, failed = _run_stage("survey", context, decks, work / f"survey{tag}", jobs, progress)
    survey = {}
    for point in points:
        key = characterise.point_key(point)
        survey[key] = characterise.survey_figures(values[key], point, branches, batch)
    for slot, combo in enumerate(batch):
        combo["failure"] = None
        combo["c_eff_worst"] = math.inf
        if slot in failed:
            _fail(combo, first + slot, failed[slot], progress)

    # Derive each candidate's timing
    t_input_edge = start["timing"]["t_input_edge_ns"] * 1e-9
    for slot, combo in enumerate(batch):
        per_point = {}
        for point in points:
            key = characterise.point_key(point)
            branch_data, combo_data = survey[key]
            per_point[key] = {**combo_data[slot], **branch_data[combo["branch"]], "vdd": point["vdd"]}
        combo["survey"] = per_point
        if combo["failure"] is not None:
            combo["f_hz"], combo["t_nov"] = 0.0, 0.0
            continue
        combo["t_nov"] = rules.choose_t_nov(per_point, t_input_edge, start["timing"]["t_nov_step_ns"] * 1e-9)
        combo["f_max"] = rules.highest_frequency(per_point, combo["t_nov"])
        step = rules.frequency_step(min(combo["f_max"].values()), start["timing"]["f_step_hz"])
        combo["f_hz"] = rules.choose_frequency(combo["f_max"], step)
        progress(f"size: candidate {first + slot} ({_describe(combo)}): gap {combo['t_nov'] * 1e9:g} ns, "
                 f"f {combo['f_hz'] * 1e-6:g} MHz")

    # Drop candidates below the floor, or whose static load and leakage already break rule 4 or 6
    for slot, combo in enumerate(batch):
        if combo["failure"] is not None:
            continue
        combo["sigmas"] = threshold_sigmas(combo["devices"], coefficients)
        combo["leakage"] = {key: leakage_figures(combo, combo["survey"][key], leaks[combo["branch"]][key],
                                                 combo["sigmas"], combo["survey"][key]["vdd"])
                            for key in combo["survey"]}
        floor_row = rules.floor_row(combo["f_hz"], combo["survey"], c_min)
        row = rules.static_load_row(combo["survey"], wiring_allowance(start, combo["devices"]), c_min,
                                    {key: data["c_leak"] for key, data in combo["leakage"].items()})
        leak_row = rules.mismatch_row(combo["leakage"], c_min, "the leakage part of the kit's threshold mismatch")
        combo["c_eff_worst"] = row["worst"] * 1e-15
        for check in (floor_row, row, leak_row):
            if not check["met"]:
                _fail(combo, first + slot, check, progress)
                break
    timed = [combo for combo in batch if combo["failure"] is None]
    if not timed:
        return None

    # Run each candidate at its own timing
    decks = {}
    for point in points:
        key = characterise.point_key(point)
        ramps = [{"devices": combo["devices"], "f_hz": combo["f_hz"], "t_nov": combo["t_nov"],
                  "edges": combo["survey"][key]["edges"], "delays": combo["survey"][key]["delays"]}
                 for combo in timed]
        decks[key] = characterise.timing_deck(start, point, ramps, loads, lib)
    slots = [batch.index(combo) for combo in timed]
    context = {"loads": loads, "slots": slots, "first": first}
    values, failed = _run_stage("timing", context, decks, work / f"timing{tag}", jobs, progress)

    # Judge every candidate
    timings = {characterise.point_key(point): characterise.timing_figures(values[characterise.point_key(point)],
                                                                          point, timed, loads)
               for point in points}
    for position, combo in enumerate(timed):
        slot = slots[position]
        if slot in failed:
            _fail(combo, first + slot, failed[slot], progress)
            continue
        figures = {}
        for point in points:
            key = characterise.point_key(point)
            branch_data = survey[key][0][combo["branch"]]
            figures[key] = _point_figures(start, combo, branch_data, combo["survey"][key], timings[key][position],
                                          point, loads, c_min_ff, combo["leakage"][key])
        combo["figures"] = figures
        combo["rows"] = _rows(combo, figures, c_min)
        combo["failure"] = rules.first_failure(combo["rows"])
        combo["c_eff_worst"] = max(data["c_eff"] for data in figures.values())
        verdict = "meets every rule" if combo["failure"] is None else _failed(combo["failure"])
        progress(f"size: candidate {first + slot}: C_eff {combo['c_eff_worst'] * 1e15:.4g} fF, {verdict}")

    # Confirm each in turn with its own drivers, least C_eff first, then highest f
    order = _choice_order(batch)
    for slot in order:
        combo, index = batch[slot], first + slot
        if combo["failure"] is not None:
            continue
        trial = {"timing": _timing(start, combo), "devices": combo["devices"]}
        decks = {}
        for point in points:
            key = characterise.point_key(point)
            decks[key] = characterise.confirm_deck(start, point, trial, loads, mid_ff, combo["survey"][key], lib)
        context = {"loads": loads, "candidate": index}
        try:
            values, _ = _run_stage("confirm", context, decks, work / f"confirm{index}", jobs, progress)
        except GaugeError as error:
            if not str(error).startswith("rule "):
                raise
            _fail(combo, index, str(error), progress)
            continue
        figures = {}
        for point in points:
            key = characterise.point_key(point)
            confirm = characterise.confirm_figures(values[key], point, loads, mid_ff)
            figures[key] = _confirmed(start, combo, survey[key][0][combo["branch"]], combo["survey"][key], confirm,
                                      point, loads, c_min_ff, combo["leakage"][key], combo["sigmas"])
        combo["figures"] = figures
        combo["rows"] = _rows(combo, combo["figures"], c_min, confirmed=True)
        combo["failure"] = rules.first_failure(combo["rows"])
        if combo["failure"] is None:
            progress(f"size: chose candidate {index} ({_describe(combo)}), f {combo['f_hz'] * 1e-6:g} MHz, "
                     f"gap {combo['t_nov'] * 1e9:g} ns")
            return combo
        progress(f"size: candidate {index} with its own drivers {_failed(combo['failure'])}")
        dropped = shared_failures(batch, order, slot)
        for other in dropped:
            batch[other]["failure"] = {"message": f"{combo['failure']['name']} (rule {combo['failure']['rule']}) "
                                                  f"in the confirmation of candidate {index}, whose branch pair "
                                                  f"and f it shares"}
        if dropped:
            progress(f"size: candidates {', '.join(str(first + other) for other in dropped)} share the branch pair "
                     f"and f {combo['f_hz'] * 1e-6:g} MHz of candidate {index}, and rule {combo['failure']['rule']} "
                     f"does not depend on the edge stage; not run")
    return None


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
                 points, coefficients, floor):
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
        "range": {"c_min_fF": c_min_ff, "c_max_fF": c_max_ff, "loads_fF": grid, "f_floor_hz": floor},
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
            "c_eff_worst_fF": combo["c_eff_worst"] * 1e15 if math.isfinite(combo["c_eff_worst"]) else None,
            "chosen": combo is chosen,
            "fails": None if combo["failure"] is None else combo["failure"].get("message")
            or f"{combo['failure']['name']} at {combo['failure']['point']}",
        } for combo in combos],
        "predictions": predictions,
    })
