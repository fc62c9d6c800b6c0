"""Schematic checks of cbcm_pair in ngspice."""

import re

import pytest

from obelisk_gauge import estimate, kit, netlist, spice
from pair_benches import gate_edge_starts, input_edges, pair_deck, write_cell

BRANCH_DEVICES = ("XMPR", "XMNR", "XMPD", "XMND")
GATE_EDGES = (("gp", "fall"), ("gp", "rise"), ("gn", "rise"), ("gn", "fall"))
# A forward-biased well junction draws mA; leakage of the cell is pA to nA
JUNCTION_BOUND_A = 1e-6
# The transient C_eff must lie this close to the device sum plus edge charge
LOAD_TOLERANCE = 0.10
RAIL_BAND = 0.10


def slowest(times):
    """Return (name, value) of the longest of {name: seconds}."""
    name = max(times, key=times.get)
    return name, times[name]


def test_slowest_in_both_orders():
    print("slowest of unequal edges, both orders")
    assert slowest({"gp_rise": 2e-9, "gn_fall": 5e-9}) == ("gn_fall", 5e-9), "slowest missed the later entry"
    assert slowest({"gn_fall": 5e-9, "gp_rise": 2e-9}) == ("gn_fall", 5e-9), "slowest missed the earlier entry"


# Branch node load against the device capacitances

def scale_branch_areas(cell_text, factor):
    """Scale ad and as of the four branch devices, as a template in metres would.

    With every device's areas scaled, ngspice stops on a time step too small
    at the level shifter inputs, so only the branch devices are touched.
    """
    changed = []

    def scale(line):
        changed.append(line[1].split()[0])
        return re.sub(r"\b(ad|as)=(\S+)", lambda word: f"{word[1]}={float(word[2]) * factor:.6g}", line[1])

    pattern = r"^((?:" + "|".join(BRANCH_DEVICES) + r") .*)$"
    text = re.sub(pattern, scale, cell_text, flags=re.MULTILINE)
    assert sorted(changed) == sorted(BRANCH_DEVICES), f"scaled {changed}, not the four branch devices"
    return text


def offset_deck_with_gates(sizing, corner):
    """Offset bench with the zero pair's gate crossings measured too."""
    deck = netlist.render_offset(sizing, standalone=corner)
    lines = []
    for (gate, way), start in gate_edge_starts(sizing, sizing["bench"]["skip_periods"]).items():
        for level in (10, 90):
            lines.append(f".meas tran {gate}_{way}_{level} when v(xpair_0.{gate})={{{level / 100}*vdd}} "
                         f"{way}=1 td={start:.6g}")
    body, end = deck.rsplit(".end", 1)
    return body + "\n".join(lines) + "\n.end" + end


