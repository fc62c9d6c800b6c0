"""Sizing tool figures against second simulations."""

import math

import pytest

from obelisk_gauge import kit, netlist, spice
from pair_benches import gate_edge_starts, input_edges, pair_deck, write_cell

TYPICAL = ("tt", 27, 3.3)
EDGE_CAUSE = {
    "gp_fall": ("php_l", "rise", "fall"),
    "gp_rise": ("php_l", "fall", "rise"),
    "gn_rise": ("phn_l", "rise", "rise"),
    "gn_fall": ("phn_l", "fall", "fall"),
}
BIAS_STEPS = 12


def prediction(sizing, process, temp, vdd):
    return sizing["predictions"][f"{process}/{temp}/{vdd}"]


def held_off_pair(sizing, node, supply, bare=False):
    """The two branch devices at one node, gates at their off levels."""
    views = netlist.device_views(sizing)
    lines = []
    for name, role, gate, rail in (("P", "branch_p", "g_off_p", supply), ("N", "branch_n", "0", "0")):
        view = dict(views[role])
        if bare:
            view["ad"] = view["pd"] = "0"
        lines.append(f"X{name}{node} {node} {gate} {rail} {rail} {view['model']} w={view['w_um']} "
                     f"l={view['l_um']} ad={view['ad']} as={view['ad']} pd={view['pd']} ps={view['pd']}")
    return lines


def close(tool, second, tolerance):
    return abs(tool - second) <= tolerance * abs(second)


# Edge charge against the cell's supply charge

def test_edge_charge_against_cell_charge_integral(tmp_path, sizing, cell_text, header, run_decks):
    process, temp, vdd = TYPICAL
    tool = prediction(sizing, process, temp, vdd)
    period = 1.0 / sizing["timing"]["f_hz"]
    first = sizing["bench"]["skip_periods"] * period
    cell_path = write_cell(tmp_path, cell_text)

    # Integrate one period of the reference supply
    measures = [
        "vg_off_p g_off_p 0 {vdd}",
        "vsup_off sup_off 0 {vdd}",
        "vnode node 0 pwl(0 0 1n 0 101n {vdd})",
        *held_off_pair(sizing, "node", "sup_off"),
        f".meas tran q_period integ i(vref) from={first:.6g} to={first + period:.6g}",
        ".meas tran q_node integ i(vnode) from=1e-09 to=1.01e-07",
    ]
    deck = pair_deck("edge charge of the reference branch", header(process, temp, vdd, 1.8, cell_path),
                     sizing, sizing["bench"]["skip_periods"] + 2, measures)
    values = run_decks({"cell": (deck, tmp_path / "run", ["q_period", "q_node"])})["cell"]
    c_l = -values["q_node"] / vdd
    q_e = -values["q_period"] - c_l * vdd
    print(f"{process}, {temp} C, {vdd} V: cell supply charge {-values['q_period'] * 1e15:.4f} fC a period, "
          f"device load {c_l * 1e15:.4f} fF, so Q_e {q_e * 1e15:.4f} fC; the tool has "
          f"{tool['q_e_fC']['0']:.4f} fC and C_L {tool['c_l_fF']:.4f} fF")
    assert close(tool["q_e_fC"]["0"] * 1e-15, q_e, 0.10), "the tool's Q_e is more than 10 % from the cell's"


# Gate edges and delays against the cell

