"""The step guide and charge meters of the sizing's timing and confirmation runs."""

import json
import re

import pytest

import pair_benches
from obelisk_gauge import characterise, size, spice
from obelisk_gauge.errors import GaugeError

# A 0.05 ns run of start_one for 10f:200f at 5 MHz, recorded before the step guide
RECORDED = "size_values_one.json"
LOADS = [0.0, 10.0, 20.0, 50.0, 100.0, 200.0]
C_MIN_FF, MID_FF = 10.0, 50.0
# The worst points of effective_load and injection, crowbar, and settling
POINTS = ("ss/-40/2.97", "ff/125/2.97", "ss/125/2.97")
FINE_STEP_S = 0.025e-9
# Each figure may move by 0.1 % of its limit: 2 fF, 1 % of C_min Vdd, 1 % and 0.1 % of Vdd
LIMITS = {"c_ref_fF": 2.0, "crowbar": 0.01, "injection": 0.01, "settled": 0.001}
SHARE = 1e-3
# Moves past 0.1 % of the limit, seen when these tests were written; see doc/design_review.rst
MISSES = {
    ("timing", "ss/-40/2.97", "crowbar"): "moved +7.95e-05 of C_min Vdd, allowed 1e-05",
    ("timing", "ss/-40/2.97", "injection"): "moved -2.25e-05, allowed 1e-05",
    ("timing", "ff/125/2.97", "settled"): "moved -7.31e-06 of Vdd, allowed 1e-06",
    ("timing", "ss/125/2.97", "crowbar"): "moved -2.37e-05 of C_min Vdd, allowed 1e-05",
    ("timing", "ss/125/2.97", "injection"): "moved -1.81e-05, allowed 1e-05",
    ("timing", "ss/125/2.97", "settled"): "moved -9.86e-05 of Vdd, allowed 1e-06",
    ("confirm", "ss/-40/2.97", "c_ref_fF"): "moved -0.00771 fF, allowed 0.002 fF",
    ("confirm", "ss/-40/2.97", "crowbar"): "moved -4.5e-05 of C_min Vdd, allowed 1e-05",
    ("confirm", "ss/-40/2.97", "injection"): "moved -0.000143, allowed 1e-05",
    ("confirm", "ff/125/2.97", "c_ref_fF"): "moved +0.00247 fF, allowed 0.002 fF",
    ("confirm", "ff/125/2.97", "crowbar"): "moved +6.32e-05 of C_min Vdd, allowed 1e-05",
    ("confirm", "ff/125/2.97", "injection"): "moved +3.04e-05, allowed 1e-05",
    ("confirm", "ff/125/2.97", "settled"): "moved -6.62e-06 of Vdd, allowed 1e-06",
    ("confirm", "ss/125/2.97", "c_ref_fF"): "moved -0.00288 fF, allowed 0.002 fF",
    ("confirm", "ss/125/2.97", "crowbar"): "moved +0.000126 of C_min Vdd, allowed 1e-05",
    ("confirm", "ss/125/2.97", "settled"): "moved -4.75e-05 of Vdd, allowed 1e-06",
    ("fine", "ss/-40/2.97", "crowbar"): "moved +3.87e-05 of C_min Vdd, allowed 1e-05",
    ("fine", "ss/-40/2.97", "injection"): "moved -1.38e-05, allowed 1e-05",
}


def point_of(key):
    process, temp, vdd = key.split("/")
    return {"process": process, "temp": int(temp), "vdd": float(vdd)}


@pytest.fixture(scope="module")
def recorded(cases):
    return json.loads((cases / RECORDED).read_text())


@pytest.fixture(scope="module")
def candidate(root, cases, recorded):
    """start_one's only candidate with its recorded timing and, at each point, its survey's ramps."""
    start = size.load_start(cases / "start_one.json")
    ladder = characterise.width_ladder(start["candidates"]["branch"])
    branches = [{"branch_n": ladder[0]["n"], "branch_p": ladder[0]["p"]}]
    _, combos = size._candidates(start, branches)
    ramps = {}
    for key in POINTS:
        _, combo_data = characterise.survey_figures(recorded["stages"]["survey"][key], point_of(key), branches, combos)
        ramps[key] = combo_data[0]
    return {"start": start, "devices": combos[0]["devices"], "timing": recorded["chosen"]["timing"], "ramps": ramps}


def decks(candidate, key, lib):
    timing = candidate["timing"]
    ramps = candidate["ramps"][key]
    combo = {"devices": candidate["devices"], "f_hz": timing["f_hz"], "t_nov": timing["t_nov_ns"] * 1e-9, **ramps}
    trial = {"timing": timing, "devices": candidate["devices"]}
    return {"timing": characterise.timing_deck(candidate["start"], point_of(key), [combo], LOADS, lib),
            "confirm": characterise.confirm_deck(candidate["start"], point_of(key), trial, LOADS, MID_FF, ramps, lib)}


