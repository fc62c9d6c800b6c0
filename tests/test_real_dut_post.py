"""Real-DUT figures and their post script."""

import json
import subprocess
import sys

import pytest

from obelisk_gauge import design, netlist, real_dut
from obelisk_gauge.errors import GaugeError
from pair_benches import write_currents_log

VDD = 3.3
F_HZ = 10e6
# One fF at 3.3 V and 10 MHz draws 33 nA
AMPS_PER_FF = 1e-15 * VDD * F_HZ
# AC capacitance of a branch drain with its lead, on DUT and REF alike
BRANCH_FF = 1.2
REFERENCES_FF = {"cbcm_mim20": 20.5, "cbcm_mim60": 59.4, "cbcm_mim170": 169.3, "cbcm_finger10": 10.4,
                 "cbcm_finger50": 51.0}
ROWS = {"real_err_pct": "real_dut_error", "real_err_10f": "real_dut_10f"}


@pytest.fixture
def cells_data(cases):
    return real_dut.load(cases / "real_dut_cells.json")


@pytest.fixture
def sizing(predicted_sizing):
    return design.load(predicted_sizing)


def row(spec_row, figure):
    """A figure's project row in signoff/gauge.toml."""
    return spec_row("signoff/gauge.toml", ROWS[figure], f"real_dut.{figure}")


def write_log(path, sizing, readings_ff=None, references_ff=None, drop=(), garble=None):
    """A real_dut log: each cell reads readings_ff (default its reference) over references_ff."""
    references_ff = REFERENCES_FF | (references_ff or {})
    readings_ff = references_ff | (readings_ff or {})
    pairs = {cell: (BRANCH_FF * AMPS_PER_FF, (readings_ff[cell] + BRANCH_FF) * AMPS_PER_FF) for cell in REFERENCES_FF}
    write_currents_log(path, VDD, pairs, netlist.measure_window(sizing))
    lines = []
    for cell, c_ref in references_ff.items():
        dut, ref = real_dut.reference_names(cell)
        lines += [f"{dut} = {(c_ref + BRANCH_FF) * 1e-15:.7e}", f"{ref} = {BRANCH_FF * 1e-15:.7e}"]
    text = "\n".join(lines) + "\n" + path.read_text()
    kept = [line for line in text.splitlines() if not any(line.startswith(name + " ") for name in drop)]
    text = "\n".join(kept) + "\n"
    if garble:
        name, word = garble
        text = "\n".join(f"{name} = {word}" if line.startswith(name + " ") else line for line in text.splitlines())
    path.write_text(text)
    return path


def figures(tmp_path, sizing, data, **changes):
    log = write_log(tmp_path / "run.log", sizing, **changes)
    print(f"reading {log}")
    return real_dut.bench_figures(log, sizing, data, post_reader())[1]


def post_reader():
    from obelisk_gauge import post
    return post.read_measures


