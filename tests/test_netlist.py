"""Rendered netlist and bench checks."""

import pytest

from obelisk_gauge import netlist
from obelisk_gauge.errors import GaugeError


def _instances(text, prefix):
    return [line.split() for line in text.splitlines() if line.lower().startswith(prefix)]


def test_cell_ports_and_bulks(sizing):
    text = netlist.render_cell(sizing)
    subckt = next(line.split() for line in text.splitlines() if line.startswith(".subckt"))
    print("ports:", " ".join(subckt[2:]))
    assert subckt[2:] == list(netlist.PORTS)

    # Check bulk ties of the branch PMOS and the 1.8 V input PMOS
    devices = {words[0]: words for words in _instances(text, "x")}
    assert devices["XMPR"][3:5] == ["VDD_REF", "VDD_REF"]
    assert devices["XMPD"][3:5] == ["VDD_DUT", "VDD_DUT"]
    for name in ("XMSPIP", "XMSNIP"):
        assert devices[name][4] == "VDDL", f"{name} bulk is {devices[name][4]}, not VDDL"
    print(f"{len(devices)} devices, bulks as drawn")


def test_cell_has_no_multiplier_and_areas_in_square_microns(sizing):
    text = netlist.render_cell(sizing)
    for words in _instances(text, "x"):
        params = dict(word.split("=") for word in words[6:])
        assert "m" not in params, f"{words[0]} carries m="
        assert 0.01 < float(params["ad"]) < 100, f"{words[0]} ad={params['ad']} is not in um2"
        assert 0.1 < float(params["pd"]) < 100, f"{words[0]} pd={params['pd']} is not in um"
    print("no m= and every area in um2")


def test_offset_pairs_have_own_reference_nodes(sizing):
    text = netlist.render_offset(sizing)
    pairs = _instances(text, "xpair_")
    ref_nodes = [words[9] for words in pairs]
    print("REF nodes:", " ".join(ref_nodes))
    assert len(pairs) == 4
    assert len(set(ref_nodes)) == len(ref_nodes)

    # Only the lead pair loads its REF node
    for node in ref_nodes:
        users = [line for line in text.splitlines()
                 if node in line.split()[1:3] and not line.lower().startswith("xpair_")]
        expected = 1 if node == "ref_lead" else 0
        assert len(users) == expected, f"{node} is loaded by {users}"


def test_mismatch_bench_has_one_pair_at_50_ff(sizing):
    text = netlist.render_mismatch(sizing)
    pairs = _instances(text, "xpair_")
    capacitors = _instances(text, "c")
    print(f"pairs {[words[0] for words in pairs]}, capacitors {capacitors}")
    assert len(pairs) == 1
    assert capacitors == [["cdut_50", "dut_50", "q_50", "50f"]]
    assert text.count(".meas tran ") == 3


def test_benches_drive_the_phases_from_the_model(sizing):
    benches = (("offset", netlist.render_offset(sizing)), ("linearity", netlist.render_linearity(sizing)),
               ("mismatch", netlist.render_mismatch(sizing)))
    for name, text in benches:
        sources = [words for words in _instances(text, "v") if set(words[1:3]) & {"php_l", "phn_l"}]
        bridges = [line for line in text.splitlines() if line.startswith("aphase_out ")]
        print(f"{name}: {len(sources)} voltage sources on PHP_L or PHN_L, bridge {bridges}")
        assert not sources, f"{name} drives the phases from {sources}"
        assert bridges == ["aphase_out [phase_php phase_phn] [php_l phn_l] phase_dac"]


def test_verilog_timing_from_the_formulas():
    # 9.5 MHz is 105263.16 ps; the gap of 16 ns is one 100 ps gate and 15900 ps of delay line
    # PHP falls two gates after the clock rises, 1 ns (half the input edge) before 52631.58 - 8000 ps
    timing = netlist.verilog_timing({"f_hz": 9.5e6, "t_nov_ns": 16.0, "t_input_edge_ns": 2.0})
    print(timing)
    assert timing == {
        "PHASE_CLOCK_HIGH_PS": 52631, "PHASE_CLOCK_LOW_PS": 52632, "PHASE_CLOCK_FIRST_RISE_PS": 43432,
        "PHASE_GATE_PS": 100, "PHASE_GAP_DELAY_PS": 15900, "SIZING_PERIOD_PS": 105263, "SIZING_GAP_PS": 16000,
    }


def test_phase_model_clock_from_the_formulas():
    # The clock rises at (0.5 - phase / 360) T, 8 ns + 1 ns + 0.2 ns before T/2
    model = netlist.phase_model({"f_hz": 9.5e6, "t_nov_ns": 16.0, "t_input_edge_ns": 2.0})
    print(model)
    assert abs(float(model["init_phase_deg"]) - 360 * 9.2e-9 * 9.5e6) < 1e-6
    assert float(model["gap_delay"]) == pytest.approx(15.9e-9, rel=1e-9)


@pytest.mark.parametrize("t_nov_ns, refused", [(0.1, True), (0.11, False)])
def test_phase_model_needs_a_gap_beyond_one_gate(t_nov_ns, refused):
    timing = {"f_hz": 9.5e6, "t_nov_ns": t_nov_ns, "t_input_edge_ns": 0.05}
    print(f"t_nov {t_nov_ns} ns against the 0.1 ns gate: {'refused' if refused else 'accepted'}")
    for render in (netlist.phase_model, netlist.verilog_timing):
        if refused:
            with pytest.raises(GaugeError, match="no gap delay"):
                render(timing)
        else:
            render(timing)


@pytest.mark.parametrize("gap_ns, refused", [(50.0, False), (50.05, True), (60.0, True)])
def test_phase_model_refuses_a_gap_its_delay_line_swallows(gap_ns, refused):
    """At 5 MHz the gap's delay line must stay shorter than the 100 ns half period less the gap."""
    timing = {"f_hz": 5e6, "t_nov_ns": gap_ns, "t_input_edge_ns": 2.0}
    if refused:
        with pytest.raises(GaugeError, match="would swallow the phase it delays"):
            netlist.phase_model(timing)
    else:
        assert float(netlist.phase_model(timing)["gap_delay"]) == pytest.approx(49.9e-9)
