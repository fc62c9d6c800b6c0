"""Sizing rules of the plan, evaluated at every point."""

import math

from .errors import GaugeError

SETTLE_SHARE = 1e-3            # rule 2: within 0.1 % of Vdd
CROWBAR_SHARE = 0.01           # rule 3: under 1 % of C_min Vdd
C_EFF_MAX_F = 2e-15            # rule 4: the zero-DUT limit
C_EFF_SHARE_OF_MIN = 0.2       # rule 4: a fifth of C_min
C_EFF_AIM_F = 1.6e-15
MISMATCH_LOAD_FACTOR = 5       # rule 6: the reading is judged at 5 C_min
MISMATCH_SHARE = 0.03          # rule 6: three sigma within 3 % of that reading
INJECTION_SHARE = 0.01         # finding 5: a third of the 3 % calibrated-error limit
TESTER_RESOLUTION_A = 0.1e-9   # rule 5 floor: a tester resolves each current to a fraction of a nA
RESOLUTION_SHARE = 0.01        # rule 5 floor: both currents' resolution is at most 1 % of C_min's reading
SETTLE_EQUATION_FACTOR = 1.6   # step settling measured at 1.0 to 1.6 times ln(1000) R_on C
C_EFF_TIE_F = 0.001e-15        # rule 5 choice: C_eff this close counts as equal
FULL_EDGE = 1 / 0.8            # a straight ramp's length over its 10-90 % time


def _judged(values):
    if not values:
        raise GaugeError("no points to judge")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise GaugeError(f"no figure to judge at {key}: {value!r}")


def worst(margins):
    """Return (key, margin) of the least margin in {key: margin}."""
    _judged(margins)
    key = min(margins, key=lambda name: margins[name])
    return key, margins[key]


def greatest(values):
    """Return (key, value) of the greatest value in {key: value}."""
    _judged(values)
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def _row(name, rule, about, unit, limit, values, margins, scale=1.0):
    point, margin = worst(margins)
    return {
        "name": name,
        "rule": rule,
        "about": about,
        "unit": unit,
        "limit": limit,
        "worst": round(values[point] * scale, 6),
        "margin": round(margin * scale, 6),
        "point": point,
        "met": margin >= 0,
    }


# Timing at the gates

def full_edges(edges):
    return {edge: value * FULL_EDGE for edge, value in edges.items()}


def gate_gaps(t_nov, delays):
    """Mid-swing gaps at the gates: PMOS off to NMOS on, and NMOS off to PMOS on."""
    return {
        "p_off_n_on": t_nov + delays["gn_rise"] - delays["gp_rise"],
        "n_off_p_on": t_nov + delays["gp_fall"] - delays["gn_fall"],
    }


def gap_needed(edges):
    """Gaps at which the turning-off ramp ends as the turning-on ramp starts."""
    full = full_edges(edges)
    return {
        "p_off_n_on": (full["gp_rise"] + full["gn_rise"]) / 2,
        "n_off_p_on": (full["gn_fall"] + full["gp_fall"]) / 2,
    }


def conduction_windows(f_hz, t_nov, edges, delays):
    """Time each device has to settle the node, from its turn-on mid-swing, less half of each ramp."""
    half = 0.5 / f_hz
    full = full_edges(edges)
    return {
        "rise": half - t_nov + delays["gp_rise"] - delays["gp_fall"] - (full["gp_rise"] + full["gp_fall"]) / 2,
        "fall": half - t_nov + delays["gn_fall"] - delays["gn_rise"] - (full["gn_fall"] + full["gn_rise"]) / 2,
    }


def choose_t_nov(points, t_input_edge, step):
    """Gap on the step grid strictly above what the ramps need at every point (rule 3).

    A need exactly on a step goes to the next step.

    points: {key: {"edges": {...}, "delays": {...}}} in seconds.
    """
    need = t_input_edge
    for data in points.values():
        needed = gap_needed(data["edges"])
        skew = gate_gaps(0.0, data["delays"])
        for side in needed:
            need = max(need, needed[side] - skew[side])
    # Keep the gap above the input edge
    return (math.floor(need / step + 1e-9) + 1) * step


def highest_frequency(points, t_nov):
    """Return ({key: f_max}) where settling from a step fits the conduction window (rules 2 and 5)."""
    result = {}
    for key, data in points.items():
        windows = conduction_windows(math.inf, t_nov, data["edges"], data["delays"])
        # Window at infinite f is negative; the half period must cover the rest
        need = max(data["settle_rise"] - windows["rise"], data["settle_fall"] - windows["fall"])
        if not need > 0:
            raise GaugeError(f"rules 2 and 5: the time a half period needs at {key} is {need!r} s, not positive")
        result[key] = 0.5 / need
    return result


