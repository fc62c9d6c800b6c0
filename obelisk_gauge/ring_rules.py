"""Sizing rules of the ring monitor, evaluated at every point."""

from .rules import _row

RC_SHARE = 0.1                 # rule R1: R_on C_max at most a tenth of the loaded edge
SHIFT_SHARE_MIN = 0.01         # rule R2: the smallest DUT moves the period by 1 %
PIN_F_MAX_HZ = 25e6            # rule R3: the divided pin
TOGGLE_FACTOR = 1.2            # rule R4: the first divider stage toggles at 1.2 f_ref
NONLINEARITY_MAX_PCT = 2.0     # rule R5: the reading's error from the shift equation
SWING_SHARE = 0.25             # rule R6: the loaded node's edges at C_max fill at most a quarter of the period


def rc_row(r_on, c_max, edge_at_c_max):
    """R1: the mux gate's R_on C_max beside one loaded edge at C_max, {point: value} each."""
    values = {key: r_on[key] * c_max / edge_at_c_max[key] for key in r_on}
    margins = {key: RC_SHARE - value for key, value in values.items()}
    return _row("gate_rc", "R1", "mux gate R_on C_max over one loaded edge at C_max", "share",
                RC_SHARE, values, margins)


def shift_row(shift_at_c_min, period_ref):
    """R2: the period shift of the smallest DUT as a share of the free-running period."""
    values = {key: shift_at_c_min[key] / period_ref[key] for key in period_ref}
    margins = {key: value - SHIFT_SHARE_MIN for key, value in values.items()}
    return _row("shift_at_c_min", "R2", "period shift of C_min over the dummy path's period", "share",
                SHIFT_SHARE_MIN, values, margins)


def pin_row(f_ref, ratio):
    """R3: the divided pin's frequency with the dummy path, the fastest of the three."""
    values = {key: value / ratio for key, value in f_ref.items()}
    margins = {key: PIN_F_MAX_HZ - value for key, value in values.items()}
    return _row("pin_frequency", "R3", f"pin frequency with divider ratio {ratio}", "MHz",
                PIN_F_MAX_HZ * 1e-6, values, margins, scale=1e-6)


def toggle_row(point, f_ref_fast, f_toggle):
    """R4: the first divider stage follows 1.2 f_ref at the fastest point."""
    values = {point: TOGGLE_FACTOR * f_ref_fast}
    margins = {point: f_toggle - TOGGLE_FACTOR * f_ref_fast}
    return _row("divider_toggle", "R4", f"{TOGGLE_FACTOR} f_ref against the first stage's highest toggle "
               f"clock of the ladder", "MHz", round(f_toggle * 1e-6, 6), values, margins, scale=1e-6)


def nonlinearity_row(errors_pct):
    """R5: the largest reading error over the range that the shift equation gives, {point: %}."""
    margins = {key: NONLINEARITY_MAX_PCT - abs(value) for key, value in errors_pct.items()}
    values = {key: abs(value) for key, value in errors_pct.items()}
    return _row("nonlinearity", "R5", "largest |C_read - C|/C over the range from the shift equation", "%",
                NONLINEARITY_MAX_PCT, values, margins)


def swing_share(load_delay, shift_at_c_max, period_ref):
    """The loaded stage's rising and falling delay at C_max over the period at C_max."""
    return (load_delay + shift_at_c_max) / (period_ref + shift_at_c_max)


def swing_row(load_delay, shift_at_c_max, period_ref):
    """R6: the loaded node finishes each edge well inside its half period, so C_max sees a whole swing."""
    values = {key: swing_share(load_delay[key], shift_at_c_max[key], period_ref[key]) for key in period_ref}
    margins = {key: SWING_SHARE - value for key, value in values.items()}
    return _row("loaded_swing", "R6", "loaded stage's rise and fall delay at C_max over the period at C_max",
                "share", SWING_SHARE, values, margins)


def reading(c_x, shift_x, shift_dut):
    """C_DUT from the two period shifts against the dummy path."""
    return c_x * shift_dut / shift_x


def reading_errors(shift, c_x, loads):
    """{C: relative error} of the reading at each load, shift being a function of C."""
    return {c: reading(c_x, shift(c_x), shift(c)) / c - 1.0 for c in loads}
