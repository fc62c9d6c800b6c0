"""Timing diagram of the extracted pair."""

import re
import shutil
import subprocess

import diagram_raw
import numpy as np
import pytest

from obelisk_gauge import design, diagram
from obelisk_gauge.errors import GaugeError

# Hand figures at tt, 27 C, 3.3 V: DUT swings by Vdd, and the charge over Vdd is 50 fF plus C_eff
SWING_SHARE = 0.01
CHARGE_SHARE = 0.03


@pytest.fixture(scope="module")
def simulated(sizing_path, root, tmp_path_factory):
    """The diagram's raw file of the extracted pair, from a fresh run of obelisk-gauge diagram."""
    for tool in ("make", "magic", "ngspice", "signoff"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    print("make layout extract (the Magic layout and signoff's extraction, if out of date)")
    subprocess.run(["make", "-s", "-o", str(sizing_path), "layout", "extract"], cwd=root, check=True)
    folder = tmp_path_factory.mktemp("diagram")
    diagram.run(sizing_path, root / "build" / "extracted" / "cbcm_pair.spice", folder)
    return folder


def test_extracted_pair_against_hand_figures(simulated, sizing_path):
    sizing = design.load(sizing_path)
    stamp, time, traces, figures = diagram.read(simulated, sizing, sizing_path)
    vdd = figures["vdd"]
    c_eff = design.prediction_at(sizing, "tt", 27.0, 3.3)["c_eff_fF"]
    start, stop = figures["window_s"]
    print(f"charge window {start * 1e9:.3f} to {stop * 1e9:.3f} ns, gates {stamp['gates']}")
    print(f"DUT swing {figures['swing_V']:.5f} V against Vdd {vdd:g} V "
          f"({(figures['swing_V'] - vdd) / vdd * 100:+.3f} %)")
    print(f"charge over Vdd {figures['c_q_fF']:.4f} fF against 50 fF + C_eff {c_eff:.4f} fF "
          f"({(figures['c_q_fF'] - 50 - c_eff) / (50 + c_eff) * 100:+.3f} %)")
    assert figures["c_expected_fF"] == pytest.approx(50 + c_eff)
    assert abs(figures["swing_V"] - vdd) <= SWING_SHARE * vdd
    assert abs(figures["c_q_fF"] - (50 + c_eff)) <= CHARGE_SHARE * (50 + c_eff)

    # Check the sense of every trace in the middle of the charge window
    middle = (start + stop) / 2
    at = {role: float(np.interp(middle, time, trace)) for role, trace in traces.items()}
    print(f"in the charge window's middle: {at}")
    assert at["php"] > 1.5 and at["phn"] < 0.3
    assert at["gp"] < 0.5 and at["gn"] < 0.5 and at["dut"] > 3.2


def copy_raw(simulated, tmp_path):
    folder = tmp_path / "diagram"
    shutil.copytree(simulated, folder)
    return folder


def test_exchanged_phases_fail(simulated, sizing_path, tmp_path):
    folder = copy_raw(simulated, tmp_path)
    raw = folder / diagram.RAW
    data = raw.read_bytes()
    header, values = data.split(b"Binary:\n", 1)
    assert b"v(php_l)" in header and b"v(phn_l)" in header
    header = header.replace(b"v(php_l)", b"\0").replace(b"v(phn_l)", b"v(php_l)").replace(b"\0", b"v(phn_l)")
    raw.write_bytes(header + b"Binary:\n" + values)
    with pytest.raises(GaugeError, match="not the pair's phases as named") as refused:
        diagram.read(folder, design.load(sizing_path), sizing_path)
    print(f"exchanged phases: {refused.value}")


def test_exchanged_gates_fail(simulated, sizing_path, tmp_path):
    folder = copy_raw(simulated, tmp_path)
    stamp = diagram.read_stamp(folder)
    names = diagram.trace_names(stamp["gates"])
    raw = folder / diagram.RAW
    header, values = raw.read_bytes().split(b"Binary:\n", 1)
    gp, gn = names["gp"].encode(), names["gn"].encode()
    header = header.replace(gp, b"\0").replace(gn, gp).replace(b"\0", gn)
    raw.write_bytes(header + b"Binary:\n" + values)
    with pytest.raises(GaugeError, match="not the pair's gates as named") as refused:
        diagram.read(folder, design.load(sizing_path), sizing_path)
    print(f"exchanged gates: {refused.value}")


BROKEN = [
    ("missing", lambda raw: raw.unlink(), "no raw file at"),
    ("cut", lambda raw: raw.write_bytes(raw.read_bytes()[:len(raw.read_bytes()) // 2]), "spicelib can read"),
    ("garbled", lambda raw: raw.write_bytes(b"\x00\x17 not a raw file\n" * 50), "spicelib can read"),
    ("trace_missing", lambda raw: raw.write_bytes(raw.read_bytes().replace(b"v(dut_t)", b"v(out_t)", 1)),
     "has no trace v(dut_t)"),
]


@pytest.mark.parametrize("name, breaks, words", BROKEN, ids=[case[0] for case in BROKEN])
def test_bad_raw_file_fails(simulated, sizing_path, tmp_path, name, breaks, words):
    folder = copy_raw(simulated, tmp_path)
    breaks(folder / diagram.RAW)
    with pytest.raises(GaugeError, match=re.escape(words)) as refused:
        diagram.read(folder, design.load(sizing_path), sizing_path)
    print(f"{name}: {refused.value}")


def test_other_sizing_file_fails(simulated, cases, sizing_path):
    other = cases / "datasheet_run" / "cbcm_pair.json"
    with pytest.raises(GaugeError, match="from another sizing file"):
        diagram.read(simulated, design.load(other), other)


# Ideal waveforms of the case sizing, whose figures are exact

@pytest.fixture
def case_sizing(cases):
    path = cases / "datasheet_run" / "cbcm_pair.json"
    return path, design.load(path)


def test_ideal_waveform_figures(case_sizing, tmp_path):
    path, sizing = case_sizing
    folder = diagram_raw.write(tmp_path / "diagram", sizing, path)
    _, _, _, figures = diagram.read(folder, sizing, path)
    print(f"ideal waveform: swing {figures['swing_V']:.9f} V, charge over Vdd {figures['c_q_fF']:.9f} fF")
    assert figures["swing_V"] == pytest.approx(diagram_raw.VDD, abs=1e-9)
    assert figures["c_q_fF"] == pytest.approx(diagram_raw.C_FF, rel=1e-9)


def read_or_refuse(tmp_path, sizing, path, time, traces, passes, message):
    """Write the traces as a diagram and read it, which must pass or stop with message."""
    folder = diagram_raw.write(tmp_path / "diagram", sizing, path, diagram_raw.raw_text(time, traces))
    if passes:
        diagram.read(folder, sizing, path)
        return
    with pytest.raises(GaugeError, match=message):
        diagram.read(folder, sizing, path)


@pytest.mark.parametrize("share, passes", [(0.81, True), (0.79, False)], ids=["inside", "past"])
def test_phase_level_just_past_the_limit(case_sizing, tmp_path, share, passes):
    path, sizing = case_sizing
    time, traces = diagram_raw.waveforms(sizing)
    vddl = sizing["supply"]["vddl"]
    traces["v(php_l)"] = np.minimum(traces["v(php_l)"], share * vddl)
    read_or_refuse(tmp_path, sizing, path, time, traces, passes, "PHP_L reads")


def test_raw_file_short_of_the_period_fails(case_sizing, tmp_path):
    path, sizing = case_sizing
    time, traces = diagram_raw.waveforms(sizing)
    keep = time < time[-1] * 0.9
    folder = diagram_raw.write(tmp_path / "diagram", sizing, path,
                               diagram_raw.raw_text(time[keep], {name: trace[keep] for name, trace in traces.items()}))
    with pytest.raises(GaugeError, match="short of the shown period"):
        diagram.read(folder, sizing, path)


def test_not_a_number_fails(case_sizing, tmp_path):
    path, sizing = case_sizing
    time, traces = diagram_raw.waveforms(sizing)
    traces["v(dut_t)"][100] = np.nan
    folder = diagram_raw.write(tmp_path / "diagram", sizing, path, diagram_raw.raw_text(time, traces))
    with pytest.raises(GaugeError, match="not a number"):
        diagram.read(folder, sizing, path)


# Gate nets of the extracted netlist

def test_gate_nets_of_the_case(cases, tmp_path):
    text = (cases / "extracted_small.spice").read_text().replace(
        ".ends", "X1 VDD_DUT gp DUT VDD_DUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5\n.ends")
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    assert diagram.gate_nets(path) == {"gp": "gp", "gn": "GN"}


def test_gate_nets_refuse_two_gates_and_none(cases, tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text((cases / "extracted_small.spice").read_text())
    with pytest.raises(GaugeError, match="0 PMOS gate nets"):
        diagram.gate_nets(path)
    path.write_text((cases / "extracted_small.spice").read_text().replace(
        ".ends", "X1 VDD_DUT gp DUT VDD_DUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5\n"
                 "X2 VDD_DUT gq DUT VDD_DUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5\n.ends"))
    with pytest.raises(GaugeError, match="2 PMOS gate nets"):
        diagram.gate_nets(path)
    with pytest.raises(GaugeError, match="no extracted netlist"):
        diagram.gate_nets(tmp_path / "absent.spice")


@pytest.mark.parametrize("gate, share, passes", [
    ("v(xpair_t.gn)", 0.49, True), ("v(xpair_t.gn)", 0.51, False),
    ("v(xpair_t.gp)", 0.51, True), ("v(xpair_t.gp)", 0.49, False),
], ids=["nmos_inside", "nmos_past", "pmos_inside", "pmos_past"])
def test_gate_level_just_past_half_vdd(case_sizing, tmp_path, gate, share, passes):
    path, sizing = case_sizing
    time, traces = diagram_raw.waveforms(sizing)
    start, _ = diagram.netlist.charge_windows(sizing)[0]
    # Hold the gate at share of Vdd around the window's opening
    near = np.abs(time - start) < 1e-9
    traces[gate] = np.where(near, share * diagram_raw.VDD, traces[gate])
    read_or_refuse(tmp_path, sizing, path, time, traces, passes, "not the pair's gates as named")
