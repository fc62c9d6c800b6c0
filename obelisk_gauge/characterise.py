"""Device data of the sizing tool from short ngspice runs."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from . import kit, netlist, spice
from .errors import GaugeError

PROCESSES = ("tt", "ss", "ff")
# Survey timing: the gap clears every edge stage's ramps, and each phase holds twice the
# settling equation's time on top of it, never less than at 2.5 MHz
PROBE_F_MAX_HZ = 2.5e6
PROBE_T_NOV_NS = 60.0
PROBE_SETTLE_SHARE = 2.0
GRID_UM = 0.005
STEP_S = 0.1e-9
# Shift gates far enough that the charge change at rule 6's load clears the solver's tolerance
SHIFT_V = 0.25
# Take the leakage slope over a small offset either side, where the off current is still exponential
LEAK_OFFSET_V = 0.01
LEAK_OFFSETS = (("", 0.0), ("u", LEAK_OFFSET_V), ("d", -LEAK_OFFSET_V), ("s", SHIFT_V))
SERIES = (1.0, 2.0, 5.0)
GATE_EDGES = ("gp_fall", "gp_rise", "gn_rise", "gn_fall")
# Input edge that moves each gate: (phase, way of the input, way of the gate)
GATE_CAUSE = {
    "gp_fall": ("php_l", "rise", "fall"),
    "gp_rise": ("php_l", "fall", "rise"),
    "gn_rise": ("phn_l", "rise", "rise"),
    "gn_fall": ("phn_l", "fall", "fall"),
}
# Use Gear with a fine step for the timing runs
# Trapezoidal steps ring in an off device's source current, which the crowbar measure
# rectifies, and Gear at 0.5 ns loses 1 % of the charge. The gate offset sources also
# stop runs at abstol=1e-15.
TIMING_OPTIONS = "reltol=1e-4 abstol=1e-14 vntol=1e-6 method=gear"

# Guide the step by the edges, not the period
# ngspice lands on every corner of the guide source and restarts there with a short step, so the
# step stays short from each edge until its ramps have ended and grows up to GUIDED_MAX_STEP_S
# between edges. The charges come from capacitor meters, which ngspice integrates with the circuit:
# between fixed steps of 0.05 and 0.025 ns, .meas integ of a REF branch's supply current moved by
# 0.008 fC and its meter by 0.0001 fC.
GUIDE_SPACING_S = 0.5e-9
GUIDE_LEAD_S = 0.5e-9
GUIDE_TAIL_S = 20e-9
GUIDED_MAX_STEP_S = 10e-9
METER_F = 1e-15

# Retry a time step too small with these, in order
# Which setting stalls differs from point to point; each of these finished runs that another stopped.
FALLBACK_OPTIONS = (TIMING_OPTIONS + " trtol=1", TIMING_OPTIONS + " gmin=1e-13")

# Run surveys the same way
# The many drivers of a survey stopped trapezoidal runs, and Gear with trtol=1, on a time step too small.
SURVEY_OPTIONS = TIMING_OPTIONS
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")

_environment = jinja2.Environment(
    loader=jinja2.PackageLoader("obelisk_gauge", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
_environment.globals["models"] = kit.corner_models


def points(supply):
    """The sizing points: every process at every temperature and supply."""
    return [{"process": process, "temp": temp, "vdd": vdd}
            for process in PROCESSES for temp in supply["temps"] for vdd in supply["vdd_points"]]


def point_key(point):
    return f"{point['process']}/{point['temp']}/{point['vdd']}"


def point_label(point):
    return f"{point['process']}, {point['temp']} C, {point['vdd']} V"


def load_grid(c_min_ff, c_max_ff):
    """Loads of the prediction table: the ends and the 1-2-5 values between them."""
    loads = {c_min_ff, c_max_ff}
    decade = 10.0 ** math.floor(math.log10(c_min_ff))
    while decade <= c_max_ff:
        for step in SERIES:
            value = step * decade
            if c_min_ff < value < c_max_ff:
                loads.add(round(value, 9))
        decade *= 10
    return sorted(loads)


def read_values(log, names, where, explain=None, fill=None):
    """Return {name: float} of each name printed once as 'name = number'.

    explain, if given, turns the list of names without a value into the error message. fill, if
    given, is called with that list instead, and those names read NaN.
    """
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise GaugeError(f"{where}: '{name}' is printed twice")
        found[name] = spice.measured_number(word, name, where, line)
    missing = [name for name in names if name not in found]
    if missing and fill is not None:
        fill(missing)
        found.update({name: math.nan for name in missing})
        return found
    if missing and explain is not None:
        raise GaugeError(explain(missing))
    if missing:
        raise GaugeError(f"{where}: no value for {', '.join(missing[:6])}"
                         + (f" and {len(missing) - 6} more" if len(missing) > 6 else ""))
    return found


def _views(devices, extension, bare=False):
    views = netlist.device_views({"devices": devices, "layout": {"sd_extension_um": extension}})
    if bare:
        for view in views.values():
            view["ad"] = view["pd"] = "0"
    return views


def _n(value):
    return f"{value:.6g}"


def probe_frequency(settle, t_input_edge_ns):
    """Survey frequency whose phases hold the gap, the input edge and PROBE_SETTLE_SHARE times settle."""
    half = (PROBE_T_NOV_NS + t_input_edge_ns) * 1e-9 + PROBE_SETTLE_SHARE * settle
    return min(PROBE_F_MAX_HZ, 0.5 / half)


def probe_timing(t_input_edge_ns, f_hz=PROBE_F_MAX_HZ):
    return netlist.phase_timing({"timing": {"f_hz": f_hz, "t_nov_ns": PROBE_T_NOV_NS,
                                            "t_input_edge_ns": t_input_edge_ns}})


# Devices: load and on-resistance over the width ladder

def width_ladder(branch):
    """Branch device widths of the ladder, each on the layout grid: [{"n": device, "p": device}]."""
    ladder = []
    for k in range(int(branch["w_count"])):
        w = round(branch["w_min_um"] * branch["w_ratio"] ** k / GRID_UM) * GRID_UM
        w = round(w, 3)
        ladder.append({side: {"model": branch[f"{side}_model"], "w_um": w, "l_um": branch["l_um"]}
                       for side in ("n", "p")})
    return ladder


def devices_deck(start, point, ladder, lib):
    """Deck and measure names of one devices run at one point."""
    extension = start["layout"]["sd_extension_um"]
    measures, names, widths = [], [], []
    for index, rung in enumerate(ladder):
        views = _views({"n": rung["n"], "p": rung["p"]}, extension)
        widths.append({"index": index, "n": views["n"], "p": views["p"]})
        for side in ("n", "p"):
            for name, body in ((f"q_{side}{index}", f"integ i(vq{side}{index}) from=1n to=101n"),
                               (f"i_r{side}{index}", f"find i(vr{side}{index}) at=50n")):
                measures.append(f".meas tran {name} {body}")
                names.append(name)
            for tag, _ in LEAK_OFFSETS:
                name = f"ioff{tag}_{side}{index}"
                measures.append(f".meas tran {name} find i(vl{side}{index}{tag}) at=50n")
                names.append(name)
    offsets = [{"tag": tag, "v": _n(value)} for tag, value in LEAK_OFFSETS]
    text = _environment.get_template("devices.sp.j2").render(
        point=point, lib=lib, widths=widths, offsets=offsets, options=SURVEY_OPTIONS, tstep=_n(0.25e-9),
        tstop=_n(102e-9), max_step=_n(1e-9), measures=measures)
    return text, names


def devices_figures(values, point, ladder):
    """{"vdd", "n": [(w_um, C_L, R_on)], "p": [...], "leak": {"n": [...], "p": [...]}} of one point, in SI units.

    Each leak entry holds the off current with the supply across the device (i_off, A), its slope
    over a gate offset (slope, A/V) and its change at the confirmation's shift (shift, A).
    """
    vdd = point["vdd"]
    result = {"vdd": vdd, "leak": {}}
    for side in ("n", "p"):
        result[side] = [(rung[side]["w_um"], -values[f"q_{side}{index}"] / vdd,
                         0.05 / abs(values[f"i_r{side}{index}"])) for index, rung in enumerate(ladder)]

        # Count current delivered by the supply as positive
        result["leak"][side] = [{
            "i_off": -values[f"ioff_{side}{index}"],
            "slope": (values[f"ioffd_{side}{index}"] - values[f"ioffu_{side}{index}"]) / (2 * LEAK_OFFSET_V),
            "shift": values[f"ioff_{side}{index}"] - values[f"ioffs_{side}{index}"],
        } for index in range(len(ladder))]
    return result


# Step guide and charge meters of the timing and confirmation runs

def guide_windows(edge_starts, length, stop):
    """Merged (start, end) windows from GUIDE_LEAD_S before each edge start to length after it, within the run."""
    windows = []
    for start in sorted(edge_starts):
        low, high = max(0.0, start - GUIDE_LEAD_S), min(stop, start + length)
        if high <= low:
            continue
        if windows and low <= windows[-1][1]:
            windows[-1] = (windows[-1][0], max(windows[-1][1], high))
        else:
            windows.append((low, high))
    return windows


def step_guide(windows, marks=()):
    """Corner times of the guide source: GUIDE_SPACING_S apart inside each window, plus the marks."""
    times = set()
    for low, high in windows:
        count = math.floor((high - low) / GUIDE_SPACING_S + 1e-9)
        times.update(round(low + k * GUIDE_SPACING_S, 15) for k in range(count + 1))
    times.update(round(mark, 15) for mark in marks)
    corners = sorted(time for time in times if time > 0)
    if not corners:
        raise GaugeError("the step guide has no corners")

    # Alternate the value so that every corner is a real corner
    return [(_n(time), "1m" if k % 2 else "0") for k, time in enumerate(corners)]


def guide_lines(corners, per_line=8):
    """The guide's PWL points as continuation lines."""
    words = [f"{time} {value}" for time, value in corners]
    return ["+ " + " ".join(words[k:k + per_line]) for k in range(0, len(words), per_line)]


