"""Sizing file checks."""

import copy
import json

import pytest

from obelisk_gauge import design, netlist
from obelisk_gauge.errors import GaugeError


@pytest.fixture
def raw(sizing_path):
    return json.loads(sizing_path.read_text())


def write(tmp_path, data):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data, indent=2))
    return path


def refused(path):
    """Return design.load's message for a file it must refuse."""
    with pytest.raises(GaugeError) as error:
        design.load(path)
    print(f"refused {path.name}: {error.value}")
    return str(error.value)


def test_project_sizing_loads(sizing_path):
    sizing = design.load(sizing_path)
    print(f"{sizing_path.name}: kit {sizing['kit']}, {len(sizing['devices'])} devices, f {sizing['timing']['f_hz']} Hz")
    assert set(design.DEVICE_ROLES) <= set(sizing["devices"]), "the project's sizing file lacks a device role"


def test_missing_file(tmp_path):
    message = refused(tmp_path / "absent.json")
    assert "does not exist" in message and "absent.json" in message, f"message: {message}"


def test_bad_json(cases):
    message = refused(cases / "sizing_bad.json")
    assert "not valid JSON" in message and "sizing_bad.json" in message, f"message: {message}"


@pytest.mark.parametrize("role", design.DEVICE_ROLES)
def test_missing_device(tmp_path, raw, role):
    del raw["devices"][role]
    message = refused(write(tmp_path, raw))
    assert role in message and "missing" in message, f"message without the device '{role}': {message}"


@pytest.mark.parametrize("key, value", [("w_um", 0), ("w_um", -0.42), ("l_um", 0), ("l_um", -0.5)])
@pytest.mark.parametrize("role", ["branch_n", "edge_p"])
def test_zero_or_negative_size(tmp_path, raw, role, key, value):
    raw["devices"][role][key] = value
    message = refused(write(tmp_path, raw))
    assert f"devices.{role}.{key}" in message and "positive" in message, f"message for {role}.{key}={value}: {message}"


@pytest.mark.parametrize("t_nov_ns, t_edge_max_ns", [(50.0, 50.0), (60.0, 45.0), (95.0, 10.0)])
def test_no_room_for_a_phase(tmp_path, raw, t_nov_ns, t_edge_max_ns):
    # Fill the half period
    # At 5 MHz each case fills or overfills the 100 ns half period.
    raw["timing"].update(f_hz=5e6, t_nov_ns=t_nov_ns, t_edge_max_ns=t_edge_max_ns)
    message = refused(write(tmp_path, raw))
    assert "no phase" in message, f"message for t_nov {t_nov_ns} ns and t_edge_max {t_edge_max_ns} ns: {message}"


def test_room_for_a_phase_just_left(tmp_path, raw):
    # Leave half a nanosecond
    raw["timing"].update(f_hz=5e6, t_nov_ns=49.5, t_edge_max_ns=50.0, t_input_edge_ns=2.0)
    sizing = design.load(write(tmp_path, raw))
    width = float(netlist.phase_timing(sizing)["width"])
    print(f"t_nov 49.5 ns, t_edge_max 50 ns at 5 MHz: accepted, input pulse top {width * 1e9:.3g} ns")
    assert width > 0, f"accepted timing gives an input pulse top of {width} s"


def test_no_room_for_the_input_pulse(tmp_path, raw):
    # Give the inputs slow edges
    # The gate budget leaves room, but the input pulse has no flat top.
    raw["timing"].update(f_hz=5e6, t_nov_ns=60.0, t_edge_max_ns=30.0, t_input_edge_ns=50.0)
    half_period_ns = 100.0
    top_ns = half_period_ns - 60.0 - 50.0
    print(f"input pulse top: {half_period_ns} - 60 - 50 = {top_ns} ns")
    path = write(tmp_path, raw)
    try:
        sizing = design.load(path)
    except GaugeError as error:
        print(f"refused: {error}")
        return
    width = netlist.phase_timing(sizing)["width"]
    pytest.fail(f"design.load accepted timing whose input pulse has no top: phase_timing width = {width} s")


def test_input_edge_not_shorter_than_gap(tmp_path, raw):
    raw["timing"].update(t_nov_ns=15.0, t_input_edge_ns=15.0)
    message = refused(write(tmp_path, raw))
    assert "t_input_edge_ns" in message, f"message: {message}"


@pytest.mark.parametrize("section", ["supply", "timing", "devices", "layout", "bench"])
def test_missing_section(tmp_path, raw, section):
    broken = copy.deepcopy(raw)
    del broken[section]
    message = refused(write(tmp_path, broken))
    assert section in message, f"message without the section '{section}': {message}"
