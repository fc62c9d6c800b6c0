"""Charge bench and its post script."""

import csv
import subprocess
import sys

import pytest

from obelisk_gauge import design, estimate, netlist, post, spice
from obelisk_gauge.errors import GaugeError
from pair_benches import run_decks, write_cell

TYPICAL = ("tt", 27, 3.3)
VDD = 3.3
F_HZ = 5e6
# Vdd f of the 5 MHz case: one fF draws 16.5 nA
AMPS_PER_FF = 1e-15 * VDD * F_HZ
LIMIT_PCT = 3.0


@pytest.fixture
def charge_sizing(cases):
    return design.load(cases / "sizing_charge.json")


def write_charge_log(path, sizing, estimates_ff, charges_ff, vdd=VDD, drop=None):
    """Write a charge bench log: each pair reads estimates_ff[c] and takes charges_ff[c][k] fF times Vdd."""
    window = netlist.measure_window(sizing)
    rows = [("vdd_bench", vdd, window)]
    ref_ff = 1.6
    for c_ff in netlist.CHARGE_CAPS_FF:
        rows += [(f"iref_{c_ff}", -ref_ff * AMPS_PER_FF, window),
                 (f"idut_{c_ff}", -(ref_ff + estimates_ff[c_ff]) * AMPS_PER_FF, window),
                 (f"vsup_{c_ff}", vdd, window)]
        for k, charge_window in enumerate(netlist.charge_windows(sizing)):
            rows.append((f"q_{c_ff}_{k}", charges_ff[c_ff][k] * 1e-15 * vdd, charge_window))
    lines = ["  Measurements for Transient Analysis", ""]
    lines += [f"{name:<20}=  {value:.12e} from=  {start:.6e} to=  {stop:.6e}"
              for name, value, (start, stop) in rows if name != drop]
    path.write_text("\n".join(lines) + "\n")
    return path


def steady(c_ff, gap_pct=0.0):
    """Charges of every period for a pair whose C_q sits gap_pct above the estimate."""
    return [c_ff * (1 + gap_pct / 100)] * 4


# Windows from the sizing file

def test_windows_by_hand(charge_sizing):
    # Period 200 ns, skip 2 periods, measure 4
    # Opening delay: middles (4 + 6)/2 = 5 and (8 + 10)/2 = 9 ns, centred at 7 ns
    # Closing delay: middles (5 + 3)/2 = 4 and (7 + 9)/2 = 8 ns, centred at 6 ns
    # First window 400 + 7 = 407 ns to 400 + 100 + 6 = 506 ns
    windows = netlist.charge_windows(charge_sizing)
    print(f"charge windows: {[(round(a * 1e9, 6), round(b * 1e9, 6)) for a, b in windows]} ns")
    expected = [((400 + 200 * k + 7) * 1e-9, (500 + 200 * k + 6) * 1e-9) for k in range(4)]
    assert [bound for window in windows for bound in window] == pytest.approx(
        [bound for window in expected for bound in window], abs=1e-15)


def test_windows_need_gate_delays(charge_sizing):
    del charge_sizing["predictions"]["ss/125/2.97"]["gate_delays_ns"]["gp_rise"]
    with pytest.raises(GaugeError, match="gate delay") as refused:
        netlist.charge_windows(charge_sizing)
    print(f"refused: {refused.value}")


def test_window_bound_outside_a_gate_gap_is_refused(charge_sizing):
    # Closing middles 4 and 20 ns centre at 12 ns, past tt's NMOS turn-on at 7.5 + 3 = 10.5 ns
    charge_sizing["predictions"]["ss/125/2.97"]["gate_delays_ns"].update(gp_rise=20.0, gn_rise=20.0)
    with pytest.raises(GaugeError, match="outside the gate gap at tt/27/3.3") as refused:
        netlist.charge_windows(charge_sizing)
    print(f"refused: {refused.value}")

    # Just inside: middles 4 and 16.9 ns centre at 10.45 ns
    charge_sizing["predictions"]["ss/125/2.97"]["gate_delays_ns"].update(gp_rise=16.9, gn_rise=16.9)
    windows = netlist.charge_windows(charge_sizing)
    print(f"closing bound {(windows[0][1] - 500e-9) * 1e9:.3f} ns after the middle of the gap")
    assert windows[0][1] == pytest.approx(510.45e-9, abs=1e-15)


# Gap figure

@pytest.mark.parametrize("gap_pct, past", [(3.01, True), (2.99, False), (-2.99, False), (-3.01, True)])
def test_gap_on_each_side_of_the_limit(tmp_path, charge_sizing, gap_pct, past):
    # C_q = C / (1 - g) gives |C - C_q| / C_q = |g|, with C_q above C for g > 0
    c_q_share = 1 / (1 - gap_pct / 100)
    charges = {20: [20 * c_q_share] * 4, 200: steady(200)}
    log = write_charge_log(tmp_path / "run.log", charge_sizing, {20: 20.0, 200: 200.0}, charges)
    figure = post.charge_figures(log, charge_sizing)["charge_gap_pct"]
    print(f"C_q {20 * c_q_share:.5f} fF against 20 fF: charge_gap_pct {figure:.5f} %, limit {LIMIT_PCT} %")
    assert figure == pytest.approx(abs(gap_pct), abs=1e-6)
    assert (figure > LIMIT_PCT) is past