def frequency_step(lowest, coarsest):
    """Grid step of f: half the decade of the lowest f_max, never coarser than coarsest.

    The steps leave the same room below f_max at 5 to 10 MHz as the 0.5 MHz grid, which the
    confirmation runs with the pair's own drivers need; a finer grid failed them on phase-end
    settling.
    """
    if not lowest > 0:
        return coarsest
    return min(coarsest, 10.0 ** math.floor(math.log10(lowest)) / 2)


def frequency_floor(c_min, vdd):
    """Lowest f at which the resolution of the two currents is RESOLUTION_SHARE of the reading at C_min (rule 5).

    The reading is a difference, so the two currents' resolutions add.
    """
    if not (c_min > 0 and vdd > 0):
        raise GaugeError(f"rule 5: no frequency floor for C_min {c_min!r} F at {vdd!r} V")
    return 2 * TESTER_RESOLUTION_A / (RESOLUTION_SHARE * c_min * vdd)


def settle_estimate(r_on, c_node):
    """Settling time of a step to 0.1 % by the settling equation ln(1000) R_on C, in seconds (rule 2).

    Measured step settling runs up to SETTLE_EQUATION_FACTOR times longer, because R_on grows as the
    device leaves its linear region. Pruning uses this lower figure, so that no pair that might
    settle is dropped, and windows use the upper one.
    """
    return math.log(1000) * r_on * c_node


def branch_pairs(ladder, c_min, c_max, wiring, floors):
    """Branch pairs that the range allows, least static load first.

    ladder: {key: {"vdd": V, "n": [(w_um, c_l, r_on)], "p": [...]}} from the devices stage, widths in
    the same order at every point. wiring(w_n, w_p) gives the wiring allowance in farads, and floors
    {key: Hz} the lowest f at each point. A pair is kept when its static load meets rule 4 and the
    settling equation fits C_max into half a period at the floor, at every point. Returns [{"n": i, "p": j, "static": worst load, "settle": worst equation time}] and,
    when none is kept, the failure of the pair that came nearest.
    """
    limit = min(C_EFF_MAX_F, C_EFF_SHARE_OF_MIN * c_min)
    keys = list(ladder)
    if not keys:
        raise GaugeError("rule 1: the devices stage has no points")
    count = {side: len(ladder[keys[0]][side]) for side in ("n", "p")}
    kept, light, settling = [], [], []
    for i in range(count["n"]):
        for j in range(count["p"]):
            if ladder[keys[0]]["p"][j][0] < ladder[keys[0]]["n"][i][0]:
                continue
            static, settle, share = {}, {}, {}
            for key in keys:
                w_n, c_n, r_n = ladder[key]["n"][i]
                w_p, c_p, r_p = ladder[key]["p"][j]
                static[key] = c_n + c_p + wiring(w_n, w_p)
                settle[key] = settle_estimate(max(r_n, r_p), c_max + c_n + c_p)
                share[key] = settle[key] * 2 * floors[key]
            load_key, load = greatest(static)
            settle_key, slowest = greatest(settle)
            pair = {"n": i, "p": j, "static": load, "static_point": load_key, "settle": slowest,
                    "settle_point": settle_key, "share": max(share.values()),
                    "widths": (ladder[keys[0]]["n"][i][0], ladder[keys[0]]["p"][j][0])}
            if load < limit:
                light.append(pair)
            if pair["share"] < 1:
                settling.append(pair)
            if load < limit and pair["share"] < 1:
                kept.append(pair)
    kept.sort(key=lambda pair: (pair["static"], pair["n"], pair["p"]))
    if kept:
        return kept, None

    # Say which rule stops the nearest pairs
    reasons = []
    if light:
        pair = min(light, key=lambda pair: pair["share"])
        reasons.append(f"rule 5 (frequency_floor): the fastest pair under rule 4's limit (N {pair['widths'][0]} um, "
                       f"P {pair['widths'][1]} um) settles C_max in {pair['settle'] * 1e9:.4g} ns at "
                       f"{pair['settle_point']} by the settling equation, {pair['share']:.3g} times half a period "
                       f"at the floor")
    if settling or not light:
        pair = min(settling or [], key=lambda pair: pair["static"], default=None)
        if pair is None:
            pair = min((candidate for candidate in _all_pairs(ladder, keys, count, wiring)), key=lambda p: p[0])[1]
        reasons.append(f"rule 4 (effective_load): the static load of the lightest pair "
                       f"{'that settles ' if settling else ''}(N {pair['widths'][0]} um, P {pair['widths'][1]} um) "
                       f"reaches {pair['static'] * 1e15:.4g} fF at {pair['static_point']}, over {limit * 1e15:g} fF")
    return kept, "; and ".join(reasons)


