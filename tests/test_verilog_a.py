"""Verilog-A model of cbcm_pair against the extracted pair."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from obelisk_gauge import cli, design, model, netlist
from obelisk_gauge.errors import GaugeError
from pair_benches import phase_sources, run_decks_timed

ROOT = Path(__file__).resolve().parent.parent
VA = ROOT / "views" / "cbcm_pair.va"
OSDI = ROOT / "build" / "views" / "cbcm_pair.osdi"
EXTRACTED = ROOT / "build" / "extracted" / "cbcm_pair.spice"
POINTS = ("tt/27/3.3", "ss/125/2.97", "ff/-40/3.63")
DUTS_FF = (0, 10, 50, 200)
SHARE = 0.02
FLOOR_FF = 0.05
DEFAULTS_SHARE = 0.01
HAND_POINT, HAND_DUT_FF, HAND_SHARE = "tt/27/3.3", 50, 0.01
# Raise an on-resistance so that tau at 200 fF is about 200 ns against a 53 ns half period
SLOW_R_ON = 1e6
SLOW_DUT_FF = 200
APART_FF = {"ref": 10.0, "dut": 25.0}
PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def current_gap(model_a, extracted_a, vdd, f_hz):
    """Gap of the model's current from the extracted pair's, and the larger of 2 % and 0.05 fF Vdd f."""
    allowed = max(SHARE * abs(extracted_a), FLOOR_FF * 1e-15 * vdd * f_hz)
    return model_a - extracted_a, allowed


def within(model_a, extracted_a, vdd, f_hz):
    gap, allowed = current_gap(model_a, extracted_a, vdd, f_hz)
    return abs(gap) <= allowed


def worst_row(rows):
    """The row whose gap takes the largest share of its allowance."""
    return max(rows, key=lambda row: abs(row["gap"]) / row["allowed"])


def read_card(path):
    """(model name, {parameter: value}) of a model card the writer wrote."""
    text = path.read_text()
    cards = re.findall(r"^\.model\s+(\S+)\s+cbcm_pair \((.*)\)\s*$", text, re.M)
    assert len(cards) == 1, f"{path} holds {len(cards)} cbcm_pair model cards, not one"
    name, body = cards[0]
    assert f"* npair vdd_ref vdd_dut vddh vddl vss php_l phn_l dut ref {name}" in text, \
        f"{path} lacks the example instance of {name}"
    values = {}
    for word in body.split():
        key, _, value = word.partition("=")
        values[key] = float(value)
    return name, values


def deck(title, head, sizing, pairs):
    """Pairs on their own supplies, phases from the benches' phase model, currents over the benches' window.

    pairs: (tag, instance prefix, cell or model name, DUT in fF).
    """
    start, stop = netlist.measure_window(sizing)
    step_ns = sizing["bench"]["max_step_ns"]
    lines = [f"* {title}", head, "vddh vddh 0 {vdd}", "vddl vddl 0 {vddl}", phase_sources(sizing)]
    measures = []
    for tag, prefix, cell, dut_ff in pairs:
        lines += [f"vref_{tag} sup_ref_{tag} 0 {{vdd}}", f"vdut_{tag} sup_dut_{tag} 0 {{vdd}}",
                  f"{prefix}_{tag} sup_ref_{tag} sup_dut_{tag} vddh vddl 0 php_l phn_l dut_{tag} ref_{tag} {cell}"]
        if dut_ff:
            lines.append(f"cdut_{tag} dut_{tag} 0 {dut_ff}f")
        measures += [f".meas tran iref_{tag} avg i(vref_{tag}) from={start:.6g} to={stop:.6g}",
                     f".meas tran idut_{tag} avg i(vdut_{tag}) from={start:.6g} to={stop:.6g}"]
    lines += [f".options {netlist.SIM_OPTIONS}", f".tran {step_ns * 0.25e-9:.6g} {stop:.6g} 0 {step_ns * 1e-9:.6g}",
              *measures, ".end"]
    names = [name for tag, *_ in pairs for name in (f"iref_{tag}", f"idut_{tag}")]
    return "\n".join(lines) + "\n", names


def model_head(card, temp, vdd, vddl):
    """OSDI load, model card and corner of a model deck."""
    return "\n".join([".control", f"pre_osdi {OSDI}", ".endc", f".include {card}",
                      f".param vdd={vdd:g} vddl={vddl:g}", f".temp {temp:g}"])


def analysis_seconds(folder):
    """ngspice's own 'Total analysis time' of a run."""
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", (folder / "run.log").read_text(), re.M)
    assert len(found) == 1, f"{folder / 'run.log'} prints 'Total analysis time' {len(found)} times"
    return float(found[0])