def meter_measures(name, node, start, stop):
    """Measures of the charge a meter gathered from start to stop, in coulombs.

    The meter's capacitor holds the charge in fC as a voltage; the two samples print under names
    that the tool does not read, and the difference under name.
    """
    finds = [f".meas tran {name}_at0 find v({node}) at={_n(start)}",
             f".meas tran {name}_at1 find v({node}) at={_n(stop)}"]
    param = f".meas tran {name} param='({name}_at1-{name}_at0)*{METER_F:g}'"
    return finds, param


# Survey: branch statics, settling from a step, driver edges

def survey_deck(start, point, branches, combos, c_max_ff, lib, probe_f_hz=PROBE_F_MAX_HZ):
    """Deck and measure names of one survey run at one point."""
    period = 1.0 / probe_f_hz
    extension = start["layout"]["sd_extension_um"]
    measures, names = [], []

    def meas(name, body):
        measures.append(f".meas tran {name} {body}")
        names.append(name)

    rendered_branches = []
    for index, branch in enumerate(branches):
        rendered_branches.append({"index": index, "d": _views(branch, extension),
                                  "bare": _views(branch, extension, bare=True)})
        meas(f"q_all{index}", f"integ i(vall{index}) from=1n to=101n")
        meas(f"q_bare{index}", f"integ i(vbare{index}) from=1n to=101n")
        meas(f"i_rp{index}", f"find i(vrp{index}) at=50n")
        meas(f"i_rn{index}", f"find i(vrn{index}) at=50n")
        meas(f"settle_rise{index}", f"trig v(gps) val={{vdd/2}} fall=1 td={_n(period)} "
                                    f"targ v(set{index}) val={{0.999*vdd}} rise=1 td={_n(period)}")
        meas(f"settle_fall{index}", f"trig v(gns) val={{vdd/2}} rise=1 td={_n(period)} "
                                    f"targ v(set{index}) val={{0.001*vdd}} fall=1 td={_n(period)}")

    rendered_combos = []
    for index, combo in enumerate(combos):
        rendered_combos.append({"index": index, "branch": combo["branch"], "edge": combo["edge"],
                                "d": _views(combo["devices"], extension)})
        for edge, (phase, in_way, way) in GATE_CAUSE.items():
            gate = f"{edge[:2]}{index}"
            first, last = ("0.1", "0.9") if way == "rise" else ("0.9", "0.1")
            meas(f"{edge}_edge{index}", f"trig v({gate}) val={{{first}*vdd}} {way}=1 td={_n(period)} "
                                        f"targ v({gate}) val={{{last}*vdd}} {way}=1 td={_n(period)}")
            meas(f"{edge}_delay{index}", f"trig v({phase}) val={{vddl/2}} {in_way}=1 td={_n(period)} "
                                         f"targ v({gate}) val={{vdd/2}} {way}=1 td={_n(period)}")

    text = _environment.get_template("survey.sp.j2").render(
        point=point, lib=lib, vddl=start["supply"]["vddl"],
        probe=probe_timing(start["timing"]["t_input_edge_ns"], probe_f_hz),
        step=_n(STEP_S), branches=rendered_branches, combos=rendered_combos, c_max_ff=_n(c_max_ff),
        options=SURVEY_OPTIONS, tstep=_n(0.25e-9), tstop=_n(2 * period), max_step=_n(1e-9),
        measures=measures)
    return text, names


