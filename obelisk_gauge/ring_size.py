"""Ring monitor sizing: choose stages, gates, C_X and divider from short ngspice runs."""

import math
from pathlib import Path

from . import characterise, design, kit, netlist, ring, ring_rules, rules, size
from .errors import GaugeError

START_FORMAT = "obelisk-gauge ring start 1"
STAGES = ("nand", "pre", "load", "after", "mid", "tap")
# Input and output node of each stage in a chain
STAGE_NODES = {"nand": ("a2", "n1"), "pre": ("n1", "n2"), "load": ("n2", "n3"), "after": ("n3", "n4"),
               "mid": ("n4", "n5"), "tap": ("n5", "n6")}
# Span of the chain that a load on the loaded node moves
SPAN = ("n2", "n6")
PULSE = {"delay": 1e-9, "edge": 0.5e-9, "width": 25e-9, "period": 60e-9}
PARTS_STOP_S = 52e-9
PARTS_MAX_STEP_S = 0.05e-9
GATE_SWING_V = 0.05
GATE_LEVELS = (("q", 0.25), ("h", 0.5), ("t", 0.75))
# Toggle ladder of the first divider stage, split over decks that run apart
TOGGLE_F0_HZ = 100e6
TOGGLE_RATIO = 1.2
TOGGLE_COUNT = 16
TOGGLE_PER_DECK = 4
TOGGLE_TOLERANCE = 0.01
# Choose the divider so that the pin stays under its limit with the frequency prediction's tolerance
PIN_PREDICTION_TOLERANCE = 0.10
READING_TOLERANCE_PCT = 10.0
NONLINEARITY_TIE_PCT = 0.1
C_X_TIE_PCT = 0.05


def _device(value, where):
    return size._device(value, where, "ring start file")


def load_start(path):
    """Read and check the ring start file."""
    data = design.read_json(path, "ring start file", START_FORMAT)
    for key in ("supply", "fixed_devices", "candidates", "layout", "bench"):
        if not isinstance(data.get(key), dict):
            raise GaugeError(f"ring start file {path}: section '{key}' is missing")
    fixed = [role for role in ring.DEVICE_ROLES if not role.startswith(("drive", "mux"))]
    for role in fixed:
        _device(data["fixed_devices"].get(role), f"fixed_devices.{role}")
    candidates = data["candidates"]
    for group in ("drive", "mux"):
        options = candidates.get(group)
        if not isinstance(options, list) or not options:
            raise GaugeError(f"ring start file {path}: candidates.{group} is not a list of candidates")
        for index, option in enumerate(options):
            for side in ("n", "p"):
                _device(option.get(side) if isinstance(option, dict) else None, f"candidates.{group}[{index}].{side}")
    sides = candidates.get("c_x_side_um")
    if not isinstance(sides, list) or not sides:
        raise GaugeError(f"ring start file {path}: candidates.c_x_side_um is not a list of sides")
    for index, side in enumerate(sides):
        design.positive(side, f"candidates.c_x_side_um[{index}]", "ring start file")
    for key in ("stages_max", "divider_stages_max"):
        value = candidates.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise GaugeError(f"ring start file {path}: candidates.{key} must be a whole number, not {value!r}")
    if candidates["stages_max"] < 5 or candidates["stages_max"] % 2 == 0:
        raise GaugeError(f"ring start file {path}: candidates.stages_max must be odd and at least 5, "
                         f"not {candidates['stages_max']}")
    bench = data["bench"]
    for key in ("skip_periods", "measure_periods"):
        if isinstance(bench.get(key), bool) or not isinstance(bench.get(key), int) or bench[key] < 1:
            raise GaugeError(f"ring start file {path}: bench.{key} must be a whole count of at least 1")
    design.positive(bench.get("max_step_ns"), "bench.max_step_ns", "ring start file")
    netlist.bench_caps(bench.get("loads_fF") if isinstance(bench.get("loads_fF"), list) else [None])
    design.positive(data["layout"].get("sd_extension_um"), "layout.sd_extension_um", "ring start file")
    for key in ("vdd", "vddl"):
        design.positive(data["supply"].get(key), f"supply.{key}", "ring start file")
    return data


