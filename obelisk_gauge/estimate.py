"""Capacitance from branch supply currents."""

import math

from .errors import GaugeError


def _check(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GaugeError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise GaugeError(f"{name} must be positive, not {value!r}")
    return float(value)


def raw_capacitance(i_dut, vdd, f):
    """DUT branch alone, I_DUT/(Vdd f), in farads."""
    i_dut = _check("I_DUT", i_dut)
    return i_dut / (_check("Vdd", vdd) * _check("f", f))


def calibrated_capacitance(i_ref, i_dut, vdd, f):
    """Calibrated reading (I_DUT - I_ref)/(Vdd f), in farads."""
    i_ref = _check("I_ref", i_ref)
    i_dut = _check("I_DUT", i_dut)
    return (i_dut - i_ref) / (_check("Vdd", vdd) * _check("f", f))


LEAD_PAIR = "lead"


def offset_figures(pairs, vdd, f):
    """Figures of the offset bench, in fF.

    pairs maps the bench capacitance in fF (0, 5 and 10) to (I_ref, I_DUT),
    and LEAD_PAIR, if present, to the 10 fF pair with equal leads on DUT and REF.
    """
    for c_ff in (0, 5, 10):
        if c_ff not in pairs:
            raise GaugeError(f"offset bench: no currents for the {c_ff} fF pair")

    def reading(c_ff):
        i_ref, i_dut = pairs[c_ff]
        return calibrated_capacitance(i_ref, i_dut, vdd, f) * 1e15

    figures = {
        "zero_raw": raw_capacitance(pairs[0][1], vdd, f) * 1e15,
        "zero_cal": reading(0),
        "err_10f": reading(10) - 10.0,
        "err_5f": reading(5) - 5.0,
    }

    # Equal leads on DUT and REF must cancel against the bare 10 fF pair
    if LEAD_PAIR in pairs:
        figures["lead_gap"] = reading(LEAD_PAIR) - reading(10)
    return figures


CAL_RANGE_FF = (20.0, 200.0)


def fit_residual(points):
    """Largest distance of (C, reading) points from their least-squares line, in their unit."""
    if len(points) < 3:
        raise GaugeError(f"a straight-line fit needs three points or more, not {len(points)}")
    xs = [_check("C", c, positive=False) for c, _ in points]
    ys = [_check("reading", y, positive=False) for _, y in points]
    n = len(xs)
    mean_x, mean_y = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise GaugeError("a straight-line fit needs two different values of C")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return max(abs(y - (mean_y + slope * (x - mean_x))) for x, y in zip(xs, ys))


def predicted_current(prediction, c_ff, f):
    """DUT branch current that the sizing file predicts at c_ff, in amperes.

    The edge charge is interpolated in C between the loads that the tool ran.
    """
    loads = sorted((float(key), value) for key, value in prediction["q_e_fC"].items())
    if not loads[0][0] <= c_ff <= loads[-1][0]:
        raise GaugeError(f"{c_ff:g} fF is outside the predicted loads {loads[0][0]:g} to {loads[-1][0]:g} fF")
    for (c_low, q_low), (c_high, q_high) in zip(loads, loads[1:]):
        if c_low <= c_ff <= c_high:
            q_e = q_low + (q_high - q_low) * (c_ff - c_low) / (c_high - c_low)
            break
    load = prediction["c_l_fF"] + prediction["c_wire_fF"] + c_ff
    return (load * prediction["vdd"] + q_e) * 1e-15 * f


def linearity_figures(pairs, vdd, f, prediction):
    """Figures of the linearity bench: pairs maps C in fF to (I_ref, I_DUT)."""
    if len(pairs) < 3:
        raise GaugeError(f"linearity bench: {len(pairs)} pairs, not enough for a fit")
    readings = {c: calibrated_capacitance(i_ref, i_dut, vdd, f) * 1e15 for c, (i_ref, i_dut) in pairs.items()}
    low, high = CAL_RANGE_FF
    in_range = [c for c in readings if low <= c <= high]
    if not in_range:
        raise GaugeError(f"linearity bench: no pair between {low:g} and {high:g} fF")
    cal_err = max(abs(readings[c] - c) / c for c in in_range) * 100
    current_gap = max(abs(predicted_current(prediction, c, f) - pairs[c][1]) / pairs[c][1] for c in pairs) * 100
    c_eff = prediction["c_eff_fF"]
    loads = [raw_capacitance(i_ref, vdd, f) * 1e15 for i_ref, _ in pairs.values()]
    cl_gap = max(abs(c_eff - load) / load for load in loads) * 100
    return {
        "cal_err_pct": cal_err,
        "fit_residual": fit_residual(sorted(readings.items())),
        "current_gap_pct": current_gap,
        "cl_gap_pct": cl_gap,
    }
