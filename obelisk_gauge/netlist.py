"""Netlist and bench writer."""

from pathlib import Path

import jinja2

from . import design, kit
from .errors import GaugeError

PORTS = ("VDD_REF", "VDD_DUT", "VDDH", "VDDL", "VSS", "PHP_L", "PHN_L", "DUT", "REF")
PHASE_PATHS = (
    {"phase": "PHP_L", "tag": "SP", "tap": "OUTB", "gate": "GP"},
    {"phase": "PHN_L", "tag": "SN", "tap": "OUT", "gate": "GN"},
)
OFFSET_CAPS_FF = (0, 5, 10)
LINEARITY_CAPS_FF = (10, 20, 50, 100, 200)
CHARGE_CAPS_FF = (20, 200)
MISMATCH_CAP_FF = 50
DEFAULT_SIZING = "build/design/cbcm_pair.json"
# Delay of every gate of the phase model; the gap delay line makes up the rest of t_nov
GATE_DELAY_S = 0.1e-9
LEAD_FF = 1.7
# Integrate with Gear at a fine step
# Trapezoidal runs, with and without trtol=1, stalled or stopped on some cell transients,
# and Gear at 0.2 ns read 0.025 fF low at 10 fF. Gear at the sizing file's 0.05 ns finished
# every deck tried and is the reference the others were judged by.
SIM_OPTIONS = "reltol=1e-4 abstol=1e-15 method=gear"