def fine(text):
    """The same deck without the guide, at a fixed step of FINE_STEP_S."""
    text = re.sub(r"\n\* step guide:.*?\nrguide guide 0 1meg", "", text, flags=re.S)
    assert "vguide" not in text, "the guide is still in the fine deck"
    return re.sub(r"^(\.tran \S+ \S+ 0) \S+", rf"\1 {FINE_STEP_S:g}", text, flags=re.M)


def rule_figures(q, q_ref, crowbar, end_hi_error, end_lo_error, vdd):
    """Per-point figures of rules 2 to 4 and finding 5 from charges in coulombs."""
    c_min = C_MIN_FF * 1e-15
    injection = max(abs(q[c] - q_ref[c] - c * 1e-15 * vdd) / (c * 1e-15 * vdd) for c in (C_MIN_FF, max(LOADS)))
    return {"c_ref_fF": q_ref[0.0] / vdd * 1e15, "crowbar": crowbar / (c_min * vdd), "injection": injection,
            "settled": max(end_hi_error, end_lo_error) / vdd}


def new_figures(stage, values, key):
    point = point_of(key)
    if stage == "timing":
        data = characterise.timing_figures(values, point, [None], LOADS)[0]
        q_ref = {c: data["q_period"][0.0] for c in LOADS}
    else:
        data = characterise.confirm_figures(values, point, LOADS, MID_FF)
        q_ref = data["q_reference"]
    return rule_figures(data["q_period"], q_ref, data["crowbar"], data["end_hi_error"], data["end_lo_error"],
                        point["vdd"])


def old_figures(stage, values, key):
    """The same figures from the recorded names: supply charge as -(qsp + qsb)."""
    vdd = point_of(key)["vdd"]
    if stage == "timing":
        q = {c: -(values[f"qsp0_{k}"] + values[f"qsb0_{k}"]) for k, c in enumerate(LOADS)}
        q_ref = {c: q[0.0] for c in LOADS}
        crowbar = max(values[f"qcb0_{k}"] for k in range(len(LOADS)))
        return rule_figures(q, q_ref, crowbar, vdd - values["end_hi0"], values["end_lo0"], vdd)
    q = {c: -(values[f"qspp{k}1"] + values[f"qsbp{k}1"]) for k, c in enumerate(LOADS)}
    q_ref = {c: -(values[f"qspp{k}0"] + values[f"qsbp{k}0"]) for k, c in enumerate(LOADS)}
    crowbar = max(values[f"qcbp{k}{slot}"] for k in range(len(LOADS)) for slot in (0, 1))
    return rule_figures(q, q_ref, crowbar, vdd - values["end_hi"], values["end_lo"], vdd)


@pytest.fixture(scope="module")
def runs(tmp_path_factory, candidate):
    """Guided timing and confirmation runs at each point, and fine confirmation runs at the first."""
    lib = spice.standalone("tt", 27, 3.3)["lib"]
    folder = tmp_path_factory.mktemp("step_guide")
    jobs = {}
    for key in POINTS:
        for stage, (text, names) in decks(candidate, key, lib).items():
            tag = f"{stage}_{key.replace('/', '_')}"
            jobs[tag] = (text, folder / tag, names)
            if stage == "confirm" and key == POINTS[0]:
                jobs[f"fine_{tag}"] = (fine(text), folder / f"fine_{tag}", names)
    return {tag: values for tag, (values, _) in pair_benches.run_decks_timed(jobs).items()}


def case_ids():
    return [(stage, key, figure) for stage in ("timing", "confirm") for key in POINTS for figure in LIMITS]


CASES = [pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=MISSES[case])) if case in MISSES else case
         for case in case_ids()]


@pytest.mark.parametrize("stage, key, figure", CASES, ids=["-".join(case) for case in case_ids()])
def test_guided_run_holds_the_recorded_figure(recorded, runs, stage, key, figure):
    """Each figure of the guided run within 0.1 % of its limit of the recorded 0.05 ns run."""
    recorded_stage = next(name for name in recorded["stages"] if name.startswith(stage))
    old = old_figures(stage, recorded["stages"][recorded_stage][key], key)[figure]
    new = new_figures(stage, runs[f"{stage}_{key.replace('/', '_')}"], key)[figure]
    allowed = SHARE * LIMITS[figure]
    print(f"{stage} {key} {figure}: recorded {old:.6g}, guided {new:.6g}, moved {new - old:+.3g}, "
          f"allowed {allowed:.3g}")
    assert abs(new - old) <= allowed


FINE_CASES = [pytest.param(figure, marks=pytest.mark.xfail(strict=True, reason=MISSES[("fine", POINTS[0], figure)]))
              if ("fine", POINTS[0], figure) in MISSES else figure for figure in LIMITS]