def branch_devices(sizing, node, gate_p, gate_n, supply, junctions):
    """The two branch devices at one node, geometry written here in um2 and um."""
    extension = sizing["layout"]["sd_extension_um"]
    lines = []
    for name, role, gate, rail in (("P", "branch_p", gate_p, supply), ("N", "branch_n", gate_n, "0")):
        device = sizing["devices"][role]
        w = device["w_um"]
        area = w * extension if junctions == "all" else 0.0
        perimeter = 2 * (w + extension) if junctions in ("all", "perimeter") else 0.0
        lines.append(f"X{name}{node} {node} {gate} {rail} {rail} {device['model']} w={w} l={device['l_um']} "
                     f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
    return "\n".join(lines)


def reference_deck(sizing, lib, process, temp, vdd, gate_times):
    """Charge runs of the devices held off, and a run with ideal gate ramps."""
    period = 1.0 / sizing["timing"]["f_hz"]
    bench = sizing["bench"]
    start = bench["skip_periods"] * period
    stop = (bench["skip_periods"] + bench["measure_periods"]) * period

    # Rebuild each gate ramp
    # A straight ramp through the 10 % and 90 % crossings stands in for the driver's edge.
    ramps = {}
    for gate, way in GATE_EDGES:
        t10, t90 = gate_times[f"{gate}_{way}_10"], gate_times[f"{gate}_{way}_90"]
        length = abs(t90 - t10) / 0.8
        ramps[gate, way] = (min(t10, t90) - 0.1 * length - start, length)
    (p_fall, p_fall_length), (p_rise, p_rise_length) = ramps["gp", "fall"], ramps["gp", "rise"]
    (n_rise, n_rise_length), (n_fall, n_fall_length) = ramps["gn", "rise"], ramps["gn", "fall"]
    gp = (f"pulse({vdd} 0 {p_fall:.6g} {p_fall_length:.6g} {p_rise_length:.6g} "
          f"{p_rise - p_fall - p_fall_length:.6g} {period:.6g})")
    gn = (f"pulse(0 {vdd} {n_rise:.6g} {n_rise_length:.6g} {n_fall_length:.6g} "
          f"{n_fall - n_rise - n_rise_length:.6g} {period:.6g})")

    # Ramp the held-off nodes slowly
    charge_runs = []
    for tag, junctions in (("all", "all"), ("noarea", "perimeter"), ("none", "none")):
        charge_runs += [f"vnode_{tag} node_{tag} 0 pwl(0 0 1n 0 101n {vdd})",
                        branch_devices(sizing, f"node_{tag}", "gp_off", "gn_off", "sup_off", junctions)]
    return "\n".join([
        "* branch node reference",
        kit.corner_models(lib, process),
        f".temp {temp}",
        f"vsup_off sup_off 0 {vdd}",
        f"vgp_off gp_off 0 {vdd}",
        "vgn_off gn_off 0 0",
        *charge_runs,
        f"vsup sup 0 {vdd}",
        f"vgp gp 0 {gp}",
        f"vgn gn 0 {gn}",
        branch_devices(sizing, "node", "gp", "gn", "sup", "all"),
        f".options {netlist.SIM_OPTIONS}",
        f".tran {bench['max_step_ns'] * 0.25e-9:.6g} {stop:.6g} 0 {bench['max_step_ns'] * 1e-9:.6g}",
        ".meas tran q_all integ i(vnode_all) from=1n to=101n",
        ".meas tran q_noarea integ i(vnode_noarea) from=1n to=101n",
        ".meas tran q_none integ i(vnode_none) from=1n to=101n",
        f".meas tran i_ideal avg i(vsup) from={start:.6g} to={stop:.6g}",
        ".end",
    ]) + "\n"


def agrees(transient_ff, reference_ff):
    return abs(transient_ff - reference_ff) <= LOAD_TOLERANCE * reference_ff


def test_branch_load_matches_device_capacitance(tmp_path, sizing, cell_text, run_decks):
    process, temp, vdd, vddl = "tt", 27, 3.3, 1.8
    f_hz = sizing["timing"]["f_hz"]
    gate_names = [f"{gate}_{way}_{level}" for gate, way in GATE_EDGES for level in (10, 90)]

    # Write the cell and its m2 copy
    cells = {
        "product": write_cell(tmp_path / "product", cell_text),
        "scaled": write_cell(tmp_path / "scaled", scale_branch_areas(cell_text, 1e-12)),
    }

    # Run the offset bench on both
    jobs = {}
    for label, cell_path in cells.items():
        corner = spice.standalone(process, temp, vdd, vddl, netlist=cell_path)
        jobs[label] = (offset_deck_with_gates(sizing, corner), cell_path.parent / "run",
                       ["vdd_bench", "idut_0"] + gate_names)
    runs = run_decks(jobs)
    c_eff = {label: estimate.raw_capacitance(-values["idut_0"], values["vdd_bench"], f_hz) * 1e15
             for label, values in runs.items()}
    edges = {f"{gate}_{way}": abs(runs["product"][f"{gate}_{way}_90"] - runs["product"][f"{gate}_{way}_10"]) * 1e9
             for gate, way in GATE_EDGES}
    print(f"transient C_eff at {process}, {temp} C, {vdd} V: {c_eff['product']:.4f} fF; "
          f"with branch areas in m2 {c_eff['scaled']:.4f} fF")
    print("gate edges 10-90 % (ns): " + ", ".join(f"{name} {value:.2f}" for name, value in edges.items()))

    # Measure the device sum
    lib = spice.standalone(process, temp, vdd, vddl)["lib"]
    deck = reference_deck(sizing, lib, process, temp, vdd, runs["product"])
    reference = run_decks({"reference": (deck, tmp_path / "reference", ["q_all", "q_noarea", "q_none", "i_ideal"])})
    reference = reference["reference"]
    static = {tag: -reference[f"q_{tag}"] / vdd * 1e15 for tag in ("all", "noarea", "none")}
    expected = -reference["i_ideal"] / (vdd * f_hz) * 1e15
    area_part = static["all"] - static["noarea"]
    print(f"device sum at the node {static['all']:.4f} fF: junctions {static['all'] - static['none']:.4f} fF "
          f"(areas {area_part:.4f} fF), overlap and the rest {static['none']:.4f} fF")
    print(f"edge charge Q_e/Vdd {expected - static['all']:.4f} fF; sum plus Q_e/Vdd {expected:.4f} fF, "
          f"band {LOAD_TOLERANCE:.0%} = {LOAD_TOLERANCE * expected:.4f} fF")

    # Check the band against areas
    assert static["all"] > 0 and area_part > 0, f"the device sum {static} fF holds no area junction"
    assert LOAD_TOLERANCE * expected < area_part, (
        f"a {LOAD_TOLERANCE:.0%} band ({LOAD_TOLERANCE * expected:.4f} fF) would hide the area junctions "
        f"({area_part:.4f} fF)")

    # Compare product and copy
    assert agrees(c_eff["product"], expected), (
        f"transient C_eff {c_eff['product']:.4f} fF is not within {LOAD_TOLERANCE:.0%} of the device sum plus "
        f"edge charge, {expected:.4f} fF")
    assert not agrees(c_eff["scaled"], expected), (
        f"with branch areas in m2, C_eff {c_eff['scaled']:.4f} fF still passes against {expected:.4f} fF")
    print(f"product within {abs(c_eff['product'] / expected - 1):.1%}, areas in m2 off by "
          f"{abs(c_eff['scaled'] / expected - 1):.1%}")


# Branch supplies up before VDDH and VDDL

def well_on_vddh(cell_text):
    """Tie both branch PMOS bulks to VDDH, the hazard the cell avoids."""
    text, count = re.subn(r"^(XMP[RD] \S+ \S+ (\S+)) \2 ", r"\1 VDDH ", cell_text, flags=re.MULTILINE)
    assert count == 2, f"moved {count} branch PMOS bulks, not 2"
    return text


def supply_order_deck(header):
    return "\n".join([
        "* branch supplies up, VDDH and VDDL down",
        header,
        "vddh vddh 0 0",
        "vddl vddl 0 0",
        "vref sup_ref 0 {vdd}",
        "vdut sup_dut 0 {vdd}",
        "vphp php_l 0 0",
        "vphn phn_l 0 0",
        "x1 sup_ref sup_dut vddh vddl 0 php_l phn_l dut ref cbcm_pair",
        ".control",
        "op",
        "let iref_dc = -i(vref)",
        "let idut_dc = -i(vdut)",
        "let ivddh_dc = -i(vddh)",
        "print iref_dc idut_dc ivddh_dc",
        ".endc",
        ".end",
    ]) + "\n"


def test_no_junction_current_with_vddh_down(tmp_path, cell_text, header, run_decks):
    print(f"bound on each branch supply: {JUNCTION_BOUND_A:g} A, decades below a forward-biased junction "
          f"(mA) and above leakage (pA to nA)")
    names = ["iref_dc", "idut_dc", "ivddh_dc"]
    product = write_cell(tmp_path / "product", cell_text)
    hazard = write_cell(tmp_path / "hazard", well_on_vddh(cell_text))

    # Run cell and hazard copy
    points = {"product tt 27 C": ("tt", 27, product), "product ff 125 C": ("ff", 125, product),
              "well on VDDH tt 27 C": ("tt", 27, hazard)}
    jobs = {label: (supply_order_deck(header(process, temp, 3.3, 0.0, cell_path)),
                    tmp_path / label.replace(" ", "_"), names)
            for label, (process, temp, cell_path) in points.items()}
    currents = run_decks(jobs)
    for label, values in currents.items():
        print(f"{label}: I(VDD_REF) {values['iref_dc']:.3e} A, I(VDD_DUT) {values['idut_dc']:.3e} A, "
              f"I(VDDH) {values['ivddh_dc']:.3e} A")

    # Hold the cell under the bound
    for label in ("product tt 27 C", "product ff 125 C"):
        for name, supply in (("iref_dc", "VDD_REF"), ("idut_dc", "VDD_DUT")):
            value = currents[label][name]
            assert abs(value) < JUNCTION_BOUND_A, (
                f"{label}: {supply} draws {value:.3e} A with VDDH and VDDL at 0 V, over {JUNCTION_BOUND_A:g} A")

    # Show the bound catches the hazard
    for name, supply in (("iref_dc", "VDD_REF"), ("idut_dc", "VDD_DUT")):
        value = currents["well on VDDH tt 27 C"][name]
        assert abs(value) > JUNCTION_BOUND_A, (
            f"with the wells on VDDH, {supply} draws only {value:.3e} A; the bound {JUNCTION_BOUND_A:g} A misses it")


# Level shifter at low VDDL against high VDDH

def shifter_measures(sizing, vddh, period_index):
    """Window extremes and delays of the shifter outputs in one period."""
    period = 1.0 / sizing["timing"]["f_hz"]
    settle = sizing["timing"]["t_nov_ns"] * 1e-9
    edge = sizing["timing"]["t_input_edge_ns"] * 1e-9
    edges = input_edges(sizing, period_index)
    lines, expected = [], {}
    for tag, phase in (("sp", "php_l"), ("sn", "phn_l")):
        # Allow t_nov to settle
        high = (edges[phase, "rise"] + edge + settle, edges[phase, "fall"])
        low = (edges[phase, "fall"] + edge + settle, edges[phase, "rise"] + period)
        for net, level_in_high in (("out", vddh), ("outb", 0.0)):
            for window_name, window, level in (("high", high, level_in_high), ("low", low, vddh - level_in_high)):
                for extreme in ("min", "max"):
                    name = f"{tag}_{net}_{window_name}_{extreme}"
                    lines.append(f".meas tran {name} {extreme} v(x1.{tag}_{net}) "
                                 f"from={window[0]:.6g} to={window[1]:.6g}")
                    expected[name] = level
            for way, out_way in (("rise", "rise" if net == "out" else "fall"),
                                 ("fall", "fall" if net == "out" else "rise")):
                name = f"{tag}_{net}_delay_{way}"
                td = edges[phase, way]
                lines.append(f".meas tran {name} trig v({phase}) val={{vddl/2}} {way}=1 td={td:.6g} "
                             f"targ v(x1.{tag}_{net}) val={{vdd/2}} {out_way}=1 td={td:.6g}")
                expected[name] = None
    return lines, expected


@pytest.mark.parametrize("process, temp", [("ss", -40), ("ff", 125)])
def test_level_shifter_swings_rail_to_rail(tmp_path, sizing, cell_text, header, run_decks, process, temp):
    vddh, vddl = 3.63, 1.62
    cell_path = write_cell(tmp_path, cell_text)
    measures, expected = shifter_measures(sizing, vddh, 1)
    deck = pair_deck(f"level shifters at {process}, {temp} C", header(process, temp, vddh, vddl, cell_path),
                     sizing, 3, measures)
    values = run_decks({f"{process} {temp} C": (deck, tmp_path / "run", list(expected))})[f"{process} {temp} C"]

    # Print the switching delays
    delays = {name: value for name, value in values.items() if expected[name] is None}
    for name, value in delays.items():
        print(f"{process}, {temp} C, VDDL {vddl} V, VDDH {vddh} V: {name} {value * 1e9:.3f} ns")
    name, value = slowest(delays)
    print(f"slowest: {name} {value * 1e9:.3f} ns")
    assert all(value > 0 for value in delays.values()), f"a delay is not positive: {delays}"

    # Hold outputs near their rails
    for name, level in expected.items():
        if level is None:
            continue
        value = values[name]
        print(f"  {name} = {value:.3f} V, rail {level} V")
        assert abs(value - level) <= RAIL_BAND * vddh, (
            f"{process}, {temp} C: {name} is {value:.3f} V, more than {RAIL_BAND:.0%} of {vddh} V from {level} V")


# Gate edge times

@pytest.mark.parametrize("process, temp, vdd", [("ff", -40, 3.63), ("ss", 125, 2.97)])
def test_gate_edges_within_budget(tmp_path, sizing, cell_text, header, run_decks, process, temp, vdd):
    budget_ns = sizing["timing"]["t_edge_max_ns"]
    cell_path = write_cell(tmp_path, cell_text)

    # Measure each edge, second period
    measures, names = [], []
    for (gate, way), start in gate_edge_starts(sizing, 1).items():
        first, last = ("0.1", "0.9") if way == "rise" else ("0.9", "0.1")
        name = f"{gate}_{way}"
        measures.append(f".meas tran {name} trig v(x1.{gate}) val={{{first}*vdd}} {way}=1 td={start:.6g} "
                        f"targ v(x1.{gate}) val={{{last}*vdd}} {way}=1 td={start:.6g}")
        names.append(name)
    deck = pair_deck(f"gate edges at {process}, {temp} C, {vdd} V",
                     header(process, temp, vdd, sizing["supply"]["vddl"], cell_path), sizing, 3, measures)
    label = f"{process} {temp} C {vdd} V"
    edges = run_decks({label: (deck, tmp_path / "run", names)})[label]

    for name, value in edges.items():
        print(f"{label}: {name} {value * 1e9:.3f} ns (budget {budget_ns} ns)")
    name, value = slowest(edges)
    print(f"{label}: slowest {name} {value * 1e9:.3f} ns")
    for name, value in edges.items():
        assert 0 < value * 1e9 <= budget_ns, (
            f"{label}: {name} takes {value * 1e9:.3f} ns, outside 0 to {budget_ns} ns")
