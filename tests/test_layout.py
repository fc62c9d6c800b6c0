"""Layout and extraction checks of cbcm_pair."""

import shutil
import subprocess
from pathlib import Path

import pytest

from obelisk_gauge import extracted
from obelisk_gauge.errors import GaugeError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SYMMETRY_FF = 0.05


@pytest.fixture(scope="module")
def extracted_pair():
    for tool in ("make", "magic", "signoff"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    # Build the views and extract the layout
    print("building the netlist and layout")
    subprocess.run(["make", "-s", "all"], cwd=ROOT, check=True)
    print("extracting cbcm_pair with signoff extract")
    subprocess.run(["signoff", "extract", "signoff/gauge.toml", "cbcm_pair"], cwd=ROOT, check=True)
    return (ROOT / "build" / "extracted" / "cbcm_pair.spice").read_text()


def test_branch_nodes_carry_equal_wiring(extracted_pair):
    dut, dut_count = extracted.node_capacitance(extracted_pair, "DUT")
    ref, ref_count = extracted.node_capacitance(extracted_pair, "REF")
    print(f"wiring on DUT {dut * 1e15:.4f} fF ({dut_count} capacitors), on REF {ref * 1e15:.4f} fF ({ref_count})")
    assert abs(dut - ref) * 1e15 <= SYMMETRY_FF, "DUT and REF wiring differ by more than 0.05 fF"


def test_effective_load_against_extracted_node(extracted_pair, sizing):
    """The tool's C_eff at tt against its device part plus the extracted REF node.

    signoff's cbcm_pair.wiring_fF sums the wiring of every net in the cell (121.8 fF in the
    first run that reported it), so the branch node's own share is read from the netlist.
    """
    tool = sizing["predictions"]["tt/27/3.3"]
    device_part = tool["c_eff_fF"] - tool["c_wire_fF"]
    wiring, count = extracted.node_capacitance(extracted_pair, "REF")
    extracted_ff = device_part + wiring * 1e15
    print(f"tt, 27 C, 3.3 V: device part {device_part:.4f} fF, extracted REF wiring {wiring * 1e15:.4f} fF "
          f"({count} capacitors), sum {extracted_ff:.4f} fF; the tool's C_eff {tool['c_eff_fF']:.4f} fF with "
          f"a {tool['c_wire_fF']:.4f} fF wiring allowance")
    assert abs(tool["c_eff_fF"] - extracted_ff) <= 0.10 * extracted_ff, "the tool's C_eff is 10 % or more off"


def test_node_capacitance_sums_every_capacitor():
    text = (CASES / "extracted_small.spice").read_text()
    total, count = extracted.node_capacitance(text, "DUT")
    print(f"DUT in the small case: {total:.4e} F from {count} capacitors")
    assert count == 3
    assert total == pytest.approx(0.2e-15 + 0.5e-15 + 30e-18)


def test_node_capacitance_tells_the_nodes_apart_in_both_orders():
    text = (CASES / "extracted_small.spice").read_text()
    dut, _ = extracted.node_capacitance(text, "DUT")
    ref, _ = extracted.node_capacitance(text, "REF")
    print(f"DUT {dut:.3e} F, REF {ref:.3e} F")
    assert dut > ref
    swapped = text.replace("DUT", "TMP").replace("REF", "DUT").replace("TMP", "REF")
    dut_swapped, _ = extracted.node_capacitance(swapped, "DUT")
    assert dut_swapped == pytest.approx(ref)


def test_garbled_or_missing_capacitance_fails():
    with pytest.raises(GaugeError):
        extracted.node_capacitance("C1 DUT VSS 1.2q\n", "DUT")
    with pytest.raises(GaugeError):
        extracted.node_capacitance("C1 DUT VSS\n", "DUT")
    with pytest.raises(GaugeError):
        extracted.node_capacitance("C1 A VSS 1f\n", "DUT")
    print("garbled value, missing value and missing node were refused")