def _views(devices, extension):
    return netlist.device_views({"devices": devices, "layout": {"sd_extension_um": extension}})


def _n(value):
    return f"{value:.6g}"


def fast_point(supply):
    """The point where the ring runs fastest: ff, the coldest temperature and the highest supply."""
    return {"process": "ff", "temp": min(supply["temps"]), "vdd": max(supply["vdd_points"])}


# Parts: open chains of the ring's stages, the mux gates and the C_X sides

def chains(start, c_min_ff, c_max_ff):
    """Every chain of the parts run: each drive and mux candidate with no load, C_min and C_max."""
    plan = []
    for drive in range(len(start["candidates"]["drive"])):
        for mux in range(len(start["candidates"]["mux"])):
            for slot, load in enumerate((0.0, c_min_ff, c_max_ff)):
                plan.append({"tag": f"c{drive}_{mux}_{slot}", "drive": drive, "mux": mux, "slot": slot,
                             "load": load})
    return plan


def parts_deck(start, point, lib, c_min_ff, c_max_ff):
    """Deck and measure names of one parts run at one point."""
    extension = start["layout"]["sd_extension_um"]
    fixed = _views(start["fixed_devices"], extension)
    candidates = start["candidates"]
    measures, names = [], []

    def meas(name, body):
        measures.append(f".meas tran {name} {body}")
        names.append(name)

    rendered = []
    for chain in chains(start, c_min_ff, c_max_ff):
        tag = chain["tag"]
        rendered.append({**chain, "load": _n(chain["load"]) if chain["load"] else 0,
                         "d": _views(candidates["drive"][chain["drive"]], extension),
                         "m": _views(candidates["mux"][chain["mux"]], extension)})
        spans = {"span": SPAN} if chain["slot"] else {"span": SPAN, **STAGE_NODES}
        for stage, (node_in, node_out) in spans.items():
            meas(f"{stage}_r_{tag}", f"trig v({node_in}_{tag}) val={{vdd/2}} rise=1 "
                                     f"targ v({node_out}_{tag}) val={{vdd/2}} fall=1")
            meas(f"{stage}_f_{tag}", f"trig v({node_in}_{tag}) val={{vdd/2}} fall=1 "
                                     f"targ v({node_out}_{tag}) val={{vdd/2}} rise=1")

    gates = []
    for index, option in enumerate(candidates["mux"]):
        levels = []
        for tag, share in GATE_LEVELS:
            level = share * point["vdd"]
            levels.append({"tag": tag, "high": _n(level + GATE_SWING_V / 2), "low": _n(level - GATE_SWING_V / 2)})
            meas(f"i_gate{index}_{tag}", f"find i(vra{index}_{tag}) at=1n")
        gates.append({"index": index, "m": _views(option, extension), "levels": levels})

    sides = []
    for index, side in enumerate(candidates["c_x_side_um"]):
        sides.append({"index": index, "side": _n(side)})
        meas(f"q_cx{index}", f"integ i(vcx{index}) from=0 to={_n(ring.CX_RAMP_S[2])}")

    text = netlist._environment.get_template("ring_parts.sp.j2").render(
        point=point, models=kit.signoff_corner_models(lib, point["process"]),
        pulse={key: _n(value) for key, value in PULSE.items()}, chains=rendered, gates=gates, sides=sides,
        d=fixed, slow={"n": fixed["slow_n"], "p": fixed["slow_p"]}, after={"n": fixed["after_n"], "p": fixed["after_p"]},
        buffer_in={"n": fixed["buffer_in_n"], "p": fixed["buffer_in_p"]},
        buffer_out={"n": fixed["buffer_out_n"], "p": fixed["buffer_out_p"]},
        cx={"start": _n(ring.CX_RAMP_S[0]), "end": _n(ring.CX_RAMP_S[1])},
        options=ring.SIM_OPTIONS, step=_n(PARTS_MAX_STEP_S / 4), stop=_n(PARTS_STOP_S),
        max_step=_n(PARTS_MAX_STEP_S), measures=measures)
    return text, names