@pytest.mark.parametrize("process, temp, vdd", [("ff", -40, 3.63), ("ss", 125, 2.97)])
def test_gate_edges_against_cell_transient(tmp_path, sizing, cell_text, header, run_decks, process, temp, vdd):
    tool = prediction(sizing, process, temp, vdd)
    cell_path = write_cell(tmp_path, cell_text)
    starts = gate_edge_starts(sizing, 1)
    inputs = input_edges(sizing, 1)

    # Read edges and delays off the second period
    measures, names = [], []
    for edge, (phase, in_way, way) in EDGE_CAUSE.items():
        gate = edge[:2]
        first, last = ("0.1", "0.9") if way == "rise" else ("0.9", "0.1")
        start = starts[gate, way]
        measures.append(f".meas tran {edge}_edge trig v(x1.{gate}) val={{{first}*vdd}} {way}=1 td={start:.6g} "
                        f"targ v(x1.{gate}) val={{{last}*vdd}} {way}=1 td={start:.6g}")
        measures.append(f".meas tran {edge}_delay trig v({phase}) val={{vddl/2}} {in_way}=1 "
                        f"td={inputs[phase, in_way]:.6g} targ v(x1.{gate}) val={{vdd/2}} {way}=1 td={start:.6g}")
        names += [f"{edge}_edge", f"{edge}_delay"]
    deck = pair_deck(f"gate edges at {process}, {temp} C, {vdd} V",
                     header(process, temp, vdd, sizing["supply"]["vddl"], cell_path), sizing, 3, measures)
    values = run_decks({"cell": (deck, tmp_path / "run", names)})["cell"]

    misses = []
    for edge in EDGE_CAUSE:
        for kind, table, tolerance in (("edge", "gate_edges_ns", 0.15), ("delay", "gate_delays_ns", 0.15)):
            cell_ns = values[f"{edge}_{kind}"] * 1e9
            tool_ns = tool[table][edge]
            print(f"{process}, {temp} C, {vdd} V: {edge} {kind} cell {cell_ns:.3f} ns, tool {tool_ns:.3f} ns")
            if not close(tool_ns, cell_ns, tolerance):
                misses.append(f"{edge} {kind}: tool {tool_ns:.3f} ns, cell {cell_ns:.3f} ns")
    assert not misses, "the tool's gate timing is more than 15 % from the cell's: " + "; ".join(misses)


# Device load against small-signal capacitance

def test_device_load_against_small_signal_capacitance(tmp_path, sizing, run_decks):
    process, temp, vdd = TYPICAL
    tool = prediction(sizing, process, temp, vdd)
    lib = spice.standalone(process, temp, vdd)["lib"]
    frequency = 1e6

    # Bias copies of the held-off pair across the swing
    lines = [f"* branch node capacitance against bias at {process}, {temp} C, {vdd} V",
             kit.corner_models(lib, process), f".temp {temp}", f"vsup sup 0 {vdd}", f"vg_off_p g_off_p 0 {vdd}"]
    names = []
    for step in range(BIAS_STEPS + 1):
        bias = vdd * step / BIAS_STEPS
        for tag, bare in (("all", False), ("bare", True)):
            node = f"n{tag}{step}"
            lines.append(f"v{node} {node} 0 dc {bias:.6g} ac 1")
            lines += held_off_pair(sizing, node, "sup", bare)
            names.append(f"c_{tag}{step}")
    lines += [".control", f"ac lin 1 {frequency:g} {frequency:g}"]
    lines += [f"let c_{name[2:]} = -imag(i(vn{name[2:]}))/(2*pi*{frequency:g})" for name in names]
    lines += [f"print c_{name[2:]}" for name in names]
    lines += [".endc", ".end"]
    values = run_decks({"ac": ("\n".join(lines) + "\n", tmp_path / "ac", names)})["ac"]

    # Average C(V) over the swing
    def average(tag):
        samples = [values[f"c_{tag}{step}"] for step in range(BIAS_STEPS + 1)]
        area = sum((low + high) / 2 for low, high in zip(samples, samples[1:])) / BIAS_STEPS
        return area * 1e15

    second = {"c_l_fF": average("all"), "c_overlap_fF": average("bare")}
    second["c_junction_fF"] = second["c_l_fF"] - second["c_overlap_fF"]
    for name, value in second.items():
        print(f"{name}: tool {tool[name]:.4f} fF, small-signal average {value:.4f} fF")
    for name, value in second.items():
        assert close(tool[name], value, 0.05), f"{name}: tool {tool[name]:.4f} fF, small signal {value:.4f} fF"