def survey_figures(values, point, branches, combos):
    """Per-branch and per-pair figures of one survey point, in SI units."""
    vdd = point["vdd"]
    branch_data = []
    for index in range(len(branches)):
        q_all, q_bare = -values[f"q_all{index}"], -values[f"q_bare{index}"]
        branch_data.append({
            "c_l": q_all / vdd,
            "c_junction": (q_all - q_bare) / vdd,
            "c_overlap": q_bare / vdd,
            "r_on_p": 0.05 / abs(values[f"i_rp{index}"]),
            "r_on_n": 0.05 / abs(values[f"i_rn{index}"]),
            "settle": max(values[f"settle_rise{index}"], values[f"settle_fall{index}"]),
            "settle_rise": values[f"settle_rise{index}"],
            "settle_fall": values[f"settle_fall{index}"],
        })
    combo_data = []
    for index in range(len(combos)):
        combo_data.append({
            "edges": {edge: values[f"{edge}_edge{index}"] for edge in GATE_EDGES},
            "delays": {edge: values[f"{edge}_delay{index}"] for edge in GATE_EDGES},
        })
    return branch_data, combo_data


# Timing: edge charge, crowbar, settling in phase and threshold sensitivity

def gate_ramps(f_hz, t_nov, edges, delays):
    """Pulse parameters of GP and GN rebuilt from edge times and delays, in seconds.

    The ramps keep their order and spacing; the whole set is moved so that one
    period, from the PMOS turn-on to the NMOS turn-off, fits in [0, T).
    """
    period = 1.0 / f_hz
    full = {edge: value / 0.8 for edge, value in edges.items()}
    mid = {
        "gp_fall": t_nov / 2 + delays["gp_fall"],
        "gp_rise": period / 2 - t_nov / 2 + delays["gp_rise"],
        "gn_rise": period / 2 + t_nov / 2 + delays["gn_rise"],
        "gn_fall": period - t_nov / 2 + delays["gn_fall"],
    }
    start = {edge: mid[edge] - full[edge] / 2 for edge in GATE_EDGES}
    slack = period - (start["gn_fall"] + full["gn_fall"] - start["gp_fall"])
    if slack <= 0:
        raise GaugeError(f"the gate ramps at {f_hz:g} Hz and a {t_nov * 1e9:g} ns gap overlap across the period")
    start = {edge: value - start["gp_fall"] + slack / 2 for edge, value in start.items()}
    ramps = {}
    for gate, first, second in (("gp", "gp_fall", "gp_rise"), ("gn", "gn_rise", "gn_fall")):
        width = start[second] - start[first] - full[first]
        if width <= 0:
            raise GaugeError(f"the {gate.upper()} ramps at {f_hz:g} Hz and a {t_nov * 1e9:g} ns gap overlap")
        ramps[gate] = {"delay": start[first], "first": full[first], "second": full[second], "width": width}
    return ramps, start