_environment = jinja2.Environment(
    loader=jinja2.PackageLoader("obelisk_gauge", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
_environment.globals["models"] = kit.corner_models


def _number(value):
    return f"{value:.6g}"


def device_views(sizing):
    """Device sizes with the junction geometry of the layout generator."""
    extension = sizing["layout"]["sd_extension_um"]
    views = {}
    for role, device in sizing["devices"].items():
        w = device["w_um"]
        views[role] = {
            "model": device["model"],
            "w_um": _number(w),
            "l_um": _number(device["l_um"]),
            # Write areas in um2 and perimeters in um; the models scale by 1e-6
            "ad": _number(w * extension),
            "pd": _number(2 * (w + extension)),
        }
    return views


def phase_timing(sizing):
    """Pulse-source timing of PHP_L and PHN_L, gaps measured at mid-swing."""
    timing = sizing["timing"]
    period = 1.0 / timing["f_hz"]
    gap = timing["t_nov_ns"] * 1e-9
    edge = timing["t_input_edge_ns"] * 1e-9
    return {
        "period": _number(period),
        "edge": _number(edge),
        "width": _number(period / 2 - gap - edge),
        "php_delay": _number(gap / 2 - edge / 2),
        "phn_delay": _number(period / 2 + gap / 2 - edge / 2),
    }


def widest_gap_ns(f_hz):
    """The widest gap that the phase model makes, just below a quarter period.

    Its delay line, an XSPICE buffer, swallows a pulse shorter than its own delay, so the gap's
    delay must stay below the time each phase is high, half a period less the gap. At 5 MHz
    a gap of 50.5 ns made the phases overlap.
    """
    return (0.5e9 / f_hz + GATE_DELAY_S * 1e9) / 2


def _check_gap(timing):
    """Gap and gate delay in whole ps; refuse a gap that leaves the delay line nothing or swallows a phase."""
    gap_ps, gate_ps = round(timing["t_nov_ns"] * 1e3), round(GATE_DELAY_S * 1e12)
    if gap_ps <= gate_ps:
        raise GaugeError(f"t_nov of {timing['t_nov_ns']} ns leaves no gap delay after the "
                         f"{gate_ps} ps gate of the phase model")
    if timing["t_nov_ns"] >= widest_gap_ns(timing["f_hz"]):
        raise GaugeError(f"t_nov of {timing['t_nov_ns']} ns at {timing['f_hz'] / 1e6:g} MHz is not below "
                         f"{widest_gap_ns(timing['f_hz']):g} ns, and the phase model's delay line would swallow the "
                         "phase it delays")
    return gap_ps, gate_ps


def phase_model(timing):
    """XSPICE pattern generator settings, crossing mid-swing at the phase_timing edges."""
    period = 1.0 / timing["f_hz"]
    gap = timing["t_nov_ns"] * 1e-9
    edge = timing["t_input_edge_ns"] * 1e-9
    _check_gap(timing)

    # Place the clock so that PHP_L falls through mid-swing at T/2 - t_nov/2
    # The clock buffer and the latch gate each add a gate delay. d_osc of ngspice 45 ignores
    # its own rise_delay and fall_delay, so init_phase alone places the clock edge.
    clock_rise = period / 2 - gap / 2 - edge / 2 - 2 * GATE_DELAY_S
    return {
        "f_hz": f"{timing['f_hz']:.10g}",
        "init_phase_deg": f"{360.0 * (0.5 - clock_rise / period):.10g}",
        "gate": f"{GATE_DELAY_S:.10g}",
        "gap_delay": f"{gap - GATE_DELAY_S:.10g}",
        "edge": f"{edge:.10g}",
    }


def render_phases(timing):
    """The phase model alone, for decks built outside the templates."""
    return str(_environment.get_template("phases.j2").module.model(phase_model(timing)))


def verilog_timing(timing):
    """Integer picosecond delays of the Verilog twin, and the figures its testbench expects."""
    gap_ps, gate_ps = _check_gap(timing)
    period_ps = round(1e12 / timing["f_hz"])
    edge_ps = timing["t_input_edge_ns"] * 1e3

    # Match the XSPICE model: PHP falls (digital) 2 gates after the clock rises
    first_rise_ps = round(period_ps / 2 - gap_ps / 2 - edge_ps / 2 - 2 * gate_ps)
    return {
        "PHASE_CLOCK_HIGH_PS": period_ps // 2,
        "PHASE_CLOCK_LOW_PS": period_ps - period_ps // 2,
        "PHASE_CLOCK_FIRST_RISE_PS": first_rise_ps,
        "PHASE_GATE_PS": gate_ps,
        "PHASE_GAP_DELAY_PS": gap_ps - gate_ps,
        "SIZING_PERIOD_PS": period_ps,
        "SIZING_GAP_PS": gap_ps,
    }


def render_verilog_timing(sizing, source=DEFAULT_SIZING):
    lines = ["// Phase timing of the cbcm_pair tester pattern",
             f"// Generated by obelisk-gauge netlist from {source}; edit the sizing, not this file."]
    lines += [f"`define {name} {value}" for name, value in verilog_timing(sizing["timing"]).items()]
    return "\n".join(lines) + "\n"


def render_cell(sizing, source=DEFAULT_SIZING):
    template = _environment.get_template("cbcm_pair.spice.j2")
    return template.render(source=source, ports=PORTS, d=device_views(sizing), paths=PHASE_PATHS)


def measure_window(sizing):
    """Start and stop of the averaging window, in whole periods after the skipped ones."""
    bench = sizing["bench"]
    period = 1.0 / sizing["timing"]["f_hz"]
    start = bench["skip_periods"] * period
    return start, start + bench["measure_periods"] * period


def _render_bench(template_name, sizing, source, standalone, **extra):
    """A bench deck at the sizing file's timing; extra adds template values or replaces the window."""
    bench = sizing["bench"]
    start, stop = measure_window(sizing)
    values = dict(
        source=source, standalone=standalone, phase=phase_model(sizing["timing"]), options=SIM_OPTIONS,
        step=_number(bench["max_step_ns"] * 1e-9 / 4), max_step=_number(bench["max_step_ns"] * 1e-9),
        start=_number(start), stop=_number(stop))
    values.update(extra)
    return _environment.get_template(template_name).render(**values)


def _gate_delays(sizing):
    """{point: gate delays in seconds} of the sizing file's predictions."""
    delays = {}
    for key, entry in design.predictions(sizing).items():
        try:
            delays[key] = {edge: entry["gate_delays_ns"][edge] * 1e-9
                           for edge in ("gp_fall", "gp_rise", "gn_rise", "gn_fall")}
        except (KeyError, TypeError):
            raise GaugeError(f"sizing file: predictions {key} lack a gate delay") from None
    return delays


def charge_windows(sizing):
    """Charge phase of each measured period, bounded inside the gate gaps around it.

    PHP_L high turns the PMOS on. The input gaps have their middles at whole and half
    periods, and each bound adds the drivers' delay to the middle of the gate gap, centred
    over the sizing file's points. A bound must fall between the two mid-swing gate edges
    of the gap at every point.
    """
    period = 1.0 / sizing["timing"]["f_hz"]
    half_gap = sizing["timing"]["t_nov_ns"] * 0.5e-9
    delays = _gate_delays(sizing)

    # Centre each bound over the points
    bounds = {}
    for bound, (off, on) in (("opens", ("gn_fall", "gp_fall")), ("closes", ("gp_rise", "gn_rise"))):
        middles = [(delay[off] + delay[on]) / 2 for delay in delays.values()]
        bounds[bound] = (min(middles) + max(middles)) / 2
        for key, delay in delays.items():
            if not -half_gap + delay[off] < bounds[bound] < half_gap + delay[on]:
                raise GaugeError(f"the charge window's bound {bounds[bound] * 1e9:.3f} ns after the input gap's "
                                 f"middle falls outside the gate gap at {key}")

    start, stop = measure_window(sizing)
    first = sizing["bench"]["skip_periods"]
    windows = [((first + k) * period + bounds["opens"], (first + k + 0.5) * period + bounds["closes"])
               for k in range(sizing["bench"]["measure_periods"])]
    if windows[0][0] <= start or windows[-1][1] >= stop:
        raise GaugeError("the charge windows do not fit inside the measured periods")
    return windows


def render_charge(sizing, source=DEFAULT_SIZING, standalone=None):
    """Charge bench: the DUT charge of each measured period's charge phase."""
    windows = [(_number(start), _number(stop)) for start, stop in charge_windows(sizing)]
    return _render_bench("charge.sp.j2", sizing, source, standalone, caps=CHARGE_CAPS_FF, windows=windows)


def render_offset(sizing, source=DEFAULT_SIZING, standalone=None):
    """Offset bench; standalone adds models, cells and corner for own runs."""
    return _render_bench("offset.sp.j2", sizing, source, standalone, caps=OFFSET_CAPS_FF, lead_ff=LEAD_FF)


def bench_caps(caps):
    """DUT capacitances of a bench as whole fF, which also name its pairs and measures."""
    whole = []
    for c in caps:
        if isinstance(c, bool) or not isinstance(c, (int, float)) or not c > 0 or c != round(c):
            raise GaugeError(f"bench capacitance {c!r} is not a whole number of fF above zero")
        whole.append(int(round(c)))
    if len(set(whole)) != len(whole):
        raise GaugeError(f"bench capacitances {whole} repeat a value")
    return tuple(whole)


def render_linearity(sizing, source=DEFAULT_SIZING, standalone=None, caps=LINEARITY_CAPS_FF):
    """Linearity bench, the offset bench's timing with one pair for each of caps in fF."""
    return render_pairs(sizing, [(c, c) for c in bench_caps(caps)], source, standalone)


def render_pairs(sizing, pairs, source=DEFAULT_SIZING, standalone=None):
    """The linearity deck with one pair for each (tag, C in fF) of pairs; a C of 0 leaves DUT bare."""
    return _render_bench("linearity.sp.j2", sizing, source, standalone, pairs=pairs)


def render_mismatch(sizing, source=DEFAULT_SIZING, standalone=None):
    """Mismatch bench, one pair at 50 fF with the offset bench's timing."""
    return _render_bench("mismatch.sp.j2", sizing, source, standalone, c=MISMATCH_CAP_FF)


def render_bare(sizing, source=DEFAULT_SIZING, standalone=None):
    """One pair without a DUT at the offset bench's timing, for the model's effective loads."""
    return _render_bench("bare_pair.sp.j2", sizing, source, standalone)


def write_all(sizing_path, out_dir):
    """Write the cell netlist, the signoff benches and the Verilog phase timing under out_dir."""
    sizing = design.load(sizing_path)
    out_dir = Path(out_dir)
    written = []
    for relative, text in (
        ("netlist/cbcm_pair.spice", render_cell(sizing, str(sizing_path))),
        ("benches/offset.sp", render_offset(sizing, str(sizing_path))),
        ("benches/linearity.sp", render_linearity(sizing, str(sizing_path))),
        ("benches/charge.sp", render_charge(sizing, str(sizing_path))),
        ("benches/mismatch.sp", render_mismatch(sizing, str(sizing_path))),
        ("verilog/phase_timing.vh", render_verilog_timing(sizing, str(sizing_path))),
    ):
        path = out_dir / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
