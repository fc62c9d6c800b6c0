"""Branch leakage in C_eff and sigma of the reading."""

import math

import pytest

from obelisk_gauge import characterise, kit, netlist, rules, size, spice
from obelisk_gauge.errors import GaugeError

NS = 1e-9
NA = 1e-9
HOT = ("ff", 125, 3.63)
DELAYS = {"gp_fall": 9 * NS, "gp_rise": 6 * NS, "gn_rise": 7 * NS, "gn_fall": 11 * NS}
LEAK = {"n": {"i_off": 0.9 * NA, "slope": 11 * NA, "shift": 18 * NA},
        "p": {"i_off": 0.05 * NA, "slope": -0.6 * NA, "shift": -0.045 * NA}}


def test_exposures_by_hand():
    # 5 MHz, 25 ns gap: 100 - 25 + 6 - 9 = 72 ns for the NMOS, 100 - 25 + 11 - 7 = 79 ns for the PMOS
    exposure = rules.exposures(5e6, 25 * NS, DELAYS)
    print(f"exposures: NMOS {exposure['n'] / NS:.3f} ns, PMOS {exposure['p'] / NS:.3f} ns")
    assert exposure["n"] == pytest.approx(72 * NS) and exposure["p"] == pytest.approx(79 * NS)


@pytest.mark.parametrize("f_hz, t_nov", [(0.0, 25 * NS), (-5e6, 25 * NS), (5e6, -NS), (math.nan, 25 * NS)],
                         ids=["zero_f", "negative_f", "negative_gap", "nan_f"])
def test_exposures_refuse_bad_timing(f_hz, t_nov):
    with pytest.raises(GaugeError, match="leakage exposure"):
        rules.exposures(f_hz, t_nov, DELAYS)


def test_leakage_charge_and_sensitivities_by_hand():
    exposure = {"n": 72 * NS, "p": 79 * NS}
    charge = rules.leakage_charge(LEAK, exposure)
    # 0.9 nA * 72 ns + 0.05 nA * 79 ns = 64.8 + 3.95 aC
    assert charge == pytest.approx(68.75e-18)
    sensitivities = rules.leakage_sensitivities(LEAK, exposure)
    print(f"leakage charge {charge * 1e18:.2f} aC, sensitivities {sensitivities}")
    assert sensitivities["dut_n"] == sensitivities["ref_n"] == pytest.approx(11 * NA * 72 * NS)
    assert sensitivities["dut_p"] == sensitivities["ref_p"] == pytest.approx(-0.6 * NA * 79 * NS)


def test_with_leakage_swaps_the_large_shift_for_the_slope():
    exposure = {"n": 72 * NS, "p": 79 * NS}
    shift_v = 0.25

    # Raw sensitivities: an edge part of 1 fC/V plus the leakage change over the shift
    raw = {f"{branch}_{side}": 1e-15 + LEAK[side]["shift"] * exposure[side] / shift_v
           for branch in ("dut", "ref") for side in ("n", "p")}
    result = rules.with_leakage(raw, LEAK, exposure, shift_v)
    for name, value in result.items():
        side = name.split("_")[1]
        expected = 1e-15 + LEAK[side]["slope"] * exposure[side]
        print(f"{name}: raw {raw[name] * 1e15:.4f} fC/V, with the slope {value * 1e15:.4f} fC/V")
        assert value == pytest.approx(expected)


# Against second simulations of the built sizing

