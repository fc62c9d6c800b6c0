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