def timing_deck(start_file, point, combos, loads_ff, lib):
    """Deck and measure names of one timing run at one point.

    combos: [{devices, f_hz, t_nov, edges, delays}] with the survey's figures at this point.
    """
    extension = start_file["layout"]["sd_extension_um"]
    c_max = max(loads_ff)
    measures, params, names, rendered = [], [], [], []
    stop = max(2.0 / combo["f_hz"] for combo in combos)
    edge_starts, marks, length = [], [], 0.0

    def meter(name, node, start, end):
        finds, param = meter_measures(name, node, start, end)
        measures.extend(finds)
        params.append(param)
        names.append(name)

    for index, combo in enumerate(combos):
        period = 1.0 / combo["f_hz"]
        ramps, starts = gate_ramps(combo["f_hz"], combo["t_nov"], combo["edges"], combo["delays"])
        branches = [{"name": f"{index}_{k}", "c_ff": c} for k, c in enumerate(loads_ff)]
        for branch in branches:
            meter(f"q{branch['name']}", f"mq{branch['name']}", period, 2 * period)
            meter(f"qcb{branch['name']}", f"mcb{branch['name']}", period, 2 * period)
        top = f"{index}_{loads_ff.index(c_max)}"
        for name, at in ((f"end_hi{index}", period + starts["gp_rise"]), (f"end_lo{index}", period + starts["gn_fall"])):
            measures.append(f".meas tran {name} find v(nd{top}) at={_n(at)}")
            names.append(name)
            marks.append(at)
        marks += [period, 2 * period]

        # Guide the step from each gate ramp until it has ended and the node has started to settle
        cycles = math.ceil(stop / period - 1e-9)
        edge_starts += [k * period + value for k in range(cycles) for value in starts.values()]
        length = max(length, max(value / 0.8 for value in combo["edges"].values()) + GUIDE_TAIL_S)
        rendered.append({
            "index": index, "d": _views(combo["devices"], extension), "branches": branches,
            "f_hz": _n(combo["f_hz"]), "t_nov_ns": _n(combo["t_nov"] * 1e9), "period": _n(period),
            "gp": {key: _n(value) for key, value in ramps["gp"].items()},
            "gn": {key: _n(value) for key, value in ramps["gn"].items()},
        })
    tstop = stop * 1.001
    guide = guide_lines(step_guide(guide_windows(edge_starts, length, tstop), marks))
    text = _environment.get_template("timing.sp.j2").render(
        point=point, lib=lib, vddl=start_file["supply"]["vddl"], combos=rendered, guide=guide,
        meter_f=_n(METER_F), options=TIMING_OPTIONS, tstep=_n(0.25e-9), tstop=_n(tstop),
        max_step=_n(GUIDED_MAX_STEP_S), measures=measures + params)
    return text, names


