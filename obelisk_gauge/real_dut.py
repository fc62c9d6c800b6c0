"""Real-DUT test cells: schematic, bench, reference and figures."""

import re
from pathlib import Path

from . import characterise, design, estimate, kit, netlist, spice
from .errors import GaugeError

FORMAT = "obelisk-gauge real DUTs 1"
DEFAULT_CELLS = "design/real_dut.json"
DEFAULT_SIZES = "build/real_dut/real_dut_sizes.json"
SIZE_KEYS = ("cap_w_um", "cap_h_um", "cap_area_um2", "cell_w_um", "cell_h_um")
KINDS = ("mim", "finger", "open")
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
# Hold DUT and REF at Vdd/2 for the reference, at 1 MHz
REFERENCE_HZ = 1e6
# A reading is judged against C_ref only for references within cal_error's range
CAL_RANGE_FF = estimate.CAL_RANGE_FF
# Step the bench at 0.2 ns; on the pair at 10 fF it read 0.011 fF below the pair benches' 0.05 ns step
MAX_STEP_NS = 0.2
# A reference outside half to twice the drawn value means a broken test cell
ABOUT_SPAN = 2.0


def _positive(value, where):
    return design.positive(value, where, "real-DUT file")


def load(path=DEFAULT_CELLS):
    """Read and check the real-DUT file; return its contents with the cells in file order."""
    data = design.read_json(path, "real-DUT file", FORMAT)
    cells = data.get("cells")
    if not isinstance(cells, list) or not cells:
        raise GaugeError(f"real-DUT file {path}: 'cells' must be a list of test cells")
    names = set()
    for index, cell in enumerate(cells):
        where = f"real-DUT file {path}: cell {index + 1}"
        if not isinstance(cell, dict):
            raise GaugeError(f"{where} is not a table")
        name = cell.get("name")
        if not isinstance(name, str) or not NAME.match(name):
            raise GaugeError(f"{where}: name {name!r} is not a lower-case SPICE name")
        if name in names or name == "cbcm_pair":
            raise GaugeError(f"{where}: name {name} is used twice")
        names.add(name)
        if cell.get("kind") not in KINDS:
            raise GaugeError(f"{where} ({name}): kind {cell.get('kind')!r} is not one of {', '.join(KINDS)}")
        if cell["kind"] == "mim":
            for key in ("w_um", "l_um"):
                _positive(cell.get(key), f"cell {name}: {key}")
        if cell["kind"] != "open":
            _positive(cell.get("about_fF"), f"cell {name}: about_fF")
    ten = data.get("cell_10f")
    if ten is not None and ten not in names:
        raise GaugeError(f"real-DUT file {path}: cell_10f names {ten!r}, which is not one of its cells")
    return data


def load_sizes(path, cells):
    """Drawn sizes of the test cells that the layout script wrote, checked for every one of cells."""
    data = design.read_json(path, "drawn sizes file", None, any_format=True)
    for cell in cells:
        entry = data.get(cell)
        if not isinstance(entry, dict):
            raise GaugeError(f"drawn sizes file {path} has no cell {cell}; run make real-dut again")
        for key in SIZE_KEYS:
            design.positive(entry.get(key), f"{cell}.{key}", f"drawn sizes file {path}")
    return data


def bench_cells(data):
    """Names of the cells that hold a capacitor, which the bench reads."""
    return [cell["name"] for cell in data["cells"] if cell["kind"] != "open"]


def render_schematic(data, source=DEFAULT_CELLS):
    """Schematic of every test cell: the pair, and the MIM of a MIM cell with its top plate on DUT."""
    template = netlist._environment.get_template("real_dut.spice.j2")
    return template.render(source=source, ports=netlist.PORTS, cells=data["cells"], mim=MIM_MODEL)


def render_bench(sizing, data, source=DEFAULT_CELLS, standalone=None):
    """real_dut bench: each test cell read by its pair, and a copy of it for the AC reference."""
    step = MAX_STEP_NS * 1e-9
    return netlist._render_bench(
        "real_dut.sp.j2", sizing, source, standalone, cells=bench_cells(data), hz=f"{REFERENCE_HZ:g}",
        step=netlist._number(step / 4), max_step=netlist._number(step))


def render_reference(cells, header):
    """AC reference deck alone, for own runs on a netlist under header."""
    template = netlist._environment.get_template("reference.sp.j2")
    return template.render(cells=cells, header=header, hz=f"{REFERENCE_HZ:g}")


def subcircuit_ports(text, where):
    """{subcircuit: [ports]} of a SPICE netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise GaugeError(f"{where}: a .subckt line has no name")
            ports[words[1].lower()] = [word.upper() for word in words[2:] if "=" not in word
                                       and word.lower() != "params:"]
    return ports


def check_pins(netlist_path, cells):
    """Refuse a netlist whose test cells are missing or lack the pair's pins."""
    netlist_path = Path(netlist_path)
    try:
        text = netlist_path.read_text()
    except FileNotFoundError:
        raise GaugeError(f"netlist {netlist_path} does not exist") from None
    ports = subcircuit_ports(text, netlist_path)
    for cell in cells:
        if cell not in ports:
            raise GaugeError(f"netlist {netlist_path} holds no subcircuit {cell}")
        if ports[cell] != list(netlist.PORTS):
            missing = [pin for pin in netlist.PORTS if pin not in ports[cell]]
            detail = f"lacks the {', '.join(missing)} pin" if missing else f"has its pins in the order {' '.join(ports[cell])}"
            raise GaugeError(f"netlist {netlist_path}: subcircuit {cell} {detail}; a test cell's pins are "
                             f"{' '.join(netlist.PORTS)}")