def test_exact_readings_give_no_error(tmp_path, sizing, cells_data):
    result = figures(tmp_path, sizing, cells_data)
    assert result["real_err_pct"] == pytest.approx(0, abs=1e-6)
    assert result["real_err_10f"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("error_pct", [2.99, 3.01])
def test_real_err_pct_just_either_side_of_the_limit(spec_row, tmp_path, sizing, cells_data, error_pct):
    limit = row(spec_row, "real_err_pct")["max"]
    reading = REFERENCES_FF["cbcm_mim60"] * (1 + error_pct / 100)
    result = figures(tmp_path, sizing, cells_data, readings_ff={"cbcm_mim60": reading})
    assert result["real_err_pct"] == pytest.approx(error_pct, abs=1e-4)
    assert (result["real_err_pct"] <= limit) == (error_pct < limit)


@pytest.mark.parametrize("error_ff", [-1.01, -0.99, 0.99, 1.01])
def test_real_err_10f_just_either_side_of_its_limits(spec_row, tmp_path, sizing, cells_data, error_ff):
    limits = row(spec_row, "real_err_10f")
    reading = REFERENCES_FF["cbcm_finger10"] + error_ff
    result = figures(tmp_path, sizing, cells_data, readings_ff={"cbcm_finger10": reading})
    assert result["real_err_10f"] == pytest.approx(error_ff, abs=1e-5)
    assert (limits["min"] <= result["real_err_10f"] <= limits["max"]) == (abs(error_ff) < 1)


@pytest.mark.parametrize("order", [("cbcm_mim20", "cbcm_mim170"), ("cbcm_mim170", "cbcm_mim20")])
def test_worst_cell_in_both_orders(tmp_path, sizing, cells_data, order):
    worse, better = order
    readings = {worse: REFERENCES_FF[worse] * 1.025, better: REFERENCES_FF[better] * 0.99}
    result = figures(tmp_path, sizing, cells_data, readings_ff=readings)
    assert result["real_err_pct"] == pytest.approx(2.5, abs=1e-4)


@pytest.mark.parametrize("c_ref, counted", [(19.99, False), (20.0, True), (200.0, True), (200.01, False)])
def test_cells_outside_the_range_are_left_out(tmp_path, sizing, cells_data, c_ref, counted):
    # Read the cell 10 % off, which only counts inside 20 to 200 fF
    cell = "cbcm_mim20" if c_ref < 100 else "cbcm_mim170"
    result = figures(tmp_path, sizing, cells_data, references_ff={cell: c_ref}, readings_ff={cell: c_ref * 1.1})
    assert (result["real_err_pct"] == pytest.approx(10, abs=1e-4)) == counted
    if not counted:
        assert result["real_err_pct"] == pytest.approx(0, abs=1e-6)


def test_the_10f_finger_is_held_by_its_own_figure(tmp_path, sizing, cells_data):
    # Read the finger 5 % off: outside 20 to 200 fF, so real_err_pct leaves it out
    result = figures(tmp_path, sizing, cells_data, readings_ff={"cbcm_finger10": REFERENCES_FF["cbcm_finger10"] * 1.05})
    assert result["real_err_pct"] == pytest.approx(0, abs=1e-6)
    assert result["real_err_10f"] == pytest.approx(0.52, abs=1e-5)


def test_no_cell_in_range_fails(tmp_path, sizing, cells_data):
    data = dict(cells_data, cells=[dict(cell, about_fF=15) for cell in cells_data["cells"]])
    references = {cell: 15.0 for cell in REFERENCES_FF}
    with pytest.raises(GaugeError, match="no cell has a reference within 20 to 200 fF"):
        figures(tmp_path, sizing, data, references_ff=references)


@pytest.mark.parametrize("c_ref", [4.9, 20.1])
def test_a_reference_far_from_the_drawn_value_fails(tmp_path, sizing, cells_data, c_ref):
    with pytest.raises(GaugeError, match="cbcm_finger10 has a reference of .* its capacitor is not on DUT"):
        figures(tmp_path, sizing, cells_data, references_ff={"cbcm_finger10": c_ref})


@pytest.mark.parametrize("name", ["cacd_cbcm_mim60", "cacr_cbcm_finger10", "idut_cbcm_mim20", "vdd_bench"])
def test_a_missing_figure_fails(tmp_path, sizing, cells_data, name):
    with pytest.raises(GaugeError, match=f"no value for .*{name}"):
        figures(tmp_path, sizing, cells_data, drop=(name,))


@pytest.mark.parametrize("name, word, message", [
    ("cacd_cbcm_mim60", "nan", "'cacd_cbcm_mim60' is nan"),
    ("cacr_cbcm_mim20", "1.2e-15x", "'cacr_cbcm_mim20' has no number"),
    ("cacd_cbcm_finger50", "-5e-14", "cbcm_finger50 has an AC capacitance of -5e-14 F on DUT"),
])
def test_a_garbled_reference_fails(tmp_path, sizing, cells_data, name, word, message):
    with pytest.raises(GaugeError, match=message):
        figures(tmp_path, sizing, cells_data, garble=(name, word))


def test_a_garbled_current_fails(tmp_path, sizing, cells_data):
    log = write_log(tmp_path / "run.log", sizing)
    log.write_text(log.read_text().replace("idut_cbcm_mim20     =  -", "idut_cbcm_mim20     =  -x"))
    with pytest.raises(GaugeError, match="idut_cbcm_mim20"):
        real_dut.bench_figures(log, sizing, cells_data, post_reader())


def test_no_10f_cell_named_fails(tmp_path, sizing, cells_data):
    data = {key: value for key, value in cells_data.items() if key != "cell_10f"}
    with pytest.raises(GaugeError, match="names no 10 fF cell"):
        figures(tmp_path, sizing, data)


def test_post_script_prints_both_figures(root, tmp_path, cases, sizing):
    log = write_log(tmp_path / "run.log", sizing, readings_ff={"cbcm_mim60": REFERENCES_FF["cbcm_mim60"] * 1.02})
    command = [sys.executable, "-m", "obelisk_gauge.post", "real_dut", "--log", str(log),
               "--sizing", str(cases / "sizing_predicted.json"), "--cells", str(cases / "real_dut_cells.json")]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"real_err_pct", "real_err_10f"}
    assert float(printed["real_err_pct"]) == pytest.approx(2.0, abs=1e-3)