# On-resistance at a smaller drain voltage

def test_on_resistance_against_operating_point(tmp_path, sizing, run_decks):
    process, temp, vdd = TYPICAL
    tool = prediction(sizing, process, temp, vdd)
    lib = spice.standalone(process, temp, vdd)["lib"]
    views = netlist.device_views(sizing)
    small = 0.02

    # Bias each branch device fully on
    lines = [f"* branch on-resistance at {small} V", kit.corner_models(lib, process), f".temp {temp}", f"vsup sup 0 {vdd}"]
    for name, role, drain, gate, rail in (("p", "branch_p", f"{vdd - small:.6g}", "0", "sup"),
                                          ("n", "branch_n", f"{small:.6g}", "sup", "0")):
        view = views[role]
        lines += [f"vd{name} d{name} 0 {drain}",
                  f"X{name} d{name} {gate} {rail} {rail} {view['model']} w={view['w_um']} l={view['l_um']} "
                  f"ad={view['ad']} as={view['ad']} pd={view['pd']} ps={view['pd']}"]
    lines += [".control", "op", f"let r_p = {small}/abs(i(vdp))", f"let r_n = {small}/abs(i(vdn))",
              "print r_p r_n", ".endc", ".end"]
    values = run_decks({"op": ("\n".join(lines) + "\n", tmp_path / "op", ["r_p", "r_n"])})["op"]
    for side in ("p", "n"):
        print(f"R_on {side.upper()}: tool {tool[f'r_on_{side}_ohm']:.1f} ohm at 50 mV, "
              f"{values[f'r_{side}']:.1f} ohm at {small * 1e3:g} mV")
        assert close(tool[f"r_on_{side}_ohm"], values[f"r_{side}"], 0.05)


# Settling against the RC hand figure

def test_settling_against_hand_figure(sizing):
    process, temp, vdd = "ss", 125, 2.97
    tool = prediction(sizing, process, temp, vdd)
    c_max = sizing["range"]["c_max_fF"] * 1e-15
    r_on = max(tool["r_on_n_ohm"], tool["r_on_p_ohm"])
    hand_ns = math.log(1000) * r_on * (c_max + tool["c_l_fF"] * 1e-15) * 1e9
    print(f"{process}, {temp} C, {vdd} V: step settling {tool['settle_ns']:.3f} ns, "
          f"ln(1000) R_on C {hand_ns:.3f} ns with R_on {r_on:.0f} ohm")
    # The simple figure runs short because R_on grows as the device leaves its linear region
    assert hand_ns < tool["settle_ns"] < 1.6 * hand_ns
    print(f"the sizing file's 6.9 R_on C figure {tool['settle_6p9_rc_ns']:.3f} ns")
    assert tool["settle_6p9_rc_ns"] == pytest.approx(hand_ns, rel=2e-3)


def test_settling_picks_the_hot_slow_point(sizing):
    row = next(row for row in sizing["rules"] if row["name"] == "settling")
    print(f"settling: worst {row['worst']} ns at {row['point']}, margin {row['margin']} ns")
    assert row["point"] == "ss/125/2.97"


# Calibrated error at 10 fF against the schematic offset bench

def test_injection_against_offset_bench(tmp_path, sizing, cell_text, run_decks):
    process, temp, vdd = TYPICAL
    tool = prediction(sizing, process, temp, vdd)
    predicted = (tool["q_e_fC"]["10"] - tool["q_e_fC"]["0"]) / vdd
    cell_path = write_cell(tmp_path, cell_text)
    deck = netlist.render_offset(sizing, standalone=spice.standalone(process, temp, vdd, netlist=cell_path))
    names = ["vdd_bench", "iref_10", "idut_10"]
    values = run_decks({"offset": (deck, tmp_path / "run", names)})["offset"]
    reading = (values["iref_10"] - values["idut_10"]) / (values["vdd_bench"] * sizing["timing"]["f_hz"]) * 1e15
    print(f"{process}, {temp} C, {vdd} V: 10 fF error, tool {predicted:+.4f} fF, schematic bench "
          f"{reading - 10:+.4f} fF")
    assert close(predicted, reading - 10, 0.30)