def timing_figures(values, point, combos, loads_ff):
    """Per-pair figures of one timing point: charge per period of each load, crowbar, settling."""
    vdd = point["vdd"]
    result = []
    for index, _combo in enumerate(combos):
        q = {c: values[f"q{index}_{k}"] for k, c in enumerate(loads_ff)}
        result.append({
            "q_period": q,
            "crowbar": max(values[f"qcb{index}_{k}"] for k in range(len(loads_ff))),
            "end_hi_error": vdd - values[f"end_hi{index}"],
            "end_lo_error": values[f"end_lo{index}"],
        })
    return result


# Confirmation: the chosen pair with its own drivers

def confirm_sets(loads_ff, mid_ff):
    """Driver sets of the confirmation, a REF and a DUT branch each as in the benches.

    The REF branch's edge charge moves with the DUT branch's load through the shared
    gates, so every load gets its own set with an empty REF branch. Sets b and c shift
    the thresholds of the branches of the set at mid_ff, rule 6's load.
    """
    if mid_ff not in loads_ff:
        raise GaugeError(f"rule 6's load of {mid_ff:g} fF is not among the confirmation's loads")
    sets = [(f"p{index}", ((0.0, ""), (c_ff, ""))) for index, c_ff in enumerate(loads_ff)]
    sets += [("b", ((0.0, "n"), (mid_ff, "p"))), ("c", ((0.0, "p"), (mid_ff, "n")))]
    return sets