def parts_figures(values, point, start, c_min_ff, c_max_ff):
    """{(drive, mux): chain figures}, {mux: R_on} and {side: C_X} of one point, in SI units."""
    vdd = point["vdd"]
    figures = {}
    for chain in chains(start, c_min_ff, c_max_ff):
        tag, key = chain["tag"], (chain["drive"], chain["mux"])
        entry = figures.setdefault(key, {})
        span = values[f"span_r_{tag}"] + values[f"span_f_{tag}"]
        entry[("span0", "span_min", "span_max")[chain["slot"]]] = span
        if chain["slot"] == 0:
            entry["delays"] = {stage: values[f"{stage}_r_{tag}"] + values[f"{stage}_f_{tag}"] for stage in STAGES}
    r_on = {}
    for index in range(len(start["candidates"]["mux"])):
        r_on[index] = max(GATE_SWING_V / abs(values[f"i_gate{index}_{tag}"]) for tag, _ in GATE_LEVELS)
    c_x = {index: -values[f"q_cx{index}"] / vdd for index in range(len(start["candidates"]["c_x_side_um"]))}
    return figures, r_on, c_x


# Toggle: the first divider stage behind the buffer

def toggle_ladder():
    return [TOGGLE_F0_HZ * TOGGLE_RATIO ** k for k in range(TOGGLE_COUNT)]


def toggle_decks(start, lib):
    """{name: (deck, measure names)} of the toggle ladder at the fastest point."""
    point = fast_point(start["supply"])
    extension = start["layout"]["sd_extension_um"]
    ladder = toggle_ladder()
    decks = {}
    for first in range(0, len(ladder), TOGGLE_PER_DECK):
        clocks, measures, names = [], [], []
        for index in range(first, min(first + TOGGLE_PER_DECK, len(ladder))):
            f_hz = ladder[index]
            period = 1.0 / f_hz
            edge = 0.1 * period
            clocks.append({"index": index, "f_hz": _n(f_hz), "edge": _n(edge), "width": _n(period / 2 - edge),
                           "period": _n(period)})
            for name, count in ((f"qa{index}", 2), (f"qb{index}", 4)):
                measures.append(f".meas tran {name} when v(q{index})={{vdd/2}} rise={count}")
                names.append(name)
        slowest = 1.0 / ladder[first]
        text = netlist._environment.get_template("ring_toggle.sp.j2").render(
            point=point, models=kit.signoff_corner_models(lib, point["process"]),
            d=_views(start["fixed_devices"], extension), clocks=clocks, options=ring.SIM_OPTIONS,
            step=_n(slowest / 400), stop=_n(11 * slowest), max_step=_n(1.0 / ladder[index] / 40),
            measures=measures)
        decks[f"toggle{first // TOGGLE_PER_DECK}"] = (text, names)
    return decks


def highest_toggle(values):
    """The highest clock of the ladder up to which every stage divided by two; 0 when the first did not."""
    best = 0.0
    for index, f_hz in enumerate(toggle_ladder()):
        span = values.get(f"qb{index}", math.nan) - values.get(f"qa{index}", math.nan)
        if not abs(span * f_hz / 4 - 1) <= TOGGLE_TOLERANCE:
            break
        best = f_hz
    return best


# Equations

def period_ref(delays, stages):
    """Free-running period with the dummy path: each stage's rising and falling delay once."""
    return (delays["nand"] + delays["pre"] + delays["load"] + delays["after"] + delays["tap"]
            + (stages - 5) * delays["mid"])


def shift_model(entry, c_min, c_max):
    """Period shift as a function of C on the selected path, in seconds, and the loaded node's own load.

    The open chains give the shift per farad at C_min and C_max behind the selected gate, and
    the shift per farad is taken as a straight line in C between them. The node's own load is
    its stage's delay over the shift per farad at C_min.
    """
    per_min = (entry["span_min"] - entry["span0"]) / c_min
    per_max = (entry["span_max"] - entry["span0"]) / c_max
    c_node = entry["delays"]["load"] / per_min

    def shift(c):
        return c * (per_min + (per_max - per_min) * (c - c_min) / (c_max - c_min))
    return shift, c_node