def test_gap_by_hand(tmp_path, charge_sizing):
    # 20 fF pair: estimate 20, C_q 20.5 fF, gap 0.5/20.5 = 2.43902 %
    # 200 fF pair: estimate 201, C_q 200 fF, gap 1/200 = 0.5 %
    charges = {20: steady(20.5), 200: steady(200)}
    log = write_charge_log(tmp_path / "run.log", charge_sizing, {20: 20.0, 200: 201.0}, charges)
    figure = post.charge_figures(log, charge_sizing)["charge_gap_pct"]
    print(f"charge_gap_pct {figure:.6f} %, by hand 2.439024 %")
    assert figure == pytest.approx(0.5 / 20.5 * 100, rel=1e-9)


@pytest.mark.parametrize("order", ["20 fF pair worst", "200 fF pair worst"])
def test_gap_takes_the_worst_pair_and_period(charge_sizing, order):
    small, large = ([21.0, 20, 20, 20], [200, 200, 202, 200])
    if order == "200 fF pair worst":
        small, large = ([20, 20, 20.1, 20], [200, 200, 210, 200])
    gap, where = estimate.charge_gap({20: 20.0, 200: 200.0}, {20: [q * 1e-15 * VDD for q in small],
                                                             200: [q * 1e-15 * VDD for q in large]},
                                     {20: VDD, 200: VDD})
    print(f"{order}: gap {gap:.5f} % at {where}")
    assert where == ((20, 0) if order == "20 fF pair worst" else (200, 2))


def test_discharge_in_the_window_reads_200_percent(tmp_path, charge_sizing):
    charges = {20: [-20.0] * 4, 200: steady(200)}
    log = write_charge_log(tmp_path / "run.log", charge_sizing, {20: 20.0, 200: 200.0}, charges)
    figure = post.charge_figures(log, charge_sizing)["charge_gap_pct"]
    print(f"node discharged in the window: charge_gap_pct {figure:.4f} %")
    assert figure == pytest.approx(200.0, abs=1e-6)


@pytest.mark.parametrize("case", ["no charge", "missing measure", "window moved"])
def test_broken_charge_log_fails(tmp_path, charge_sizing, case):
    charges = {20: steady(20), 200: steady(200)}
    if case == "no charge":
        charges[200] = [200, 0, 200, 200]
    log = write_charge_log(tmp_path / "run.log", charge_sizing, {20: 20.0, 200: 200.0}, charges,
                           drop="q_200_3" if case == "missing measure" else None)
    if case == "window moved":
        text = log.read_text().replace("from=  4.070000e-07", "from=  4.100000e-07")
        assert text != log.read_text()
        log.write_text(text)
    with pytest.raises(GaugeError) as refused:
        post.charge_figures(log, charge_sizing)
    print(f"{case}: {refused.value}")


def test_post_command_prints_the_figure(root, cases, tmp_path, charge_sizing):
    log = write_charge_log(tmp_path / "run.log", charge_sizing, {20: 20.0, 200: 200.0},
                           {20: steady(20.2), 200: steady(200)})
    result = subprocess.run([sys.executable, "-m", "obelisk_gauge.post", "charge", "--log", str(log),
                             "--sizing", str(cases / "sizing_charge.json")],
                            cwd=root, capture_output=True, text=True)
    print(result.stdout.strip(), result.stderr.strip())
    assert result.returncode == 0
    name, _, value = result.stdout.strip().partition(" = ")
    assert name == "charge_gap_pct"
    assert float(value) == pytest.approx(0.2 / 20.2 * 100, rel=1e-5)


# Schematic runs at the typical point

def charge_deck_with_probes(sizing, corner):
    """Charge bench plus the node voltage at each bound of its first window and the other half's charge."""
    deck = netlist.render_charge(sizing, standalone=corner)
    period = 1.0 / sizing["timing"]["f_hz"]
    start, stop = netlist.charge_windows(sizing)[0]
    lines = [f".meas tran v_open find v(dut_20) at={start:.6g}",
             f".meas tran v_close find v(dut_20) at={stop:.6g}"]
    # Shift each window by half a period onto the discharge phase
    for c_ff in netlist.CHARGE_CAPS_FF:
        for k, (start, stop) in enumerate(netlist.charge_windows(sizing)):
            lines.append(f".meas tran other_{c_ff}_{k} integ i(vq_{c_ff}) from={start + period / 2:.6g} "
                         f"to={stop + period / 2:.6g}")
    body, end = deck.rsplit(".end", 1)
    return body + "\n".join(lines) + "\n.end" + end