def _branch_name(set_name, slot):
    return f"{set_name}{slot}"


def confirm_deck(start, point, sizing, loads_ff, mid_ff, ramps, lib):
    """Deck and measure names of one confirmation run of a whole sizing at one point.

    ramps holds the survey's gate edges and delays at this point, which set how long the step
    guide stays on after each input edge.
    """
    phase = netlist.phase_timing(sizing)
    period = 1.0 / sizing["timing"]["f_hz"]
    measures, params, names, sets = [], [], [], []

    for set_name, branches in confirm_sets(loads_ff, mid_ff):
        rendered = []
        for slot, (c_ff, shift) in enumerate(branches):
            name = _branch_name(set_name, slot)
            rendered.append({"name": name, "c_ff": c_ff, "shift": shift})
            for kind, node in (("q", f"mq{name}"), ("qcb", f"mcb{name}")):
                finds, param = meter_measures(f"{kind}{name}", node, 2 * period, 3 * period)
                measures.extend(finds)
                params.append(param)
                names.append(f"{kind}{name}")
        sets.append({"name": set_name, "branches": rendered})

    # Sample the largest load as each input phase starts to end
    top = _branch_name(f"p{loads_ff.index(max(loads_ff))}", 1)
    edge, width = float(phase["edge"]), float(phase["width"])
    php_end = 2 * period + float(phase["php_delay"]) + edge + width
    phn_end = 2 * period + float(phase["phn_delay"]) + edge + width
    for name, at in (("end_hi", php_end), ("end_lo", phn_end)):
        measures.append(f".meas tran {name} find v(nd{top}) at={_n(at)}")
        names.append(name)

    # Guide the step from each input edge through the gate delay, the ramp and the start of settling
    inputs = [float(phase["php_delay"]), float(phase["php_delay"]) + edge + width,
              float(phase["phn_delay"]), float(phase["phn_delay"]) + edge + width]
    length = (edge + max(ramps["delays"].values()) + max(value / 0.8 for value in ramps["edges"].values())
              + GUIDE_TAIL_S)
    tstop = 3 * period * 1.001
    starts = [k * period + value for k in range(3) for value in inputs]
    guide = guide_lines(step_guide(guide_windows(starts, length, tstop), (2 * period, 3 * period, php_end, phn_end)))

    text = _environment.get_template("confirm.sp.j2").render(
        point=point, lib=lib, vddl=start["supply"]["vddl"], phase=phase,
        d=_views(sizing["devices"], start["layout"]["sd_extension_um"]), sets=sets, shift_v=_n(SHIFT_V),
        guide=guide, meter_f=_n(METER_F), options=TIMING_OPTIONS, tstep=_n(0.25e-9), tstop=_n(tstop),
        max_step=_n(GUIDED_MAX_STEP_S), measures=measures + params)
    return text, names