def _candidate(start, drive, mux, parts, r_on, c_x_values, f_toggle, points, c_min, c_max, grid):
    """Stage count, C_X side, divider, rows and predictions of one drive and mux pair."""
    keys = [characterise.point_key(point) for point in points]
    fast = characterise.point_key(fast_point(start["supply"]))
    models = {key: shift_model(parts[key][(drive, mux)], c_min, c_max) for key in keys}

    # Choose the least stage count that the divider follows and that gives the loaded node a whole swing
    stages = None
    for count in range(5, start["candidates"]["stages_max"] + 1, 2):
        f_fast = 1.0 / period_ref(parts[fast][(drive, mux)]["delays"], count)
        swings = [ring_rules.swing_share(parts[key][(drive, mux)]["delays"]["load"], models[key][0](c_max),
                                         period_ref(parts[key][(drive, mux)]["delays"], count)) for key in keys]
        if ring_rules.TOGGLE_FACTOR * f_fast <= f_toggle and max(swings) <= ring_rules.SWING_SHARE:
            stages = count
            break
    if stages is None:
        stages = start["candidates"]["stages_max"]
    t_ref = {key: period_ref(parts[key][(drive, mux)]["delays"], stages) for key in keys}

    # Choose the C_X side of least reading error that stays within the range at every point
    sides = start["candidates"]["c_x_side_um"]
    best = None
    for index, side in enumerate(sides):
        values = {key: c_x_values[key][index] for key in keys}
        if min(values.values()) < c_min or max(values.values()) > c_max:
            continue
        errors = {key: max(abs(error) for error in ring_rules.reading_errors(models[key][0], values[key],
                                                                             grid).values()) * 100
                  for key in keys}
        worst = max(errors.values())
        if best is None or worst < best["worst"] - C_X_TIE_PCT:
            best = {"index": index, "side": side, "worst": worst}
    if best is None:
        raise GaugeError(f"no C_X side of {sides} um stays within {c_min * 1e15:g} to {c_max * 1e15:g} fF at "
                         f"every point")
    c_x = {key: c_x_values[key][best["index"]] for key in keys}

    # Divide the fastest f_ref down under the pin limit with the prediction's tolerance
    f_ref = {key: 1.0 / value for key, value in t_ref.items()}
    divider = 1
    while (max(f_ref.values()) * (1 + PIN_PREDICTION_TOLERANCE) / 2 ** divider > ring_rules.PIN_F_MAX_HZ
           and divider < start["candidates"]["divider_stages_max"]):
        divider += 1

    # Judge every rule
    errors = {key: max(ring_rules.reading_errors(models[key][0], c_x[key], grid).values(), key=abs) * 100
              for key in keys}
    edge = {key: models[key][0](c_max) / 2 for key in keys}
    rows = [
        ring_rules.rc_row({key: r_on[key][mux] for key in keys}, c_max, edge),
        ring_rules.shift_row({key: models[key][0](c_min) for key in keys}, t_ref),
        ring_rules.pin_row(f_ref, 2 ** divider),
        ring_rules.toggle_row(fast, f_ref[fast], f_toggle),
        ring_rules.nonlinearity_row(errors),
        ring_rules.swing_row({key: parts[key][(drive, mux)]["delays"]["load"] for key in keys},
                             {key: models[key][0](c_max) for key in keys}, t_ref),
    ]
    return {"drive": drive, "mux": mux, "stages": stages, "c_x_side": best["side"], "divider_stages": divider,
            "rows": rows, "failure": rules.first_failure(rows), "nonlinearity": max(abs(v) for v in errors.values()),
            "t_ref": t_ref, "c_x": c_x, "models": models, "errors": errors, "r_on": {k: r_on[k][mux] for k in keys}}


def _area(start, combo):
    drive = start["candidates"]["drive"][combo["drive"]]
    mux = start["candidates"]["mux"][combo["mux"]]
    return (sum(drive[side]["w_um"] * drive[side]["l_um"] for side in ("n", "p"))
            + 3 * sum(mux[side]["w_um"] * mux[side]["l_um"] for side in ("n", "p")))


def _describe(start, combo):
    drive = start["candidates"]["drive"][combo["drive"]]
    mux = start["candidates"]["mux"][combo["mux"]]
    return (f"drive N {drive['n']['w_um']}/{drive['n']['l_um']} P {drive['p']['w_um']}/{drive['p']['l_um']}, "
            f"mux gate N {mux['n']['w_um']} P {mux['p']['w_um']} um, {combo['stages']} stages, "
            f"C_X side {combo['c_x_side']} um, divider 2^{combo['divider_stages']}")


