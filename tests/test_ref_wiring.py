"""Estimator flags on a miswired REF pin."""

import pytest

from obelisk_gauge import design, estimate, netlist
from pair_benches import pair_deck, run_decks, write_cell

POINT = ("tt", 27, 3.3)
# Each case: the net that REF is tied to through a 0 V source (or None), the DUT in fF, the flags
WIRINGS = {
    "as designed": (None, 20, []),
    "REF tied to DUT": ("dut", 20, ["iref_high"]),
    "REF tied to DUT, small DUT": ("dut", 0.3, ["iref_high"]),
    "REF tied to VDDH": ("vddh", 20, ["iref_low"]),
    "REF tied to VSS": ("0", 20, ["iref_high", "below_zero"]),
    "REF tied to VDD_DUT": ("sup_dut", 20, ["iref_low", "above_range"]),
}
# The two branches share a small DUT, so I_ref stays inside the band
MISSES = {"REF tied to DUT, small DUT": "I_ref rises by half the DUT, which stays inside the band below about 0.44 fF here"}


@pytest.fixture(scope="module")
def readings(tmp_path_factory, sizing_path, header):
    """Tester readings of the pair at tt, 27 C, 3.3 V for each REF wiring."""
    sizing = design.load(sizing_path)
    folder = tmp_path_factory.mktemp("ref_wiring")
    cell = write_cell(folder / "cell", netlist.render_cell(sizing))
    process, temp, vdd = POINT
    models = header(process, temp, vdd, sizing["supply"]["vddl"], cell)
    start, stop = netlist.measure_window(sizing)
    periods = sizing["bench"]["skip_periods"] + sizing["bench"]["measure_periods"]
    wiring_ff = sizing["wiring"]["branch_node_fF"]

    # Add the sizing file's wiring allowance, which the schematic lacks
    jobs = {}
    for name, (tie, dut_ff, _) in WIRINGS.items():
        measures = [f"cdut dut 0 {dut_ff}f", f"cwire_dut dut 0 {wiring_ff}f", f"cwire_ref ref 0 {wiring_ff}f",
                    f".meas tran iref avg i(vref) from={start:.6g} to={stop:.6g}",
                    f".meas tran idut avg i(vdut) from={start:.6g} to={stop:.6g}"]
        if tie:
            measures.insert(0, f"vtie ref {tie} 0")
        # End the run before the next phase edge
        # With REF tied to VDDH, ngspice stopped on a time step too small in the phase model's
        # output at that edge, 8 ns after the window.
        deck = pair_deck(f"{name} at {process}, {temp} C, {vdd} V", models, sizing, periods + 0.05, measures)
        jobs[name] = (deck, folder / name.replace(" ", "_").replace(",", ""), ["iref", "idut"])
    values = run_decks(jobs)
    f_hz = sizing["timing"]["f_hz"]
    return sizing, {name: {"vdd": vdd, "f": f_hz, "temp": temp, "i_ref": -value["iref"], "i_dut": -value["idut"]}
                    for name, value in values.items()}


@pytest.mark.parametrize("wiring", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name])) if name in MISSES else name
    for name in WIRINGS])
def test_flags_of_each_wiring(readings, wiring):
    sizing, by_wiring = readings
    result = estimate.estimate(by_wiring[wiring], sizing)
    reading = by_wiring[wiring]
    print(f"{wiring}: I_ref {reading['i_ref'] * 1e9:.3f} nA (band {result['i_ref_low_A'] * 1e9:.3f} to "
          f"{result['i_ref_high_A'] * 1e9:.3f} nA), I_DUT {reading['i_dut'] * 1e9:.3f} nA, "
          f"reading {result['c_fF']:.3f} fF, flags {result['flags'] or 'none'}")
    assert result["flags"] == WIRINGS[wiring][2]
