"""Ring-oscillator monitor: sizing file, cell and benches."""

import math
from pathlib import Path

from . import design, netlist
from .errors import GaugeError

FORMAT = "obelisk-gauge ring sizing 1"
CELL = "ring_monitor"
PORTS = ("VDDH", "VDDL", "VSS", "EN", "SEL_REF", "SEL_X", "SEL_DUT", "DUT", "OUT")
CORE_PORTS = ("VDDH", "VDDL", "VSS", "EN", "SEL_REF", "SEL_X", "SEL_DUT", "DUT", "RING")
SELECTS = (
    {"tag": "EN", "port": "EN"},
    {"tag": "SR", "port": "SEL_REF"},
    {"tag": "SX", "port": "SEL_X"},
    {"tag": "SD", "port": "SEL_DUT"},
)
DEVICE_ROLES = (
    "shifter_in_n", "shifter_in_p", "shifter_n", "shifter_p", "nand_n", "nand_p", "after_n", "after_p", "slow_n", "slow_p",
    "buffer_in_n", "buffer_in_p", "buffer_out_n", "buffer_out_p", "flop_n", "flop_p", "pin_n", "pin_p",
    "drive_n", "drive_p", "mux_n", "mux_p",
)
DEFAULT_SIZING = "build/design/ring_monitor.json"
# Enable the rings once the level shifters have settled
ENABLE_S = 2e-9
ENABLE_EDGE_S = 0.2e-9
# Ramp of the C_X copy: start, end and the time its charge is read
CX_RAMP_S = (0.1e-9, 1.1e-9, 1.9e-9)
# Run each bench past its last crossing by this share of the slowest predicted period
STOP_MARGIN = 1.5
SIM_OPTIONS = "reltol=1e-4 abstol=1e-14 method=gear"