def branch_off_currents(sizing, tmp_path, run_decks):
    """Supply current of the branch held in each phase at a DC operating point, at HOT."""
    process, temp, vdd = HOT
    views = netlist.device_views(sizing)
    lib = spice.standalone(process, temp, vdd)["lib"]

    def mos(name, d, g, s, b, view):
        return (f"X{name} {d} {g} {s} {b} {view['model']} w={view['w_um']} l={view['l_um']} ad={view['ad']} "
                f"as={view['ad']} pd={view['pd']} ps={view['pd']}")

    # Hold the node high with the PMOS on, and low with the NMOS on
    lines = [f"* branch off-state currents at {process}, {temp} C, {vdd} V", kit.corner_models(lib, process),
             f".temp {temp}", f"vhi shi 0 {vdd}", mos("PHI", "nhi", "0", "shi", "shi", views["branch_p"]),
             mos("NHI", "nhi", "0", "0", "0", views["branch_n"]),
             f"vlo slo 0 {vdd}", f"vgp gp 0 {vdd}", mos("PLO", "nlo", "gp", "slo", "slo", views["branch_p"]),
             mos("NLO", "nlo", "gp", "0", "0", views["branch_n"]),
             ".control", "op", "let i_hi = -i(vhi)", "let i_lo = -i(vlo)", "print i_hi i_lo", ".endc", ".end"]
    return run_decks({"op": ("\n".join(lines) + "\n", tmp_path / "op", ["i_hi", "i_lo"])})["op"]


def test_leakage_term_against_operating_point(tmp_path, sizing, run_decks):
    """C_leak against the branch's off current from a DC operating point, over Vdd f."""
    process, temp, vdd = HOT
    tool = sizing["predictions"][f"{process}/{temp}/{vdd}"]
    currents = branch_off_currents(sizing, tmp_path, run_decks)
    f_hz, t_nov = sizing["timing"]["f_hz"], sizing["timing"]["t_nov_ns"] * NS

    # Each phase leaks for half a period less the gap
    i_leak = (currents["i_hi"] + currents["i_lo"]) * (0.5 / f_hz - t_nov) * f_hz
    hand = i_leak / (vdd * f_hz) * 1e15
    print(f"off currents {currents['i_hi'] / NA:.4f} nA high, {currents['i_lo'] / NA:.4f} nA low; "
          f"I_leak {i_leak / NA:.4f} nA; C_leak by hand {hand:.5f} fF, tool {tool['c_leak_fF']:.5f} fF")
    assert abs(tool["c_leak_fF"] - hand) <= 0.1 * hand


def test_leakage_term_against_two_frequencies(tmp_path, root, sizing, run_decks):
    """The change of C_eff between two timing runs at f and f/5 against the change of C_leak."""
    process, temp, vdd = HOT
    key = f"{process}/{temp}/{vdd}"
    tool = sizing["predictions"][key]
    start = size.load_start(root / "design" / "start.json")
    point = {"process": process, "temp": temp, "vdd": vdd}
    lib = spice.standalone(process, temp, vdd)["lib"]
    edges = {edge: value * NS for edge, value in tool["gate_edges_ns"].items()}
    delays = {edge: value * NS for edge, value in tool["gate_delays_ns"].items()}
    t_nov = sizing["timing"]["t_nov_ns"] * NS
    loads = [0.0, 10.0]
    jobs, terms = {}, {}
    for tag, f_hz in (("fast", sizing["timing"]["f_hz"]), ("slow", sizing["timing"]["f_hz"] / 5)):
        combo = {"devices": sizing["devices"], "f_hz": f_hz, "t_nov": t_nov, "edges": edges, "delays": delays}
        text, names = characterise.timing_deck(start, point, [combo], loads, lib)
        jobs[tag] = (text, tmp_path / tag, names)
        leak = {"n": {"i_off": tool["i_off_n_nA"] * NA}, "p": {"i_off": tool["i_off_p_nA"] * NA}}
        terms[tag] = rules.leakage_charge(leak, rules.exposures(f_hz, t_nov, delays)) / vdd
    values = run_decks(jobs)
    simulated = (values["slow"]["q0_0"] - values["fast"]["q0_0"]) / vdd * 1e15
    predicted = (terms["slow"] - terms["fast"]) * 1e15
    print(f"C_eff at f/5 less at f: timing runs {simulated:.5f} fF, leakage term {predicted:.5f} fF")
    assert abs(simulated - predicted) <= 0.1 * abs(simulated)
