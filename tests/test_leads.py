"""Lead cancellation on the REF pin."""

from concurrent.futures import ThreadPoolExecutor

from obelisk_gauge import netlist, post, spice

LEAD_LINE = f"clead_ref ref_lead 0 {netlist.LEAD_FF}f"


def _lead_gap(sizing, deck, folder):
    log = spice.run_deck(deck, folder)
    (folder / "run.out").write_text(log)
    return post.offset_figures(folder / "run.out", sizing)["lead_gap"]


def test_lead_on_dut_alone_reads_the_lead_and_a_copy_on_ref_cancels_it(tmp_path, sizing):
    cell = tmp_path / "cbcm_pair.spice"
    cell.write_text(netlist.render_cell(sizing))
    matched = netlist.render_offset(sizing, standalone=spice.standalone("tt", 27, 3.3, 1.8, netlist=cell))
    assert LEAD_LINE in matched
    dut_only = matched.replace(LEAD_LINE, "")

    # Run both cases side by side at tt, 27 C, 3.3 V
    print("running the offset bench at tt with the lead matched on REF and on DUT alone")
    with ThreadPoolExecutor(max_workers=2) as pool:
        matched_gap = pool.submit(_lead_gap, sizing, matched, tmp_path / "matched")
        dut_only_gap = pool.submit(_lead_gap, sizing, dut_only, tmp_path / "dut_only")
        matched_gap, dut_only_gap = matched_gap.result(), dut_only_gap.result()
    print(f"lead gap: {matched_gap:+.4f} fF matched, {dut_only_gap:+.4f} fF on DUT alone "
          f"(lead {netlist.LEAD_FF} fF)")

    # The unmatched lead reads as DUT capacitance, past the 1 fF allowed at 10 fF
    assert abs(dut_only_gap - netlist.LEAD_FF) < 0.1 * netlist.LEAD_FF
    assert dut_only_gap > 1.0
    assert abs(matched_gap) <= 0.2