def _whole(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise GaugeError(f"ring sizing file: {where} must be a whole count of at least 1, not {value!r}")
    return value


def load(path):
    """Read and check a ring sizing file; return its contents."""
    data = design.read_json(path, "ring sizing file", FORMAT)
    if data.get("cell") != CELL:
        raise GaugeError(f"ring sizing file {path}: cell is {data.get('cell')!r}, not {CELL}")
    for key in ("supply", "devices", "layout", "bench", "range", "c_x", "reading"):
        if not isinstance(data.get(key), dict):
            raise GaugeError(f"ring sizing file {path}: section '{key}' is missing")
    for key in ("vdd", "vddl"):
        design.positive(data["supply"].get(key), f"supply.{key}", "ring sizing file")
    for role in DEVICE_ROLES:
        device = data["devices"].get(role)
        if not isinstance(device, dict) or not isinstance(device.get("model"), str):
            raise GaugeError(f"ring sizing file: device '{role}' is missing or has no model")
        design.positive(device.get("w_um"), f"devices.{role}.w_um", "ring sizing file")
        design.positive(device.get("l_um"), f"devices.{role}.l_um", "ring sizing file")
    design.positive(data["layout"].get("sd_extension_um"), "layout.sd_extension_um", "ring sizing file")
    stages = _whole(data.get("stages"), "stages")
    if stages < 5 or stages % 2 == 0:
        raise GaugeError(f"ring sizing file: stages must be odd and at least 5, not {stages}")
    _whole(data.get("divider_stages"), "divider_stages")
    for key in ("w_um", "l_um"):
        design.positive(data["c_x"].get(key), f"c_x.{key}", "ring sizing file")
    bench = data["bench"]
    for key in ("skip_periods", "measure_periods"):
        _whole(bench.get(key), f"bench.{key}")
    design.positive(bench.get("max_step_ns"), "bench.max_step_ns", "ring sizing file")
    design.positive(bench.get("stop_ns"), "bench.stop_ns", "ring sizing file")
    loads = bench.get("loads_fF")
    if not isinstance(loads, list) or not loads:
        raise GaugeError("ring sizing file: bench.loads_fF is not a list of loads")
    netlist.bench_caps(loads)
    low, high = (data["range"].get(key) for key in ("c_min_fF", "c_max_fF"))
    design.positive(low, "range.c_min_fF", "ring sizing file")
    design.positive(high, "range.c_max_fF", "ring sizing file")
    if low >= high:
        raise GaugeError(f"ring sizing file: range.c_min_fF {low} is not below c_max_fF {high}")
    if not isinstance(data.get("predictions"), dict) or not data["predictions"]:
        raise GaugeError("ring sizing file has no predictions; write it with obelisk-gauge size --block ring")
    if not isinstance(data.get("kit"), str):
        raise GaugeError("ring sizing file: 'kit' is missing")
    return data


def prediction_at(sizing, process, temp, vdd):
    """The ring sizing's predictions at one point."""
    for entry in sizing["predictions"].values():
        if (entry.get("process") == process and abs(entry.get("temp", math.nan) - temp) < 1e-6
                and abs(entry.get("vdd", math.nan) - vdd) < 1e-6):
            for key in ("f_ref_hz", "f_x_hz", "c_x_fF"):
                design.positive(entry.get(key), f"predictions at {process}, {temp:g} C, {vdd:g} V: {key}",
                                "ring sizing file")
            if not isinstance(entry.get("f_dut_hz"), dict) or not entry["f_dut_hz"]:
                raise GaugeError(f"ring sizing file: predictions at {process}, {temp:g} C, {vdd:g} V have no "
                                 f"f_dut_hz")
            return entry
    raise GaugeError(f"ring sizing file has no predictions at {process}, {temp:g} C, {vdd:g} V")


def render_cell(sizing, source=DEFAULT_SIZING):
    template = netlist._environment.get_template("ring_monitor.spice.j2")
    return template.render(source=source, ports=PORTS, core_ports=CORE_PORTS, selects=SELECTS,
                           d=netlist.device_views(sizing), stages=sizing["stages"],
                           divider_stages=sizing["divider_stages"], c_x=sizing["c_x"])


def bench_tags(sizing):
    return ["ref", "x", *(str(c) for c in netlist.bench_caps(sizing["bench"]["loads_fF"]))]


def crossings(sizing):
    """Rising crossings that start and stop the measured periods of every ring."""
    bench = sizing["bench"]
    return bench["skip_periods"] + 1, bench["skip_periods"] + 1 + bench["measure_periods"]


def render_bench(sizing, source=DEFAULT_SIZING, standalone=None):
    """Ring bench: six rings, each with one path selected, and an AC copy of C_X."""
    bench = sizing["bench"]
    first, last = crossings(sizing)
    template = netlist._environment.get_template("ring.sp.j2")
    max_step = bench["max_step_ns"] * 1e-9
    return template.render(
        source=source, standalone=standalone, loads=netlist.bench_caps(bench["loads_fF"]), c_x=sizing["c_x"],
        tags=bench_tags(sizing), first=first, last=last, options=SIM_OPTIONS,
        cx_start=netlist._number(CX_RAMP_S[0]), cx_end=netlist._number(CX_RAMP_S[1]),
        cx_read=netlist._number(CX_RAMP_S[2]),
        enable=netlist._number(ENABLE_S), enable_end=netlist._number(ENABLE_S + ENABLE_EDGE_S),
        step=netlist._number(max_step / 4), max_step=netlist._number(max_step),
        stop=netlist._number(bench["stop_ns"] * 1e-9))


def write_all(sizing_path, out_dir):
    """Write the ring's cell netlist and bench under out_dir."""
    sizing = load(sizing_path)
    out_dir = Path(out_dir)
    written = []
    for relative, text in (
        ("netlist/ring_monitor.spice", render_cell(sizing, str(sizing_path))),
        ("benches/ring.sp", render_bench(sizing, str(sizing_path))),
    ):
        path = out_dir / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