# Current per femtofarad against Vdd f

def test_current_per_femtofarad_by_hand(sizing):
    process, temp, vdd = TYPICAL
    tool = prediction(sizing, process, temp, vdd)
    f_hz = sizing["timing"]["f_hz"]
    hand_na = 1e-15 * vdd * f_hz * 1e9
    print(f"current per fF: tool {tool['i_dut_per_fF_nA']:.5f} nA, Vdd f {hand_na:.5f} nA")
    assert tool["i_dut_per_fF_nA"] == pytest.approx(hand_na, rel=1e-5)
    steps = [tool["i_dut_nA"]["200"] - tool["i_dut_nA"]["100"], tool["i_dut_nA"]["20"] - tool["i_dut_nA"]["10"]]
    print(f"predicted current steps 100 to 200 fF {steps[0]:.3f} nA, 10 to 20 fF {steps[1]:.3f} nA")
    assert steps[0] == pytest.approx(100 * hand_na, rel=0.01)
    assert steps[1] == pytest.approx(10 * hand_na, rel=0.05)


# Crowbar charge against meters inside the cell

def metered_cell(cell_text):
    """Copy of the cell with 0 V meters on the reference branch sources and their crowbar product."""
    lines = []
    for line in cell_text.splitlines():
        words = line.split()
        if words and words[0] == "XMPR":
            words[3] = "SPR"
            line = " ".join(words) + "\nVMSPR VDD_REF SPR 0"
        elif words and words[0] == "XMNR":
            words[3] = "SNR"
            line = " ".join(words) + "\nVMSNR SNR VSS 0"
        elif words and words[0] == ".ends":
            line = "BCB CB 0 v=min(abs(i(VMSPR)),abs(i(VMSNR)))\n" + line
        lines.append(line)
    text = "\n".join(lines) + "\n"
    assert text.count("VMSPR VDD_REF SPR 0") == 1 and text.count("VMSNR SNR VSS 0") == 1
    return text


def test_crowbar_against_cell_meters(tmp_path, sizing, cell_text, header, run_decks):
    process, temp, vdd = "ff", 125, 3.3
    tool = prediction(sizing, process, temp, vdd)
    period = 1.0 / sizing["timing"]["f_hz"]
    first = sizing["bench"]["skip_periods"] * period
    cell_path = write_cell(tmp_path, metered_cell(cell_text))
    measures = [f".meas tran q_crowbar integ v(x1.cb) from={first:.6g} to={first + period:.6g}"]
    deck = pair_deck("crowbar of the reference branch", header(process, temp, vdd, 1.8, cell_path),
                     sizing, sizing["bench"]["skip_periods"] + 2, measures)

    # Integrate with Gear at a fine step
    # Trapezoidal steps ring in the off device's source current, and abs() would keep the ringing.
    deck = deck.replace(f".options {netlist.SIM_OPTIONS}", ".options reltol=1e-4 abstol=1e-14 vntol=1e-6 method=gear")
    deck = "\n".join(line.rsplit(" ", 1)[0] + " 5e-11" if line.startswith(".tran") else line
                     for line in deck.splitlines()) + "\n"
    values = run_decks({"cell": (deck, tmp_path / "run", ["q_crowbar"])})["cell"]
    print(f"{process}, {temp} C, {vdd} V: crowbar a period, cell {values['q_crowbar'] * 1e15:.4f} fC, "
          f"tool {tool['crowbar_fC']:.4f} fC")
    assert close(tool["crowbar_fC"] * 1e-15, values["q_crowbar"], 0.5)