def choice_order(start, combos):
    """Least nonlinearity first; within a tie of it, the least gate area."""
    left = sorted(range(len(combos)), key=lambda index: (combos[index]["nonlinearity"], index))
    order = []
    while left:
        least = combos[left[0]]["nonlinearity"]
        tied = [index for index in left if combos[index]["nonlinearity"] - least <= NONLINEARITY_TIE_PCT]
        pick = min(tied, key=lambda index: (_area(start, combos[index]), index))
        order.append(pick)
        left.remove(pick)
    return order


def _predictions(point, combo, loads, c_min, c_max):
    key = characterise.point_key(point)
    shift = combo["models"][key][0]
    t_ref = combo["t_ref"][key]
    return {
        "process": point["process"], "temp": point["temp"], "vdd": point["vdd"],
        "f_ref_hz": 1.0 / t_ref,
        "c_x_fF": combo["c_x"][key] * 1e15,
        "f_x_hz": 1.0 / (t_ref + shift(combo["c_x"][key])),
        "f_dut_hz": {f"{c:g}": 1.0 / (t_ref + shift(c * 1e-15)) for c in loads},
        "shift_per_fF_ps": {f"{c:g}": shift(c * 1e-15) / c * 1e12 for c in loads},
        "c_node_fF": combo["models"][key][1] * 1e15,
        "r_on_ohm": combo["r_on"][key],
        "pin_hz": 1.0 / t_ref / 2 ** combo["divider_stages"],
        "reading_error_pct": combo["errors"][key],
    }


def size_ring(range_text, out, kit_name="sky130", jobs=None, start_path="design/ring_start.json", progress=print):
    """Size the ring monitor for a DUT range and write its sizing file; return its contents."""
    c_min, c_max = size.parse_range(range_text)
    kit.kit_root(kit_name)
    lib = kit.model_library(kit_name)
    start = load_start(start_path)
    if start.get("kit", kit_name) != kit_name:
        raise GaugeError(f"ring start file {start_path} is for kit '{start.get('kit')}', not '{kit_name}'")
    if jobs is not None and jobs < 1:
        raise GaugeError(f"--jobs {jobs} must be at least 1")
    jobs = jobs or characterise.default_jobs()
    out = Path(out)
    with size._RunFolder(out) as work:
        progress(f"size: run folder {work}")
        return _size(start, c_min, c_max, range_text, out, work, kit_name, lib, jobs, start_path, progress)


