"""LEF abstract of cbcm_pair."""

import json
import os
import re
import subprocess
import tomllib

import pytest

from obelisk_gauge import lef
from obelisk_gauge.errors import GaugeError

KINDS = {
    "VDD_REF": ("INOUT", "POWER"),
    "VDD_DUT": ("INOUT", "POWER"),
    "VDDH": ("INOUT", "POWER"),
    "VDDL": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "PHP_L": ("INPUT", "SIGNAL"),
    "PHN_L": ("INPUT", "SIGNAL"),
    "DUT": ("INOUT", "ANALOG"),
    "REF": ("INOUT", "ANALOG"),
}

BOX_SCRIPT = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
if cell is None:
    sys.exit(f"no cell {sys.argv[2]} in {sys.argv[1]}")
box = cell.dbbox()
print(json.dumps([box.left, box.bottom, box.right, box.top]))
"""


@pytest.fixture(scope="module")
def ports(root):
    config = tomllib.loads((root / "signoff" / "gauge.toml").read_text())
    cell = next(cell for cell in config["cell"] if cell["name"] == "cbcm_pair")
    return cell["ports"].split()


@pytest.fixture(scope="module")
def built(root, sizing_path):
    print("make lef (the layout first, if it is out of date)")
    subprocess.run(["make", "-s", "-o", "build/design/cbcm_pair.json", "lef"], cwd=root, check=True, timeout=300)
    path = root / "build" / "lef" / "cbcm_pair.lef"
    assert path.is_file(), f"make lef wrote no {path}"
    return path


@pytest.fixture(scope="module")
def layout_box(root, built):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set, so no Python with klayout is known"
    gds = root / "build" / "layout" / "cbcm_pair.gds"
    assert gds.is_file(), f"no {gds}"
    result = subprocess.run([python, "-c", BOX_SCRIPT, str(gds), "cbcm_pair"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"reading {gds} in klayout failed: {result.stderr.strip()}"
    box = json.loads(result.stdout)
    print(f"layout box from {gds.name}: {box} um")
    return box


def test_pins_in_port_order(built, ports):
    macro = lef.read_abstract(built, "cbcm_pair", ports)
    for pin in macro.pins.values():
        layers = sorted({layer for layer, _ in pin.rects})
        print(f"PIN {pin.name}: {pin.direction} {pin.use} on {' '.join(layers)}")
    assert list(macro.pins) == ports
    assert {name: (pin.direction, pin.use) for name, pin in macro.pins.items()} == KINDS


def test_pins_lie_on_metal(built, ports):
    macro = lef.read_abstract(built, "cbcm_pair", ports)
    metals = {"li1", "met1", "met2", "met3", "met4", "met5"}
    for pin in macro.pins.values():
        assert {layer for layer, _ in pin.rects} <= metals, f"PIN {pin.name} has a shape off the metals"
    print(f"{len(macro.obstructions)} OBS rectangles")
    assert macro.obstructions, "the abstract has no OBS"


def test_size_equals_layout_box(built, ports, layout_box):
    macro = lef.read_abstract(built, "cbcm_pair", ports)
    x1, y1, x2, y2 = layout_box
    print(f"SIZE {macro.size[0]:g} BY {macro.size[1]:g}, ORIGIN {macro.origin[0]:g} {macro.origin[1]:g}; "
          f"layout {x2 - x1:g} by {y2 - y1:g} um from ({x1:g}, {y1:g})")
    lef.compare_size(macro, layout_box)
    assert macro.size == pytest.approx((x2 - x1, y2 - y1), abs=1e-6)


@pytest.mark.parametrize("change", [(0.005, 0, 0, 0), (0, 0, 0.005, 0), (0, -0.005, 0, 0), (0, 0, 0, 0.005)])
def test_box_one_grid_step_off_fails(built, ports, layout_box, change):
    macro = lef.read_abstract(built, "cbcm_pair", ports)
    moved = [a + b for a, b in zip(layout_box, change)]
    print(f"layout box moved by {change} um")
    with pytest.raises(GaugeError, match="SIZE|ORIGIN") as caught:
        lef.compare_size(macro, moved)
    print(f"refused: {caught.value}")


def test_committed_view_equals_built(root, built):
    committed = root / "views" / "cbcm_pair.lef"
    print(f"comparing {committed.name} with the built file byte by byte")
    assert committed.read_bytes() == built.read_bytes(), "views/cbcm_pair.lef is stale: run make lef and copy it"


@pytest.mark.parametrize("name", ["REF", "VDD_REF", "PHN_L"])
def test_removed_pin_fails(built, ports, tmp_path, name):
    text = built.read_text()
    cut, count = re.subn(rf"(?ms)^  PIN {name}\n.*?^  END {name}\n", "", text)
    assert count == 1, f"PIN {name} not found once in the built LEF"
    copy = tmp_path / "cbcm_pair.lef"
    copy.write_text(cut)
    with pytest.raises(GaugeError, match=rf"has no PIN for {name}$") as caught:
        lef.read_abstract(copy, "cbcm_pair", ports)
    print(f"without PIN {name}: {caught.value}")


def test_pins_out_of_order_fail(built, ports, tmp_path):
    text = built.read_text()
    blocks = {name: re.search(rf"(?ms)^  PIN {name}\n.*?^  END {name}\n", text).group(0) for name in ("DUT", "REF")}
    swapped = text.replace(blocks["DUT"], "@").replace(blocks["REF"], blocks["DUT"]).replace("@", blocks["REF"])
    copy = tmp_path / "cbcm_pair.lef"
    copy.write_text(swapped)
    with pytest.raises(GaugeError, match="not in port order") as caught:
        lef.read_abstract(copy, "cbcm_pair", ports)
    print(f"REF before DUT: {caught.value}")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:len(text) // 2], "cut off"),
    (lambda text: re.sub(r"SIZE (\d+\.\d+)\d BY", r"SIZE \1O BY", text, count=1), "not 2 numbers"),
    (lambda text: re.sub(r"RECT (\S+) (\S+)", r"RECT \1 3.l90", text, count=1), "not 4 numbers"),
    (lambda text: re.sub(r"RECT (\S+) ", r"RECT \1 0.5 ", text, count=1), "expected 4 numbers"),
    (lambda text: text.replace("END cbcm_pair", "END cbcm_pai"), "closed by END cbcm_pai"),
    (lambda text: text.replace("DIRECTION INOUT ;", "DIRECTION INOUT", 1), "DIRECTION INOUT USE POWER is not"),
    (lambda text: text.replace("LAYER met1 ;", "LAYER met1", 1), "is not one layer name"),
    (lambda text: "", "not LEF"),
])
def test_garbled_lef_fails(built, ports, tmp_path, garble, message):
    copy = tmp_path / "cbcm_pair.lef"
    garbled = garble(built.read_text())
    assert garbled != built.read_text(), "the garble left the abstract as it was"
    copy.write_text(garbled)
    with pytest.raises(GaugeError, match=message) as caught:
        lef.read_abstract(copy, "cbcm_pair", ports)
    print(f"garbled: {caught.value}")


def test_missing_lef_fails(tmp_path, ports):
    with pytest.raises(GaugeError, match="does not exist") as caught:
        lef.read_abstract(tmp_path / "none.lef", "cbcm_pair", ports)
    print(f"missing: {caught.value}")


def test_pins_are_as_wide_as_their_layer_allows(built, ports):
    macro = lef.read_abstract(built, "cbcm_pair", ports)
    for name in ("DUT", "REF"):
        widths = [min(x2 - x1, y2 - y1) for _, (x1, y1, x2, y2) in macro.pins[name].rects]
        print(f"PIN {name}: {' '.join(f'{width:.3f}' for width in widths)} um wide")
    lef.check_pin_widths(macro)


@pytest.mark.parametrize("width, refused", [(0.30, False), (0.29, True)])
def test_pin_width_at_and_past_the_least(width, refused):
    macro = lef.Macro("cell", size=(10.0, 10.0))
    macro.pins["DUT"] = lef.Pin("DUT", "INOUT", "ANALOG", [("met3", (1.0, 1.0, 1.0 + width, 2.0))])
    macro.pins["VSS"] = lef.Pin("VSS", "INOUT", "GROUND", [("met1", (0.0, 0.0, 10.0, 0.14))])
    print(f"met3 pin {width} um wide")
    if refused:
        with pytest.raises(GaugeError, match="PIN DUT on met3 is 0.290 um wide") as caught:
            lef.check_pin_widths(macro)
        print(f"refused: {caught.value}")
    else:
        lef.check_pin_widths(macro)


def test_pin_on_an_unknown_layer_fails():
    macro = lef.Macro("cell", size=(10.0, 10.0))
    macro.pins["DUT"] = lef.Pin("DUT", "INOUT", "ANALOG", [("poly", (0.0, 0.0, 1.0, 1.0))])
    with pytest.raises(GaugeError, match="no least width is known for layer poly"):
        lef.check_pin_widths(macro)