@pytest.fixture(scope="module")
def built(sizing_path):
    """The compiled model and the extraction of the present layout, made again when it is out of date."""
    for tool in ("make", "openvaf", "ngspice", "magic", "signoff"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    print(f"make views layout extract (the Verilog-A model, the Magic layout and {model.EXTRACT_COMMAND})")
    subprocess.run(["make", "-s", "-o", str(sizing_path), "views", "layout", "extract"], cwd=ROOT, check=True)
    assert OSDI.is_file(), f"make views wrote no {OSDI}"
    assert EXTRACTED.is_file(), f"signoff extract wrote no {EXTRACTED}"
    return design.load(sizing_path)


@pytest.fixture(scope="module")
def cards(built, sizing_path, tmp_path_factory):
    """{point: (card path, model name, parameters)} written by obelisk-gauge netlist --model-point."""
    out = tmp_path_factory.mktemp("model_cards")
    command = [sys.executable, "-m", "obelisk_gauge", "netlist", "--sizing", str(sizing_path), "--out", str(out),
               "--extracted", str(EXTRACTED)]
    for point in POINTS:
        command += ["--model-point", point]
    print("running", " ".join(command[2:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, f"the card writer failed: {result.stderr}"
    found = {}
    for point in POINTS:
        path = out / "views" / f"cbcm_pair_{model.point_name(*model.parse_point(point))}.spice"
        assert path.is_file(), f"the writer wrote no {path}"
        found[point] = (path, *read_card(path))
    return found


@pytest.fixture(scope="module")
def runs(built, cards, header, tmp_path_factory):
    """Currents of the model and of the extracted pair at every point and DUT, and each run's CPU seconds."""
    sizing = built
    vddl = sizing["supply"]["vddl"]
    folder = tmp_path_factory.mktemp("verilog_a")
    jobs = {}
    for point in POINTS:
        process, temp, vdd = model.parse_point(point)
        name = model.point_name(process, temp, vdd)
        card, card_name, _ = cards[point]

        # Extracted pairs
        head = header(process, temp, vdd, vddl, EXTRACTED)
        text, names = deck(f"extracted cbcm_pair at {point}", head, sizing,
                           [(c, "xpair", "cbcm_pair", c) for c in DUTS_FF])
        jobs[f"extracted {point}"] = (text, folder / f"extracted_{name}", names)

        # Model pairs
        head = model_head(card, temp, vdd, vddl)
        text, names = deck(f"cbcm_pair model at {point}", head, sizing, [(c, "npair", card_name, c) for c in DUTS_FF])
        jobs[f"model {point}"] = (text, folder / f"model_{name}", names)

    # Add pairs whose PMOS or NMOS is far too slow to settle, and a pair with unequal branches
    _, _, values = cards[HAND_POINT]
    process, temp, vdd = model.parse_point(HAND_POINT)
    checks = {"slow_p": dict(values, r_on_p=SLOW_R_ON), "slow_n": dict(values, r_on_n=SLOW_R_ON),
              "apart": dict(values, c_eff_ref=APART_FF["ref"] * 1e-15, c_eff_dut=APART_FF["dut"] * 1e-15)}
    check_card = folder / "check_cards.spice"
    check_card.write_text("".join(model.model_line(f"cbcm_pair_{tag}", card) + "\n" for tag, card in checks.items()))
    head = model_head(check_card, temp, vdd, vddl)
    text, names = deck(f"cbcm_pair model checks at {HAND_POINT}", head, sizing,
                       [("slow_p", "npair", "cbcm_pair_slow_p", SLOW_DUT_FF),
                        ("slow_n", "npair", "cbcm_pair_slow_n", SLOW_DUT_FF), ("apart", "npair", "cbcm_pair_apart", 0)])
    jobs["model checks"] = (text, folder / "model_checks", names)

    results = run_decks_timed(jobs)
    return {label: {"values": {key: -value for key, value in values.items()}, "cpu": seconds,
                    "folder": jobs[label][1]}
            for label, (values, seconds) in results.items()}


def test_ports_follow_the_cell():
    text = VA.read_text()
    module = re.search(r"^module\s+cbcm_pair\s*\(([^)]*)\)", text, re.M)
    assert module, f"{VA} has no module cbcm_pair"
    ports = tuple(word.strip() for word in module.group(1).split(","))
    print(f"model ports {' '.join(ports)}")
    assert ports == netlist.PORTS


def test_defaults_are_the_tt_card(cards):
    _, _, values = cards["tt/27/3.3"]
    defaults = {name: float(value) for name, value in PARAMETER.findall(VA.read_text())}
    for key, fresh in values.items():
        assert key in defaults, f"{VA} has no default for {key}"
        share = abs(defaults[key] - fresh) / fresh
        print(f"{key}: default {defaults[key]:.6g}, fresh tt card {fresh:.6g}, {share * 100:.3f} %")
        assert share <= DEFAULTS_SHARE, f"the default of {key} is {share * 100:.2f} % off the fresh tt card"


@pytest.mark.parametrize("point", POINTS)
def test_currents_match_extracted_pair(runs, cards, built, point):
    f_hz = built["timing"]["f_hz"]
    _, _, vdd = model.parse_point(point)
    extracted = runs[f"extracted {point}"]["values"]
    modelled = runs[f"model {point}"]["values"]
    rows = []
    for c in DUTS_FF:
        for branch in ("iref", "idut"):
            key = f"{branch}_{c}"
            gap, allowed = current_gap(modelled[key], extracted[key], vdd, f_hz)
            rows.append({"name": f"{point} {c} fF {branch}", "gap": gap, "allowed": allowed})
            print(f"{point}, {c:>3} fF, {branch}: model {modelled[key] * 1e9:10.4f} nA, extracted "
                  f"{extracted[key] * 1e9:10.4f} nA, gap {gap * 1e9:+8.4f} nA ({gap / extracted[key] * 100:+.3f} %, "
                  f"{gap / (vdd * f_hz) * 1e15:+.4f} fF), allowed {allowed * 1e9:.4f} nA")
    worst = worst_row(rows)
    print(f"largest gap against its allowance: {worst['name']}, {abs(worst['gap']) / worst['allowed'] * 100:.1f} %")
    assert all(abs(row["gap"]) <= row["allowed"] for row in rows), \
        f"{[row['name'] for row in rows if abs(row['gap']) > row['allowed']]} are off the extracted pair"


def test_cpu_seconds_of_model_and_extracted_runs(runs):
    model_cpu = sum(runs[f"model {point}"]["cpu"] for point in POINTS)
    extracted_cpu = sum(runs[f"extracted {point}"]["cpu"] for point in POINTS)
    model_analysis = sum(analysis_seconds(runs[f"model {point}"]["folder"]) for point in POINTS)
    extracted_analysis = sum(analysis_seconds(runs[f"extracted {point}"]["folder"]) for point in POINTS)
    for point in POINTS:
        print(f"{point}: model {runs[f'model {point}']['cpu']:.2f} CPU s, "
              f"extracted {runs[f'extracted {point}']['cpu']:.2f} CPU s")
    print(f"CPU seconds of {len(POINTS)} runs: model {model_cpu:.2f}, extracted {extracted_cpu:.2f}, "
          f"ratio {model_cpu / extracted_cpu:.4f} (1 : {extracted_cpu / model_cpu:.0f})")
    print(f"ngspice's analysis time: model {model_analysis:.3f} s, extracted {extracted_analysis:.3f} s, "
          f"ratio {model_analysis / extracted_analysis:.4f}")
    assert 0 < model_cpu < extracted_cpu, "the model runs cost no less CPU than the extracted pair"


def test_dut_current_by_hand(runs, cards, built):
    _, _, values = cards[HAND_POINT]
    _, _, vdd = model.parse_point(HAND_POINT)
    f_hz = built["timing"]["f_hz"]
    hand = (values["c_eff_dut"] + HAND_DUT_FF * 1e-15) * vdd * f_hz
    simulated = runs[f"model {HAND_POINT}"]["values"][f"idut_{HAND_DUT_FF}"]
    share = (simulated - hand) / hand
    print(f"{HAND_POINT}, {HAND_DUT_FF} fF: (c_eff_dut {values['c_eff_dut'] * 1e15:.4f} fF + {HAND_DUT_FF} fF) "
          f"x {vdd:g} V x {f_hz / 1e6:g} MHz = {hand * 1e9:.3f} nA, model {simulated * 1e9:.3f} nA, "
          f"{share * 100:+.3f} %")
    assert abs(share) <= HAND_SHARE


@pytest.mark.parametrize("device", ["p", "n"])
def test_unsettled_node_falls_short(runs, cards, built, device):
    _, _, values = cards[HAND_POINT]
    _, _, vdd = model.parse_point(HAND_POINT)
    f_hz = built["timing"]["f_hz"]
    timing = {key: float(value) for key, value in netlist.phase_timing(built).items()}

    # Move the node for the time its phase stays above mid-swing
    # The other device settles, so the slow one alone sets the swing.
    on_time = timing["width"] + timing["edge"]
    load = values["c_eff_dut"] + SLOW_DUT_FF * 1e-15
    tau = SLOW_R_ON * load
    settled = load * vdd * f_hz
    hand = settled * (1 - math.exp(-on_time / tau))
    simulated = runs["model checks"]["values"][f"idut_slow_{device}"]
    print(f"r_on_{device} {SLOW_R_ON:g} ohm, {SLOW_DUT_FF} fF: tau {tau * 1e9:.1f} ns against {on_time * 1e9:.2f} ns "
          f"on, settled {settled * 1e9:.2f} nA, by hand {hand * 1e9:.2f} nA, model {simulated * 1e9:.2f} nA")
    assert simulated < 0.5 * settled, f"the slow {device.upper()}MOS still moves most of (C_eff + C) Vdd"
    assert abs(simulated - hand) <= 0.02 * hand


def test_each_branch_takes_its_own_load(runs, built):
    _, _, vdd = model.parse_point(HAND_POINT)
    f_hz = built["timing"]["f_hz"]
    for branch in ("ref", "dut"):
        hand = APART_FF[branch] * 1e-15 * vdd * f_hz
        simulated = runs["model checks"]["values"][f"i{branch}_apart"]
        print(f"c_eff_{branch} {APART_FF[branch]:g} fF: by hand {hand * 1e9:.3f} nA, model {simulated * 1e9:.3f} nA")
        assert abs(simulated - hand) <= HAND_SHARE * hand


# Comparison and worst-row functions of this test

VDD, F_HZ = 3.3, 9.5e6
FLOOR_A = FLOOR_FF * 1e-15 * VDD * F_HZ


@pytest.mark.parametrize("extracted_a, offset, passes", [
    (1e-6, 1.001 * SHARE * 1e-6, False),
    (1e-6, 0.999 * SHARE * 1e-6, True),
    (1e-6, -1.001 * SHARE * 1e-6, False),
    (50e-9, 1.001 * FLOOR_A, False),
    (50e-9, 0.999 * FLOOR_A, True),
    (50e-9, -1.001 * FLOOR_A, False),
], ids=["share past", "share inside", "share past below", "floor past", "floor inside", "floor past below"])
def test_comparison_at_its_limits(extracted_a, offset, passes):
    gap, allowed = current_gap(extracted_a + offset, extracted_a, VDD, F_HZ)
    arm = "2 %" if SHARE * extracted_a > FLOOR_A else "0.05 fF Vdd f"
    print(f"extracted {extracted_a * 1e9:.3f} nA, gap {gap * 1e9:+.5f} nA, allowed {allowed * 1e9:.5f} nA ({arm})")
    assert within(extracted_a + offset, extracted_a, VDD, F_HZ) is passes


@pytest.mark.parametrize("order", [0, 1])
def test_worst_row_in_either_order(order):
    rows = [{"name": "small gap", "gap": 1.0, "allowed": 4.0}, {"name": "large share", "gap": -2.0, "allowed": 5.0}]
    if order:
        rows.reverse()
    assert worst_row(rows)["name"] == "large share"


# Refusals of the card writer

def writer(sizing_path, out, point, extracted=EXTRACTED):
    command = [sys.executable, "-m", "obelisk_gauge", "netlist", "--sizing", str(sizing_path), "--out", str(out),
               "--extracted", str(extracted), "--model-point", point]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"{point}: exit {result.returncode}, {result.stderr.strip()!r}")
    return result


@pytest.mark.parametrize("point, extracted, words", [
    ("tt/27/3.3", "tests/cases/no_such_extracted.spice", "no extracted netlist"),
    ("sf/27/3.3", None, "unknown process 'sf'"),
    ("tt/27", None, "is not PROCESS/TEMP/VDD"),
    ("tt/hot/3.3", None, "temperature 'hot' is not a number"),
    ("tt/85/3.3", None, "no predictions at tt, 85 C, 3.3 V"),
], ids=["missing extracted netlist", "unknown process", "garbled point", "garbled temperature",
        "point not in the sizing file"])
def test_writer_refuses(built, sizing_path, tmp_path, point, extracted, words):
    out = tmp_path / "out"
    result = writer(sizing_path, out, point, ROOT / extracted if extracted else EXTRACTED)
    assert result.returncode != 0
    assert result.stderr.startswith("obelisk-gauge: error:") and words in result.stderr
    assert not out.exists(), f"the writer wrote {sorted(out.rglob('*'))} before it stopped"


@pytest.mark.parametrize("log, words", [
    ("iref_bare = -5.1e-08\n", "no value for idut_bare"),
    ("iref_bare = -5.1e-08\nidut_bare = failed\n", "'idut_bare' has no number"),
    ("iref_bare = -5.1e-08\nidut_bare = 5.1e-08\n", "gives no positive C_eff"),
], ids=["no value", "failed measure", "current of the wrong sign"])
def test_writer_refuses_a_run_without_figures(built, sizing_path, tmp_path, monkeypatch, capsys, log, words):
    monkeypatch.setattr(model.spice, "run_deck", lambda text, folder: log)
    out = tmp_path / "out"
    status = cli.main(["netlist", "--sizing", str(sizing_path), "--out", str(out), "--extracted", str(EXTRACTED),
                       "--model-point", "tt/27/3.3"])
    message = capsys.readouterr().err
    print(f"exit {status}, {message.strip()!r}")
    assert status == 1 and words in message
    assert not out.exists(), f"the writer wrote {sorted(out.rglob('*'))} before it stopped"


def test_point_names():
    assert model.parse_point("ff/-40/3.63") == ("ff", -40.0, 3.63)
    assert model.point_name("ff", -40.0, 3.63) == "ff_-40_3.63"
    assert model.card_name("ff", -40.0, 3.63) == "cbcm_pair_ff_m40_3p63"
    with pytest.raises(GaugeError, match="the supply is nan"):
        model.parse_point("tt/27/nan")