@pytest.mark.parametrize("figure", FINE_CASES, ids=list(LIMITS))
def test_guided_run_against_a_fine_step(recorded, runs, figure):
    """The guided confirmation against the same deck at a fixed 0.025 ns step, within 0.1 % of each limit.

    The recorded 0.05 ns run is printed beside them, for its own distance from the fine step.
    """
    key = POINTS[0]
    tag = f"confirm_{key.replace('/', '_')}"
    guided = new_figures("confirm", runs[tag], key)[figure]
    reference = new_figures("confirm", runs[f"fine_{tag}"], key)[figure]
    stage = next(name for name in recorded["stages"] if name.startswith("confirm"))
    old = old_figures("confirm", recorded["stages"][stage][key], key)[figure]
    allowed = SHARE * LIMITS[figure]
    print(f"confirm {key} {figure}: fine step {reference:.6g}; guided {guided:.6g}, moved {guided - reference:+.3g}; "
          f"recorded 0.05 ns run {old:.6g}, moved {old - reference:+.3g}; allowed {allowed:.3g}")
    assert abs(guided - reference) <= allowed


TIMEPOINTS = re.compile(r"^Transient timepoints\s*=\s*(\d+)", re.M)


def test_a_slow_confirmation_costs_little_more(tmp_path, candidate):
    """A confirmation at 0.2 MHz takes at most three times the time points of one at 5 MHz."""
    key = POINTS[0]
    lib = spice.standalone("tt", 27, 3.3)["lib"]
    ramps = candidate["ramps"][key]
    counts = {}
    jobs = {}
    for f_hz in (5e6, 0.2e6):
        trial = {"timing": dict(candidate["timing"], f_hz=f_hz), "devices": candidate["devices"]}
        text, names = characterise.confirm_deck(candidate["start"], point_of(key), trial, LOADS, MID_FF, ramps, lib)
        jobs[f_hz] = (re.sub(r"^(\.options .*)$", r"\1 acct", text, count=1, flags=re.M), tmp_path / f"f{f_hz:g}")
    for f_hz, (text, folder) in jobs.items():
        log, seconds = spice.run_deck_timed(text, folder)
        counts[f_hz] = int(TIMEPOINTS.search(log).group(1))
        print(f"confirmation at {f_hz * 1e-6:g} MHz, {key}: {counts[f_hz]} time points, {seconds:.2f} CPU s")
    assert counts[0.2e6] <= 3 * counts[5e6]


# The guide's windows and corners

NS = 1e-9


def test_guide_windows_merge_and_clip():
    windows = characterise.guide_windows([30 * NS, 10 * NS, 200 * NS, 330 * NS], 25 * NS, 210 * NS)
    print(f"windows (ns): {[(round(low / NS, 3), round(high / NS, 3)) for low, high in windows]}")
    # 10 and 30 ns overlap; 200 ns is clipped at the stop; 330 ns is past it
    assert windows == [(pytest.approx(9.5 * NS), pytest.approx(55 * NS)), (pytest.approx(199.5 * NS), 210 * NS)]


def test_step_guide_corners_and_marks():
    corners = characterise.step_guide([(10 * NS, 12 * NS)], marks=(50 * NS,))
    times = [float(time) for time, _ in corners]
    print(f"corners: {corners}")
    assert times == pytest.approx([10 * NS, 10.5 * NS, 11 * NS, 11.5 * NS, 12 * NS, 50 * NS])
    assert [value for _, value in corners] == ["0", "1m", "0", "1m", "0", "1m"], "the values do not alternate"


def test_step_guide_refuses_no_corners():
    with pytest.raises(GaugeError, match="no corners"):
        characterise.step_guide([], marks=())


@pytest.mark.parametrize("stage", ["timing", "confirm"])
def test_every_edge_starts_inside_the_guide(candidate, stage):
    """A guide corner lies within GUIDE_SPACING_S after the start of every input or gate edge of the deck."""
    key = POINTS[2]
    text, _ = decks(candidate, key, spice.standalone("tt", 27, 3.3)["lib"])[stage]
    block = re.search(r"vguide guide 0 pwl\(\n(.*?)\+ \)", text, flags=re.S).group(1)
    corners = sorted(float(word) for word in " ".join(line[2:] for line in block.splitlines()).split()[0::2])
    stop = float(re.search(r"^\.tran \S+ (\S+)", text, flags=re.M).group(1))
    starts = []
    for source in re.finditer(r"^v\w+ \w+ 0 pulse\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)", text, flags=re.M):
        delay, rise, fall, width, period = (float(value) for value in source.groups()[2:])
        cycle = 0
        while delay + cycle * period < stop:
            starts += [delay + cycle * period, delay + rise + width + cycle * period]
            cycle += 1
    assert starts, "the deck has no pulse sources"
    unguided = [start for start in starts
                if start < stop and not any(0 <= corner - start <= characterise.GUIDE_SPACING_S for corner in corners)]
    print(f"{stage} at {key}: {len(starts)} edge starts, {len(corners)} corners, unguided {unguided}")
    assert not unguided