def _size(start, c_min, c_max, range_text, out, work, kit_name, lib, jobs, start_path, progress):
    c_min_ff, c_max_ff = round(c_min * 1e15, 6), round(c_max * 1e15, 6)
    points = characterise.points(start["supply"])
    grid = [c * 1e-15 for c in characterise.load_grid(c_min_ff, c_max_ff)]
    progress(f"size: ring for {c_min_ff:g} to {c_max_ff:g} fF, kit {kit_name}, {len(points)} points, {jobs} jobs")

    # Measure the parts at every point and the divider's toggle at the fastest one
    decks = {characterise.point_key(point): parts_deck(start, point, lib, c_min_ff, c_max_ff) for point in points}
    decks.update(toggle_decks(start, lib))
    toggle_names = [name for key in decks if key.startswith("toggle") for name in decks[key][1]]
    missing = {}
    values = characterise.run_points(decks, work / "parts", jobs, "ring parts", progress, missing=missing)
    for key, (names, folder) in missing.items():
        if not key.startswith("toggle"):
            raise GaugeError(f"ring parts run at {key} printed no value for '{names[0]}'"
                             + (f" and {len(names) - 1} more" if len(names) > 1 else "")
                             + f"; see {folder}")
    toggle_values = {name: value for key in decks if key.startswith("toggle") for name, value in values[key].items()
                     if name in toggle_names}
    f_toggle = highest_toggle(toggle_values)
    fast = characterise.point_key(fast_point(start["supply"]))
    progress(f"size: the first divider stage follows clocks up to {f_toggle * 1e-6:.4g} MHz at {fast}")
    parts, r_on, c_x_values = {}, {}, {}
    for point in points:
        key = characterise.point_key(point)
        parts[key], r_on[key], c_x_values[key] = parts_figures(values[key], point, start, c_min_ff, c_max_ff)

    # Judge every drive and mux pair
    combos = []
    for drive in range(len(start["candidates"]["drive"])):
        for mux in range(len(start["candidates"]["mux"])):
            combo = _candidate(start, drive, mux, parts, r_on, c_x_values, f_toggle, points, c_min, c_max, grid)
            combos.append(combo)
            verdict = "meets every rule" if combo["failure"] is None else size._failed(combo["failure"])
            progress(f"size: ring candidate {len(combos) - 1} ({_describe(start, combo)}): nonlinearity "
                     f"{combo['nonlinearity']:.3g} %, {verdict}")
    passing = [index for index in choice_order(start, combos) if combos[index]["failure"] is None]
    if not passing:
        best = combos[choice_order(start, combos)[0]]
        raise GaugeError(f"no ring candidate meets every rule; the one of least nonlinearity "
                         f"({_describe(start, best)}) {size._failed(best['failure'])}")
    chosen = combos[passing[0]]
    progress(f"size: chose ring candidate {passing[0]} ({_describe(start, chosen)})")

    result = _sizing_file(start, chosen, combos, kit_name, range_text, start_path, c_min_ff, c_max_ff, points,
                          f_toggle)
    size.write_checked(result, out, ring.load, progress)
    return result


def _sizing_file(start, chosen, combos, kit_name, range_text, start_path, c_min_ff, c_max_ff, points, f_toggle):
    bench_loads = [float(c) for c in netlist.bench_caps(start["bench"]["loads_fF"])]
    loads = sorted({c_min_ff, c_max_ff, *bench_loads})
    predictions = {characterise.point_key(point): _predictions(point, chosen, loads, c_min_ff * 1e-15,
                                                               c_max_ff * 1e-15)
                   for point in points}
    f_refs = [entry["f_ref_hz"] for entry in predictions.values()]
    slowest = max(1.0 / entry["f_dut_hz"][f"{max(loads):g}"] for entry in predictions.values())
    bench = dict(start["bench"])
    last = bench["skip_periods"] + 1 + bench["measure_periods"]
    bench["stop_ns"] = (ring.ENABLE_S + (last + ring.STOP_MARGIN) * slowest * (1 + READING_TOLERANCE_PCT / 100)) * 1e9
    devices = dict(start["fixed_devices"])
    for group in ("drive", "mux"):
        option = start["candidates"][group][chosen[group]]
        devices.update({f"{group}_n": option["n"], f"{group}_p": option["p"]})
    return size._round({
        "format": ring.FORMAT,
        "cell": ring.CELL,
        "source": f"written by obelisk-gauge size --block ring --range {range_text} from {start_path}; do not edit, "
                  f"run make ring",
        "kit": kit_name,
        "range": {"c_min_fF": c_min_ff, "c_max_fF": c_max_ff},
        "supply": start["supply"],
        "devices": devices,
        "stages": chosen["stages"],
        "divider_stages": chosen["divider_stages"],
        "divider_ratio": 2 ** chosen["divider_stages"],
        "c_x": {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": chosen["c_x_side"], "l_um": chosen["c_x_side"]},
        "layout": start["layout"],
        "bench": bench,
        "toggle_max_hz": f_toggle,
        "reading": {"f_ref_low_hz": min(f_refs) * (1 - READING_TOLERANCE_PCT / 100),
                    "f_ref_high_hz": max(f_refs) * (1 + READING_TOLERANCE_PCT / 100),
                    "tolerance_pct": READING_TOLERANCE_PCT},
        "rules": chosen["rows"],
        "candidates": [{"about": _describe(start, combo), "nonlinearity_pct": combo["nonlinearity"],
                        "area_um2": _area(start, combo), "chosen": combo is chosen,
                        "fails": None if combo["failure"] is None
                        else f"{combo['failure']['name']} at {combo['failure']['point']}"}
                       for combo in combos],
        "predictions": predictions,
    })