# Mismatch sigma against gate offsets in the cell

OFFSET_V = 0.1


def offset_cell(cell_text, device, name):
    """Copy of the cell named name with a gate offset on one branch device."""
    lines = []
    for line in cell_text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            words[1] = name
            line = " ".join(words)
        elif words and words[0] == device:
            gate = words[2]
            words[2] = f"{gate}_OFF"
            line = " ".join(words) + f"\nVOFF {gate}_OFF {gate} {OFFSET_V}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    assert "VOFF " in text, f"no device {device} in the cell"
    return text


def test_mismatch_sigma_against_cell_offsets(tmp_path, sizing, cell_text, run_decks):
    process, temp, vdd = TYPICAL
    tool = prediction(sizing, process, temp, vdd)
    c_ff = 50
    devices = {"XMND": "branch_n", "XMPD": "branch_p", "XMNR": "branch_n", "XMPR": "branch_p"}
    cells = [cell_text] + [offset_cell(cell_text, device, f"cell_{device.lower()}") for device in devices]
    cell_path = write_cell(tmp_path, "\n".join(cells))
    corner = spice.standalone(process, temp, vdd, netlist=cell_path)

    # Run one 50 fF pair per copy
    body = netlist.render_offset(sizing, standalone=corner)
    head, tail = body.split("\n.options", 1)
    head = head.split("* pair with 0 fF")[0]
    pairs, measures, names = [], [], ["vdd_bench"]
    start, stop = netlist.measure_window(sizing)
    for tag, cell in [("nominal", "cbcm_pair")] + [(device.lower(), f"cell_{device.lower()}") for device in devices]:
        pairs += [f"vref_{tag} sup_ref_{tag} 0 {{vdd}}", f"vdut_{tag} sup_dut_{tag} 0 {{vdd}}",
                  f"x_{tag} sup_ref_{tag} sup_dut_{tag} vddh vddl 0 php_l phn_l dut_{tag} ref_{tag} {cell}",
                  f"c_{tag} dut_{tag} 0 {c_ff}f"]
        for side in ("ref", "dut"):
            measures.append(f".meas tran i{side}_{tag} avg i(v{side}_{tag}) from={start:.6g} to={stop:.6g}")
            names.append(f"i{side}_{tag}")
    tran = next(line for line in tail.splitlines() if line.startswith(".tran"))
    deck = "\n".join([head, *pairs, f".options {netlist.SIM_OPTIONS}", tran,
                      f".meas tran vdd_bench avg v(vddh) from={start:.6g} to={stop:.6g}", *measures, ".end"]) + "\n"
    values = run_decks({"offsets": (deck, tmp_path / "run", names)})["offsets"]

    # Carry each sensitivity through the kit's sigma
    scale = values["vdd_bench"] * sizing["timing"]["f_hz"]

    def reading(tag):
        return (values[f"iref_{tag}"] - values[f"idut_{tag}"]) / scale

    coefficients = kit.mismatch_coefficients(sizing["kit"], sorted({sizing["devices"][role]["model"]
                                                                     for role in devices.values()}))
    total = 0.0
    for device, role in devices.items():
        shift = (reading(device.lower()) - reading("nominal")) / OFFSET_V
        geometry = sizing["devices"][role]
        sigma = coefficients[geometry["model"]] / math.sqrt(geometry["w_um"] * geometry["l_um"])
        print(f"{device}: reading moves {shift * 1e15:+.4f} fF/V, threshold sigma {sigma * 1e3:.2f} mV")
        total += (shift * sigma) ** 2
    sigma_cell = math.sqrt(total) * 1e15
    print(f"sigma of the reading at {c_ff} fF: cell {sigma_cell:.5f} fF, tool {tool['sigma_fF']:.5f} fF")
    assert close(tool["sigma_fF"], sigma_cell, 0.3)