def confirm_figures(values, point, loads_ff, mid_ff):
    """Charge per period of each load, crowbar, phase-end error and threshold sensitivities (C/V).

    The sensitivities are raw: (charge shifted - charge nominal) / SHIFT_V, leakage included.
    """
    charges, crowbar = {}, 0.0
    for set_name, branches in confirm_sets(loads_ff, mid_ff):
        for slot, (_c_ff, shift) in enumerate(branches):
            name = _branch_name(set_name, slot)
            charges[set_name, slot] = values[f"q{name}"]
            if not shift:
                crowbar = max(crowbar, values[f"qcb{name}"])
    nominal = {c_ff: charges[f"p{index}", 1] for index, c_ff in enumerate(loads_ff)}
    reference = {c_ff: charges[f"p{index}", 0] for index, c_ff in enumerate(loads_ff)}
    mid = f"p{loads_ff.index(mid_ff)}"
    return {
        "q_period": nominal,
        "q_reference": reference,
        "crowbar": crowbar,
        "end_hi_error": point["vdd"] - values["end_hi"],
        "end_lo_error": values["end_lo"],
        "sensitivities": {
            "dut_n": (charges["c", 1] - charges[mid, 1]) / SHIFT_V,
            "dut_p": (charges["b", 1] - charges[mid, 1]) / SHIFT_V,
            "ref_n": (charges["b", 0] - charges[mid, 0]) / SHIFT_V,
            "ref_p": (charges["c", 0] - charges[mid, 0]) / SHIFT_V,
        },
    }


# Running many points

def run_points(decks, folder, jobs, stage, progress=print, explain=None, missing=None):
    """Run {key: (text, names)} in folders under folder, jobs at a time; return {key: values}.

    explain(missing names, key, run folder), if given, words the error of a measure without a value.
    With a dict as missing, a run's names without a value read NaN and missing[key] gets
    (names, run folder) instead of an error.
    """
    folder = Path(folder)
    total = len(decks)
    done = []

    def one(key):
        text, names = decks[key]
        run_folder = folder / key.replace("/", "_")
        options = [line for line in text.splitlines() if line.startswith(".options ")]
        for attempt in range(len(FALLBACK_OPTIONS) + 1):
            try:
                log = spice.run_deck(text, run_folder)
                break
            except GaugeError:
                log_path = run_folder / "run.log"
                stalled = log_path.is_file() and "Timestep too small" in log_path.read_text(errors="replace")
                if not stalled or len(options) != 1:
                    raise
                if attempt == len(FALLBACK_OPTIONS):
                    raise GaugeError(f"{stage} run at {key} stopped on a time step too small with its own "
                                     f"options and each fallback; see {log_path}") from None
                text = text.replace(options[0], f".options {FALLBACK_OPTIONS[attempt]}")
                options = [f".options {FALLBACK_OPTIONS[attempt]}"]
                progress(f"size: {stage} at {key} stopped on a time step too small; "
                         f"running again with {FALLBACK_OPTIONS[attempt]}")
        where = f"{stage} run at {key} ({run_folder})"
        def note(names_without):
            missing[key] = (names_without, run_folder)

        values = read_values(log, names, where,
                             None if explain is None else lambda names_without: explain(names_without, key, run_folder),
                             None if missing is None else note)
        done.append(key)
        progress(f"size: {stage} {len(done)}/{total} done ({key})")
        return values

    workers = max(1, min(jobs, total))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(one, key) for key in decks}
        return {key: future.result() for key, future in futures.items()}


def default_jobs():
    return max(1, len(os.sched_getaffinity(0)))