def reference_names(cell):
    return f"cacd_{cell}", f"cacr_{cell}"


def references(log, cells, where):
    """{cell: (C_AC(DUT), C_AC(REF))} in farads from the reference's printed values."""
    names = [name for cell in cells for name in reference_names(cell)]
    values = characterise.read_values(log, names, where)
    result = {}
    for cell in cells:
        dut, ref = (values[name] for name in reference_names(cell))
        for pin, value in (("DUT", dut), ("REF", ref)):
            if not value > 0:
                raise GaugeError(f"{where}: {cell} has an AC capacitance of {value:g} F on {pin}; "
                                 f"the AC source sees no capacitor")
        result[cell] = (dut, ref)
    return result


def run_reference(netlist_path, cells, process, temp, vdd, folder, vddl=1.8, kit_name="sky130"):
    """C_ref = C_AC(DUT) - C_AC(REF) of each cell of a netlist in fF, under signoff's corner models."""
    check_pins(netlist_path, cells)
    header = "\n".join((
        kit.signoff_corner_models(str(kit.model_library(kit_name)), process),
        f".include {Path(netlist_path).resolve()}",
        f".param vdd={vdd} vddl={vddl}",
        f".temp {temp}",
    ))
    log = spice.run_deck(render_reference(cells, header), folder, "reference")
    return {cell: (dut - ref) * 1e15 for cell, (dut, ref) in references(log, cells, Path(folder) / "reference.log").items()}


def cell_readings(values, references_f, cells, vdd, f):
    """{cell: (reading, C_ref)} in fF from the bench's currents and references."""
    pairs = estimate.check_bench_currents({cell: (values[f"iref_{cell}"], values[f"idut_{cell}"]) for cell in cells})
    result = {}
    for cell in cells:
        i_ref, i_dut = pairs[cell]
        dut, ref = references_f[cell]
        result[cell] = (estimate.calibrated_capacitance(i_ref, i_dut, vdd, f) * 1e15, (dut - ref) * 1e15)
    return result


def figures(readings, data, cal_range=CAL_RANGE_FF):
    """real_err_pct over the cells whose C_ref lies within cal_range, and real_err_10f of the 10 fF cell.

    readings maps each cell to (reading, C_ref) in fF.
    """
    about = {cell["name"]: cell.get("about_fF") for cell in data["cells"]}
    for cell, (_, c_ref) in readings.items():
        if about.get(cell) is None:
            raise GaugeError(f"real_dut: {cell} is not a test cell with a drawn value")
        if not about[cell] / ABOUT_SPAN <= c_ref <= about[cell] * ABOUT_SPAN:
            raise GaugeError(f"real_dut: {cell} has a reference of {c_ref:.4g} fF, not within {1 / ABOUT_SPAN:g} to "
                             f"{ABOUT_SPAN:g} times its drawn {about[cell]:g} fF; its capacitor is not on DUT")
    low, high = cal_range
    errors = [abs(reading - c_ref) / c_ref for reading, c_ref in readings.values() if low <= c_ref <= high]
    if not errors:
        raise GaugeError(f"real_dut: no cell has a reference within {low:g} to {high:g} fF")
    ten = data.get("cell_10f")
    if ten is None or ten not in readings:
        raise GaugeError("real_dut: the real-DUT file names no 10 fF cell (cell_10f) that the bench read")
    reading, c_ref = readings[ten]
    return {"real_err_pct": max(errors) * 100, "real_err_10f": reading - c_ref}


def bench_figures(log_path, sizing, data, windows_of):
    """Figures of a real_dut log; windows_of reads its currents as post.read_measures does."""
    cells = bench_cells(data)
    window = netlist.measure_window(sizing)
    windows = {"vdd_bench": window}
    for cell in cells:
        windows.update({f"iref_{cell}": window, f"idut_{cell}": window})
    values = windows_of(log_path, windows)

    # Supply sources read negative while they deliver current
    currents = {name: -value for name, value in values.items() if name != "vdd_bench"}
    log_path = Path(log_path)
    refs = references(log_path.read_text(errors="replace"), cells, log_path)
    readings = cell_readings(currents, refs, cells, values["vdd_bench"], sizing["timing"]["f_hz"])
    return readings, figures(readings, data)



def write_all(sizing_path, cells_path, out_dir):
    """Write the test cells' schematic and the real_dut bench under out_dir."""
    sizing = design.load(sizing_path)
    data = load(cells_path)
    written = []
    for relative, text in (
        ("netlist/real_dut.spice", render_schematic(data, str(cells_path))),
        ("benches/real_dut.sp", render_bench(sizing, data, str(cells_path))),
    ):
        path = Path(out_dir) / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
