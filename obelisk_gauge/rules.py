"""Sizing rules of the plan, evaluated at every point."""

import math

from .errors import GaugeError

SETTLE_SHARE = 1e-3            # rule 2: within 0.1 % of Vdd
CROWBAR_SHARE = 0.01           # rule 3: under 1 % of C_min Vdd
C_EFF_MAX_F = 2e-15            # rule 4: the zero-DUT limit
C_EFF_SHARE_OF_MIN = 0.2       # rule 4: a fifth of C_min
C_EFF_AIM_F = 1.6e-15
MISMATCH_3SIGMA_MAX_F = 1.5e-15  # rule 6, at 50 fF
INJECTION_SHARE = 0.01         # finding 5: a third of the 3 % calibrated-error limit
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


def static_load_row(points, c_wire, c_min):
    """Rule 4 before the timing runs: device and wiring load alone, without edge charge."""
    return effective_load_row({key: {"c_eff": data["c_l"] + c_wire} for key, data in points.items()}, c_min)


def frequency_row(f_max, f_hz):
    """Rule 5: the chosen f against the highest that settles everywhere."""
    margins = {key: value - f_hz for key, value in f_max.items()}
    return _row("frequency", 5, "highest f that meets settling and crowbar, against the chosen f", "MHz",
                round(f_hz * 1e-6, 6), dict(f_max), margins, 1e-6)


def mismatch_row(points):
    """Rule 6: three sigma of the reading at 50 fF."""
    values = {key: 3 * data["sigma"] for key, data in points.items()}
    margins = {key: MISMATCH_3SIGMA_MAX_F - value for key, value in values.items()}
    return _row("mismatch", 6, "three sigma of the reading at 50 fF from the kit's threshold mismatch", "fF",
                MISMATCH_3SIGMA_MAX_F * 1e15, values, margins, 1e15)


def injection_row(points):
    """Finding 5: edge charge that moves with the load, as a share of C."""
    values = {key: data["injection"] for key, data in points.items()}
    margins = {key: INJECTION_SHARE - value for key, value in values.items()}
    return _row("injection", "finding 5", "largest |Q_e(C) - Q_e(0)| / (C Vdd) at C_min and C_max", "%",
                INJECTION_SHARE * 100, values, margins, 100)


def sigma_reading(sensitivities, sigmas, vdd):
    """Sigma of the reading from charge sensitivities (C/V) and threshold sigmas (V) of each device."""
    total = sum((sensitivities[name] * sigmas[name]) ** 2 for name in sensitivities)
    return math.sqrt(total) / vdd


def first_failure(rows):
    for row in rows:
        if not row["met"]:
            return row
    return None