def _all_pairs(ladder, keys, count, wiring):
    """(worst static load, pair) of every pair, for the message when none meets rule 4."""
    for i in range(count["n"]):
        for j in range(count["p"]):
            static = {key: ladder[key]["n"][i][1] + ladder[key]["p"][j][1]
                      + wiring(ladder[key]["n"][i][0], ladder[key]["p"][j][0]) for key in keys}
            load_key, load = greatest(static)
            yield load, {"static": load, "static_point": load_key,
                         "widths": (ladder[keys[0]]["n"][i][0], ladder[keys[0]]["p"][j][0])}


def choose_frequency(f_max, step):
    point, lowest = worst(f_max)
    f = math.floor(lowest / step + 1e-9) * step

    # Step down where rounding put f above the highest
    if f > lowest:
        f -= step
    if f <= 0:
        raise GaugeError(f"rule 5 (frequency): no frequency on the {step:g} Hz grid settles at {point}; "
                         f"the highest is {lowest:g} Hz")
    return f


# The rows

def settling_row(points, f_hz, t_nov):
    """Rule 2: settling from a step within the conduction window, and the node at phase end."""
    values, margins = {}, {}
    for key, data in points.items():
        windows = conduction_windows(f_hz, t_nov, data["edges"], data["delays"])
        slack = {"rise": windows["rise"] - data["settle_rise"], "fall": windows["fall"] - data["settle_fall"]}
        side = min(slack, key=slack.get)
        values[key] = data[f"settle_{side}"]
        margins[key] = slack[side]
    return _row("settling", 2, "step settling to 0.1 % of Vdd at C_max, against the conduction window",
                "ns", "conduction window", values, margins, 1e9)


def settled_row(points):
    """Rule 2 in place: the C_max node at the end of each phase, from the timing run."""
    values, margins = {}, {}
    for key, data in points.items():
        error = max(data["end_hi_error"], data["end_lo_error"])
        values[key] = error / data["vdd"]
        margins[key] = SETTLE_SHARE - error / data["vdd"]
    return _row("settled_at_phase_end", 2, "C_max node's distance from its rail at the end of each phase, "
                "share of Vdd", "%", SETTLE_SHARE * 100, values, margins, 100)


def gate_gap_row(points, t_nov):
    """Rule 3: gate gaps clear of both ramps."""
    values, margins = {}, {}
    for key, data in points.items():
        gaps, needed = gate_gaps(t_nov, data["delays"]), gap_needed(data["edges"])
        side = min(gaps, key=lambda name: gaps[name] - needed[name])
        values[key] = gaps[side]
        margins[key] = gaps[side] - needed[side]
    return _row("gate_gap", 3, "mid-swing gap at the branch gates, against the two half ramps", "ns",
                "half ramps", values, margins, 1e9)


def crowbar_row(points, c_min):
    """Rule 3: charge while both devices conduct, under 1 % of C_min Vdd."""
    values = {key: data["crowbar"] / (c_min * data["vdd"]) for key, data in points.items()}
    margins = {key: CROWBAR_SHARE - value for key, value in values.items()}
    return _row("crowbar", 3, "charge a period through both devices at once, share of C_min Vdd", "%",
                CROWBAR_SHARE * 100, values, margins, 100)


def effective_load_row(points, c_min):
    """Rule 4: C_eff, wiring included, under 2 fF and a fifth of C_min."""
    limit = min(C_EFF_MAX_F, C_EFF_SHARE_OF_MIN * c_min)
    values = {key: data["c_eff"] for key, data in points.items()}
    margins = {key: limit - value for key, value in values.items()}
    return _row("effective_load", 4, f"C_eff with wiring; aim {C_EFF_AIM_F * 1e15:g} fF", "fF",
                round(limit * 1e15, 6), values, margins, 1e15)


def static_load_row(points, c_wire, c_min, c_leak):
    """Rule 4 before the timing runs: device, wiring and leakage load, without edge charge.

    c_leak holds the leakage term at each point, in farads.
    """
    return effective_load_row({key: {"c_eff": data["c_l"] + c_wire + c_leak[key]} for key, data in points.items()},
                              c_min)


