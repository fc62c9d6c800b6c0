"""Netlist and bench writer."""

from pathlib import Path

import jinja2

from . import design

PORTS = ("VDD_REF", "VDD_DUT", "VDDH", "VDDL", "VSS", "PHP_L", "PHN_L", "DUT", "REF")
PHASE_PATHS = (
    {"phase": "PHP_L", "tag": "SP", "tap": "OUTB", "gate": "GP"},
    {"phase": "PHN_L", "tag": "SN", "tap": "OUT", "gate": "GN"},
)
OFFSET_CAPS_FF = (0, 5, 10)
LINEARITY_CAPS_FF = (10, 20, 50, 100, 200)
DEFAULT_SIZING = "build/design/cbcm_pair.json"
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
    bench = sizing["bench"]
    start, stop = measure_window(sizing)
    template = _environment.get_template(template_name)
    return template.render(
        source=source, standalone=standalone, phase=phase_timing(sizing), options=SIM_OPTIONS,
        step=_number(bench["max_step_ns"] * 1e-9 / 4), max_step=_number(bench["max_step_ns"] * 1e-9),
        start=_number(start), stop=_number(stop), **extra)


def render_offset(sizing, source=DEFAULT_SIZING, standalone=None):
    """Offset bench; standalone adds models, cells and corner for own runs."""
    return _render_bench("offset.sp.j2", sizing, source, standalone, caps=OFFSET_CAPS_FF, lead_ff=LEAD_FF)


def render_linearity(sizing, source=DEFAULT_SIZING, standalone=None):
    """Linearity bench, the offset bench's timing with the five range pairs."""
    return _render_bench("linearity.sp.j2", sizing, source, standalone, caps=LINEARITY_CAPS_FF)


def write_all(sizing_path, out_dir):
    """Write the cell netlist and the signoff benches under out_dir."""
    sizing = design.load(sizing_path)
    out_dir = Path(out_dir)
    written = []
    for relative, text in (
        ("netlist/cbcm_pair.spice", render_cell(sizing, str(sizing_path))),
        ("benches/offset.sp", render_offset(sizing, str(sizing_path))),
        ("benches/linearity.sp", render_linearity(sizing, str(sizing_path))),
    ):
        path = out_dir / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