def test_post_script_fails_on_a_cut_log(root, tmp_path, cases, sizing):
    log = write_log(tmp_path / "run.log", sizing)
    log.write_text(log.read_text()[: len(log.read_text()) // 2])
    command = [sys.executable, "-m", "obelisk_gauge.post", "real_dut", "--log", str(log),
               "--sizing", str(cases / "sizing_predicted.json"), "--cells", str(cases / "real_dut_cells.json")]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("error: ")


@pytest.mark.parametrize("change, message", [
    (lambda data: data["cells"][0].update(kind="mom"), "kind 'mom' is not one of"),
    (lambda data: data["cells"][1].update(name="cbcm_mim20"), "used twice"),
    (lambda data: data["cells"][0].pop("w_um"), "w_um must be a positive number"),
    (lambda data: data["cells"][3].update(about_fF=0), "about_fF must be a positive number"),
    (lambda data: data.update(cell_10f="cbcm_finger11"), "cell_10f names 'cbcm_finger11'"),
    (lambda data: data.update(format="obelisk-gauge sizing 1"), "is not in the format"),
    (lambda data: data.update(cells=[]), "must be a list of test cells"),
    (lambda data: data["cells"][2].update(name="Cbcm-mim"), "is not a lower-case SPICE name"),
])
def test_a_bad_real_dut_file_is_refused(tmp_path, cases, change, message):
    data = json.loads((cases / "real_dut_cells.json").read_text())
    change(data)
    path = tmp_path / "cells.json"
    path.write_text(json.dumps(data))
    with pytest.raises(GaugeError, match=message):
        real_dut.load(path)


def test_schematic_puts_the_mim_top_plate_on_dut(cells_data):
    text = real_dut.render_schematic(cells_data)
    blocks = {block.split()[0]: block for block in text.split(".subckt ")[1:]}
    assert set(blocks) == set(REFERENCES_FF)
    assert "xc1 DUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0" in blocks["cbcm_mim20"]
    assert "sky130_fd_pr" not in blocks["cbcm_finger10"]
    for block in blocks.values():
        assert f"x1 {' '.join(netlist.PORTS)} cbcm_pair" in block


def test_reference_refuses_a_netlist_without_the_dut_pin(tmp_path):
    path = tmp_path / "cells.spice"
    ports = " ".join(pin for pin in netlist.PORTS if pin != "DUT")
    path.write_text(f".subckt cbcm_mim20 {ports}\n.ends\n")
    with pytest.raises(GaugeError, match="subcircuit cbcm_mim20 lacks the DUT pin"):
        real_dut.run_reference(path, ["cbcm_mim20"], "tt", 27, 3.3, tmp_path / "run")
    assert not (tmp_path / "run").exists(), "ngspice ran on a netlist that lacks the DUT pin"


def test_reference_refuses_a_netlist_without_the_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt cbcm_pair {' '.join(netlist.PORTS)}\n.ends\n")
    with pytest.raises(GaugeError, match="holds no subcircuit cbcm_finger10"):
        real_dut.run_reference(path, ["cbcm_finger10"], "tt", 27, 3.3, tmp_path / "run")


# The datasheet's real-DUT table

POINTS = [("tt", 27.0, 3.3), ("ss", 27.0, 3.3), ("ff", 27.0, 3.3), ("ss", -40.0, 2.97)]
CORNERS = {name: {"process": name, "temp": 27, "vdd": 3.3} for name in ("tt", "ss", "ff")}


def write_sizes(path, cells):
    path.write_text(json.dumps({cell: {"cap_w_um": 3.0, "cap_h_um": 3.0, "cap_area_um2": 9.0, "cell_w_um": 97.3,
                                       "cell_h_um": 22.3} for cell in cells}))
    return path


def datasheet_run(tmp_path, sizing, cells_data, worst_point=("ss", -40.0, 2.97), judged_shift=0.0):
    """A run folder with a real_dut log at each point and the rows as the datasheet reads them."""
    from obelisk_gauge import datasheet
    rows = {name: {"spec": datasheet.Spec(name=name, figure=f"real_dut.{figure}", unit="%", max=3), "points": {}}
            for figure, name in ROWS.items()}
    for point in POINTS:
        where = f"{point[0]} temp={point[1]:g} vdd={point[2]:g}"
        folder = tmp_path / "run" / "spec" / "real_dut" / datasheet.point_folder(where)
        folder.mkdir(parents=True)
        share = 0.02 if point == worst_point else 0.01
        log = write_log(folder / "run.log", sizing, readings_ff={"cbcm_mim60": REFERENCES_FF["cbcm_mim60"] * (1 + share)})
        found = real_dut.bench_figures(log, sizing, cells_data, post_reader())[1]
        for figure, name in ROWS.items():
            rows[name]["points"][point] = datasheet.Value(found[figure] + judged_shift, where, 1)
    return tmp_path / "run", list(rows.values())


@pytest.mark.parametrize("worst_point", [POINTS[0], POINTS[-1]])
def test_datasheet_picks_each_cells_worst_point(tmp_path, cases, sizing, cells_data, worst_point):
    from obelisk_gauge import datasheet
    run, rows = datasheet_run(tmp_path, sizing, cells_data, worst_point)
    sizes = write_sizes(tmp_path / "sizes.json", REFERENCES_FF)
    real = datasheet.real_dut_readings(run, sizing, rows, cases / "real_dut_cells.json", sizes, print)
    share, where = datasheet.real_dut_worst(real["points"], "cbcm_mim60")
    assert where == worst_point
    assert share == pytest.approx(0.02, abs=1e-6)
    names, lines = datasheet.real_dut_lines(real, CORNERS, POINTS[0])
    print("\n".join(" | ".join(line) for line in lines))
    assert names == ["tt", "ss", "ff"]
    line = next(line for line in lines if line[0] == "`cbcm_mim60`")
    assert line[-1].endswith(f"at {worst_point[0]}, {worst_point[1]:g} °C, {worst_point[2]:g} V")
    assert line[4].startswith("59.40 fF, read ")


def test_datasheet_refuses_logs_that_are_not_the_runs(tmp_path, cases, sizing, cells_data):
    from obelisk_gauge import datasheet
    run, rows = datasheet_run(tmp_path, sizing, cells_data, judged_shift=0.01)
    sizes = write_sizes(tmp_path / "sizes.json", REFERENCES_FF)
    with pytest.raises(GaugeError, match="the log and the values are not from one run"):
        datasheet.real_dut_readings(run, sizing, rows, cases / "real_dut_cells.json", sizes, print)


def test_datasheet_refuses_missing_drawn_sizes(tmp_path, cases, sizing, cells_data):
    from obelisk_gauge import datasheet
    run, rows = datasheet_run(tmp_path, sizing, cells_data)
    sizes = write_sizes(tmp_path / "sizes.json", [cell for cell in REFERENCES_FF if cell != "cbcm_finger50"])
    with pytest.raises(GaugeError, match="has no cell cbcm_finger50"):
        datasheet.real_dut_readings(run, sizing, rows, cases / "real_dut_cells.json", sizes, print)
    with pytest.raises(GaugeError, match="does not exist"):
        datasheet.real_dut_readings(run, sizing, rows, cases / "real_dut_cells.json", tmp_path / "none.json", print)


def test_datasheet_refuses_a_missing_log(tmp_path, cases, sizing, cells_data):
    from obelisk_gauge import datasheet
    run, rows = datasheet_run(tmp_path, sizing, cells_data)
    (run / "spec" / "real_dut" / "ss_temp_27_vdd_3.3" / "run.log").unlink()
    sizes = write_sizes(tmp_path / "sizes.json", REFERENCES_FF)
    with pytest.raises(GaugeError, match="does not exist; the deck did not run"):
        datasheet.real_dut_readings(run, sizing, rows, cases / "real_dut_cells.json", sizes, print)


@pytest.mark.parametrize("text, message", [
    ("{not json", "is not valid JSON"),
    (json.dumps({cell: {"cap_w_um": 3.0, "cap_h_um": -3.0, "cap_area_um2": 9.0, "cell_w_um": 97.3, "cell_h_um": 22.3}
                 for cell in REFERENCES_FF}), "cap_h_um must be a positive number"),
    (json.dumps({cell: {"cap_w_um": 3.0, "cap_h_um": 3.0, "cap_area_um2": "9", "cell_w_um": 97.3, "cell_h_um": 22.3}
                 for cell in REFERENCES_FF}), "cap_area_um2 must be a positive number"),
])
def test_garbled_drawn_sizes_are_refused(tmp_path, text, message):
    path = tmp_path / "sizes.json"
    path.write_text(text)
    with pytest.raises(GaugeError, match=message):
        real_dut.load_sizes(path, list(REFERENCES_FF))