def frequency_row(f_max, f_hz):
    """Rule 5: the chosen f against the highest that settles everywhere."""
    margins = {key: value - f_hz for key, value in f_max.items()}
    return _row("frequency", 5, "highest f that meets settling and crowbar, against the chosen f", "MHz",
                round(f_hz * 1e-6, 6), dict(f_max), margins, 1e-6)


def floor_row(f_hz, points, c_min):
    """Rule 5: the chosen f at or above the floor where the tester's resolution is 1 % of C_min's reading."""
    values = {key: f_hz for key in points}
    margins = {key: f_hz - frequency_floor(c_min, data["vdd"]) for key, data in points.items()}
    return _row("frequency_floor", 5, f"chosen f against the floor where {TESTER_RESOLUTION_A * 1e9:g} nA is "
                f"{RESOLUTION_SHARE * 100:g} % of the reading at C_min, for each current", "MHz",
                "floor", values, margins, 1e-6)


def mismatch_load(c_min):
    """Rule 6's load and its three-sigma limit, in farads: 5 C_min and 3 % of it."""
    if not c_min > 0:
        raise GaugeError(f"rule 6: no mismatch load for C_min {c_min!r} F")
    load = MISMATCH_LOAD_FACTOR * c_min
    return load, MISMATCH_SHARE * load


def mismatch_row(points, c_min, part="the kit's threshold mismatch"):
    """Rule 6: three sigma of the reading at 5 C_min, within 3 % of it."""
    load, limit = mismatch_load(c_min)
    values = {key: 3 * data["sigma"] for key, data in points.items()}
    margins = {key: limit - value for key, value in values.items()}
    row = _row("mismatch", 6, f"three sigma of the reading at {load * 1e15:g} fF (5 C_min) from {part}", "fF",
               round(limit * 1e15, 6), values, margins, 1e15)
    row["at_fF"] = round(load * 1e15, 6)
    return row


def injection_row(points):
    """Finding 5: edge charge that moves with the load, as a share of C."""
    values = {key: data["injection"] for key, data in points.items()}
    margins = {key: INJECTION_SHARE - value for key, value in values.items()}
    return _row("injection", "finding 5", "largest |Q_e(C) - Q_e(0)| / (C Vdd) at C_min and C_max", "%",
                INJECTION_SHARE * 100, values, margins, 100)


# Branch leakage: the off device leaks while the other one holds the node at its rail

def exposures(f_hz, t_nov, delays):
    """Time a period that each branch device leaks with the full supply across it, in seconds.

    The NMOS leaks while the PMOS conducts, and the PMOS while the NMOS conducts, each from its
    turn-on to its turn-off at mid-swing. Leakage while both are off only moves the floating node,
    which the next phase restores, so it draws no supply charge.
    """
    if not (f_hz > 0 and t_nov >= 0):
        raise GaugeError(f"no leakage exposure at f {f_hz!r} Hz and gap {t_nov!r} s")
    half = 0.5 / f_hz
    return {
        "n": half - t_nov + delays["gp_rise"] - delays["gp_fall"],
        "p": half - t_nov + delays["gn_fall"] - delays["gn_rise"],
    }


def leakage_charge(leak, exposure):
    """Supply charge a period from both off devices of one branch, in coulombs."""
    return leak["n"]["i_off"] * exposure["n"] + leak["p"]["i_off"] * exposure["p"]


def leakage_sensitivities(leak, exposure):
    """Charge a period per volt of gate offset, from each device's leakage slope (C/V)."""
    return {f"{branch}_{side}": leak[side]["slope"] * exposure[side]
            for branch in ("dut", "ref") for side in ("n", "p")}


def with_leakage(raw, leak, exposure, shift_v):
    """Sensitivities of a confirmation run with the leakage of its large shift replaced by the slope.

    raw holds (charge shifted - charge nominal) / shift_v of each device. A threshold shift of
    shift_v moves subthreshold leakage by a large factor, so the leakage part of raw is the change
    of the off current over the shift, which is taken out, and the small-signal slope goes in.
    """
    result = {}
    for name, value in raw.items():
        side = name.split("_")[1]
        dynamic = value - leak[side]["shift"] * exposure[side] / shift_v
        result[name] = dynamic + leak[side]["slope"] * exposure[side]
    return result


def sigma_reading(sensitivities, sigmas, vdd):
    """Sigma of the reading from charge sensitivities (C/V) and threshold sigmas (V) of each device."""
    total = sum((sensitivities[name] * sigmas[name]) ** 2 for name in sensitivities)
    return math.sqrt(total) / vdd


def first_failure(rows):
    for row in rows:
        if not row["met"]:
            return row
    return None