@pytest.fixture(scope="module")
def typical_runs(tmp_path_factory, sizing_path):
    """Charge and offset benches on the schematic at tt, 27 C, 3.3 V: the sizing, the probes and the logs."""
    sizing = design.load(sizing_path)
    folder = tmp_path_factory.mktemp("typical")
    cell = write_cell(folder / "cell", netlist.render_cell(sizing))
    corner = spice.standalone(*TYPICAL, netlist=cell)
    probes = ["v_open", "v_close"] + [f"other_{c_ff}_{k}" for c_ff in netlist.CHARGE_CAPS_FF
                                      for k in range(sizing["bench"]["measure_periods"])]
    values = run_decks({
        "charge": (charge_deck_with_probes(sizing, corner), folder / "charge", probes),
        "offset": (netlist.render_offset(sizing, standalone=corner), folder / "offset", ["vdd_bench"]),
    })
    return sizing, values["charge"], {name: folder / name / "run.log" for name in ("charge", "offset")}


def test_charge_against_node_swing_by_hand(typical_runs):
    sizing, probes, logs = typical_runs
    windows = netlist.charge_windows(sizing)
    v_open, v_close = probes["v_open"], probes["v_close"]
    charge = post.read_measures(logs["charge"], {"q_20_0": windows[0]})["q_20_0"]
    vdd = TYPICAL[2]

    # C_q against the bench capacitor times the node's swing over the window, both over Vdd
    c_q = charge / vdd * 1e15
    hand = 20 * (v_close - v_open) / vdd
    print(f"node {v_open:.5f} V to {v_close:.5f} V; C_q {c_q:.4f} fF, 20 fF times the swing over Vdd {hand:.4f} fF")
    assert v_open < 0.1 * vdd and v_close > 0.9 * vdd, "the window is not on the charge phase"
    assert c_q == pytest.approx(hand, rel=0.01)


def test_gap_with_the_window_on_each_phase(typical_runs):
    sizing, probes, logs = typical_runs
    figure = post.charge_figures(logs["charge"], sizing)["charge_gap_pct"]

    # Recompute with the discharge half's charges
    vdd, pairs = post.bench_currents(logs["charge"], sizing, netlist.CHARGE_CAPS_FF)
    f_hz = sizing["timing"]["f_hz"]
    estimates = {c_ff: estimate.estimate({"vdd": vdd, "f": f_hz, "i_ref": i_ref, "i_dut": i_dut}, sizing)["c_fF"]
                 for c_ff, (i_ref, i_dut) in pairs.items()}
    charges = {c_ff: [probes[f"other_{c_ff}_{k}"] for k in range(sizing["bench"]["measure_periods"])]
               for c_ff in pairs}
    other, where = estimate.charge_gap(estimates, charges, {c_ff: vdd for c_ff in pairs})
    print(f"charge_gap_pct {figure:.4f} % with the window on the charge phase, {other:.3f} % on the "
          f"discharge phase (worst at {where})")
    assert figure < LIMIT_PCT
    assert other == pytest.approx(200, abs=10)


def test_estimator_matches_the_offset_post(root, tmp_path, typical_runs, sizing_path):
    sizing, _, logs = typical_runs
    vdd, pairs = post.bench_currents(logs["offset"], sizing, post.OFFSET_PAIRS)
    figures = post.offset_figures(logs["offset"], sizing)
    from_post = {0: figures["zero_cal"], 5: figures["err_5f"] + 5, 10: figures["err_10f"] + 10}

    # Hand the bench's currents to the estimator as a tester file
    readings = tmp_path / "readings.csv"
    with readings.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["site", "vdd_V", "f_Hz", "i_ref_A", "i_dut_A"])
        for c_ff in from_post:
            writer.writerow([f"pair_{c_ff}", repr(vdd), repr(sizing["timing"]["f_hz"]), repr(pairs[c_ff][0]),
                             repr(pairs[c_ff][1])])
    result = tmp_path / "result.csv"
    run = subprocess.run([sys.executable, "-m", "obelisk_gauge", "estimate", str(readings), "--sizing",
                          str(sizing_path), "--out", str(result)], cwd=root, capture_output=True, text=True)
    print(run.stdout.strip(), run.stderr.strip())
    assert run.returncode == 0
    with result.open(newline="") as handle:
        rows = {row["site"]: float(row["c_fF"]) for row in csv.DictReader(handle)}
    for c_ff, value in from_post.items():
        print(f"{c_ff} fF pair: estimator {rows[f'pair_{c_ff}']:.10g} fF, offset post {value:.10g} fF")
        assert rows[f"pair_{c_ff}"] == pytest.approx(value, rel=1e-9, abs=1e-12)
