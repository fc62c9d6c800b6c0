"""Crossings and resolution study."""

import math
import re
from pathlib import Path

import pytest
from crossings_case import (CHARGE_ROW, META, STRETCH_ROW, TEN_ROW, TIMING, ZERO_ROW, record,
                            resolution_records, timing_records, written)

from obelisk_gauge import crossings, kit, spice
from obelisk_gauge.cli import main
from obelisk_gauge.errors import GaugeError

SS, FF = crossings.TIMING_POINTS
DOWN_COUNT = len(crossings.series_steps(TIMING, "gap_down"))
UP_COUNT = len(crossings.series_steps(TIMING, "gap_up"))


@pytest.mark.parametrize("misses, low, high", [
    # A gap that misses at 23.5 ns at ss and one that misses at 31 ns at ff
    ({(SS, "gap_down"): 3, (FF, "gap_up"): 12}, 24.0, 30.5),
    # The same misses at the other points
    ({(FF, "gap_down"): 3, (SS, "gap_up"): 12}, 24.0, 30.5),
    # Misses at the first step of both counts leave the sizing's own gap
    ({(SS, "gap_down"): 1, (FF, "gap_up"): 1}, 25.0, 25.0),
    # Misses at the last step of both counts
    ({(SS, "gap_down"): DOWN_COUNT, (FF, "gap_up"): UP_COUNT}, 25.0 - 0.5 * (DOWN_COUNT - 1),
     25.0 + 0.5 * (UP_COUNT - 1)),
    # No miss in either count: the edges are the last steps
    ({}, 1.0, 50.0),
    # Unequal edges at both points, in both orders
    ({(SS, "gap_down"): 2, (FF, "gap_down"): 5, (SS, "gap_up"): 4, (FF, "gap_up"): 9}, 24.5, 26.5),
    ({(SS, "gap_down"): 5, (FF, "gap_down"): 2, (SS, "gap_up"): 9, (FF, "gap_up"): 4}, 24.5, 26.5),
])
def test_gap_window_on_a_recorded_table(tmp_path, misses, low, high):
    meta, records = crossings.read_values(written(tmp_path, timing_records(misses)))
    window = crossings.timing_window(records, meta)
    gap_low, gap_high = window["series"]["gap_down"]["edge"], window["series"]["gap_up"]["edge"]
    print(f"misses {misses}: gap window {gap_low:g} to {gap_high:g} ns")
    assert (gap_low, gap_high) == (low, high)


def test_window_names_the_first_miss_and_its_row(tmp_path):
    meta, records = crossings.read_values(written(tmp_path, timing_records({(SS, "gap_down"): 3, (FF, "f_down"): 2})))
    window = crossings.timing_window(records, meta)
    down = {edge["point"]: edge for edge in window["series"]["gap_down"]["at"]}
    assert down[SS]["missed"] == 23.5 and down[SS]["steps"] == 3
    assert [found["row"] for found in down[SS]["misses"]] == ["zero_offset"]
    assert down[FF]["missed"] is None and down[FF]["steps"] == crossings.GAP_DOWN_STEPS
    assert window["series"]["f_down"]["edge"] == 4.5e6
    # A stretch row that misses at every step bounds nothing
    assert window["series"]["edge_up"]["edge"] == 5.0


def test_window_refuses_a_miss_at_the_sizing_timing(tmp_path):
    records = timing_records({})
    for found in records:
        if found["run"].series == "" and found["figure"] == "zero_raw":
            found["value"] = 2.01
            break
    meta, records = crossings.read_values(written(tmp_path, records))
    with pytest.raises(GaugeError, match="at the sizing's own timing"):
        crossings.timing_window(records, meta)


@pytest.mark.parametrize("width", [1, 4])
@pytest.mark.parametrize("miss_at, taken", [(1, 1), (3, 3), (DOWN_COUNT, DOWN_COUNT), (None, DOWN_COUNT)])
def test_search_stops_at_the_first_miss(miss_at, taken, width):
    asked = []

    def held(number, step):
        asked.append(number)
        return number != miss_at

    steps = crossings.series_steps(TIMING, "gap_down")
    found = crossings.search(steps, held, width)
    print(f"miss at {miss_at}, {width} at once: steps asked {sorted(asked)}")
    assert [number for number, _, _ in found] == list(range(1, taken + 1))
    assert [held for _, _, held in found] == [True] * (taken - 1) + [miss_at is None]

    # Ask no step past the miss's batch
    last_batch_end = min(-(-taken // width) * width, len(steps))
    assert sorted(asked) == list(range(1, last_batch_end + 1))


def test_series_steps():
    down = crossings.series_steps(TIMING, "gap_down")
    up = crossings.series_steps(TIMING, "gap_up")
    assert dict(down[0])["t_nov_ns"] == 24.5 and len(down) == crossings.GAP_DOWN_STEPS
    # Stop the gap below a quarter period, which the phase model makes, and above 1 ns
    assert dict(up[-1])["t_nov_ns"] == 50.0 and len(up) == 50 < crossings.GAP_UP_STEPS
    assert dict(down[-1])["t_nov_ns"] == 1.0
    tight = {"f_hz": 10e6, "t_nov_ns": 15.0, "t_input_edge_ns": 2.0}
    assert [dict(step)["t_nov_ns"] for step in crossings.series_steps(tight, "gap_up")][-1] == 25.0
    assert [dict(step)["t_nov_ns"] for step in crossings.series_steps(tight, "gap_down")][-1] == 1.0
    # Keep 3 ns of phase width where that binds first: long edges at 5 MHz
    slow = {"f_hz": 5e6, "t_nov_ns": 25.0, "t_input_edge_ns": 48.0}
    assert [dict(step)["t_nov_ns"] for step in crossings.series_steps(slow, "gap_up")][-1] == 49.0
    # Step the edges away from the sizing's own
    assert crossings.series_steps(dict(TIMING, t_input_edge_ns=4.0), "edge_up") == [(("t_input_edge_ns", 5.0),)]
    assert crossings.series_steps(dict(TIMING, t_input_edge_ns=4.0), "edge_down") == [
        (("t_input_edge_ns", 3.0),), (("t_input_edge_ns", 1.0),)]
    assert crossings.series_steps(dict(TIMING, t_input_edge_ns=0.5), "edge_down") == []
    assert [dict(step)["f_hz"] for step in crossings.series_steps(TIMING, "f_down")] == [4.5e6, 4e6, 3.5e6, 3e6,
                                                                                        2.5e6]
    assert [dict(step)["t_input_edge_ns"] for step in crossings.series_steps(TIMING, "edge_down")
            + crossings.series_steps(TIMING, "edge_up")] == [1.0, 3.0, 5.0]
    with pytest.raises(GaugeError, match="no timing series"):
        crossings.series_steps(TIMING, "gap_sideways")


# Limits

@pytest.mark.parametrize("value, low, high, expected", [
    (2.0, None, 2.0, True), (2.0001, None, 2.0, False), (-1.0, -1.0, 1.0, True), (-1.0001, -1.0, 1.0, False),
    (1.0001, -1.0, 1.0, False), (None, None, 2.0, False), (math.nan, None, 2.0, False),
])
def test_holds_at_and_just_past_each_limit(value, low, high, expected):
    assert crossings.holds(value, low, high) is expected


@pytest.mark.parametrize("values", [(0.3, -0.9), (-0.9, 0.3)])
def test_row_worst_picks_the_least_margin_in_both_orders(values):
    run = crossings.Run("skewed", "sf/-40/2.97", "offset", "sf", "nominal", -40, 2.97, 1.8)
    records = [dict(record(run, "err_10f", value, TEN_ROW), holds=True) for value in values]
    assert crossings.row_worst(records)["error_10f"]["value"] == -0.9


# Wiring scale

def test_scale_wiring_scales_only_capacitors():
    text = ("* extracted\n.subckt cbcm_pair DUT REF VSS\nX0 DUT g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5\n"
            "Cw1 DUT VSS 1.7198e-16\nC2 REF VSS 2f\n.ends\n")
    scaled = crossings.scale_wiring(text, 1.15)
    print(scaled)
    assert "Cw1 DUT VSS 1.97777e-16" in scaled
    assert "C2 REF VSS 2.3e-15" in scaled
    assert "X0 DUT g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5" in scaled


@pytest.mark.parametrize("text, message", [
    ("Cw1 DUT VSS\n", "is not NAME NODE NODE VALUE"),
    ("Cw1 DUT VSS 1.7q\n", "unknown suffix"),
    ("Cw1 DUT VSS\n+ 1f\n", "continues on the next line"),
    ("X0 DUT g VSS VSS nfet w=1 l=1\n", "no capacitor to scale"),
])
def test_scale_wiring_refuses(text, message):
    with pytest.raises(GaugeError, match=message):
        crossings.scale_wiring(text, 0.85)


# Capacitor corner

def kit_parameter(path, name):
    """Value of one of the kit's capacitor parameters with corner_factor 1 and no process spread."""
    match = re.search(rf"^\.param {name} = \{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", path.read_text(), re.M)
    assert match, f"{path} has no {name} in the form the test reads"
    return float(match[1]) + float(match[2])


def test_capacitor_corner_section_against_the_kit_formula(tmp_path):
    """An AC run of one MIM with ff devices and the high capacitor parameters against area and edge growth."""
    lib = str(kit.model_library("sky130"))
    models = kit.passive_corner_models(lib, "ff", "high")
    parameters = Path(lib).parent / "continuous" / "parameters_cap_high.spice"
    assert f".include {parameters}" in models
    area = kit_parameter(parameters, "sw_cap_mim_ca")
    growth = kit_parameter(parameters, "sw_cap_mim_dw") * 1e6
    w = l = 3.0
    expected = area * (w + growth) * (l + growth)
    deck = "\n".join(["* one MIM at ff with high capacitor parameters", models, ".temp 27",
                      f"xc top 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}", "vac top 0 dc 0 ac 1",
                      ".control", "ac lin 1 1e6 1e6", "let c = -imag(i(vac))/(2*pi*1e6)", "print c", ".endc", ".end"])
    log = spice.run_deck(deck, tmp_path)
    found = float(re.search(r"^c = ([-+0-9.eE]+)", log, re.M)[1])
    print(f"MIM 3 x 3 um at ff, high C: AC {found * 1e15:.3f} fF, kit formula {expected * 1e15:.3f} fF")
    assert abs(found - expected) / expected <= 0.02


@pytest.mark.parametrize("level", ["nominal", "nokit", None])
def test_passive_corner_refuses_another_level(level):
    with pytest.raises(GaugeError, match="passive corner"):
        kit.passive_corner_models(str(kit.model_library("sky130")), "ff", level)


# Resolution

def test_resolution_against_a_hand_figure(tmp_path):
    meta, records = crossings.read_values(written(tmp_path, resolution_records()))
    found = crossings.resolution(records, meta)
    # Twenty readings at +0.004 and twenty at -0.002 fF: sigma = 0.003 * sqrt(40 / 39)
    sigma = 0.003 * math.sqrt(40 / 39)
    tester = 0.2e-9 / (3.3 * 5e6) * 1e15
    print(f"sigma {found['sigma_fF']:.6f} fF (hand {sigma:.6f}), tester {found['tester_fF']:.6f} fF "
          f"(hand {tester:.6f}), slope {found['slope']:.4f}, step {found['step_fF']:.5f} fF")
    assert found["sigma_fF"] == pytest.approx(sigma, rel=1e-9)
    assert found["tester_fF"] == pytest.approx(0.0121212, rel=1e-5)
    assert found["slope"] == pytest.approx(1.01, rel=1e-9)
    assert found["step_fF"] == pytest.approx((3 * sigma + tester) / 1.01, rel=1e-9)
    assert found["smallest_fF"] == 0.5
    assert found["loads"][0.5]["share_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("share_at, smallest", [
    # 0.5 fF reads 11 % high at one point
    ({0.5: (("ss", 125, 2.97), 0.555)}, 1.0),
    # 0.5 fF reads just inside 10 % at one point
    ({0.5: (("ff", -40, 3.63), 0.5499)}, 0.5),
    # 2 fF misses, so the smaller ones do not count
    ({2.0: (("tt", -40, 2.97), 1.79)}, 5.0),
    # Unequal errors at two points, in both orders
    ({0.5: (("ss", 125, 2.97), 0.56), 1.0: (("ff", 125, 2.97), 1.05)}, 1.0),
    ({1.0: (("ss", 125, 2.97), 1.05), 0.5: (("ff", 125, 2.97), 0.56)}, 1.0),
    # Every load misses
    ({5.0: (("tt", 125, 3.63), 4.4)}, None),
])
def test_smallest_c_within_ten_percent(tmp_path, share_at, smallest):
    meta, records = crossings.read_values(written(tmp_path, resolution_records(share_at)))
    found = crossings.resolution(records, meta)
    print(f"{share_at}: smallest {found['smallest_fF']}")
    assert found["smallest_fF"] == smallest


# Values file

def test_report_writes_from_a_values_file(tmp_path):
    records = timing_records({(SS, "gap_down"): 3, (FF, "gap_up"): 12}) + resolution_records()
    values = written(tmp_path, records)
    doc, table = tmp_path / "doc" / "crossings.md", tmp_path / "doc" / "crossings.csv"
    status = crossings.report(values, doc, table)
    text = doc.read_text()
    print(text)
    assert status == 0
    assert table.read_text() == values.read_text()
    assert "Apply a gap of 24 to 30.5 ns" in text
    assert "commit 000000000000 on 2026-12-25T12:00:00Z" in text


def drop_records(text, mark, keep=0):
    """The values text without the records that hold mark after the first keep of its steps, the count mended."""
    lines = text.splitlines()
    kept, seen = lines[:2], set()
    for line in lines[2:]:
        if mark in line:
            step = int(line.split(mark)[1].split(",")[0]) if mark.endswith(",") and not mark[-2].isdigit() else 0
            if step > keep or not step:
                continue
            seen.add(step)
        kept.append(line)
    count = len(kept) - 2
    kept[0] = re.sub(r"records=\d+", f"records={count}", kept[0])
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("garble, message", [
    (lambda text: None, "does not exist"),
    (lambda text: text.replace(crossings.FORMAT, "obelisk-gauge crossings 0"), "is not in the format"),
    (lambda text: "\n".join(text.splitlines()[1:]), "first line"),
    (lambda text: text.replace("commit=", "comet="), "lacks commit"),
    (lambda text: text.replace("group,case", "group,kase"), "header"),
    (lambda text: text[:text.rindex(",", 0, len(text) - 40)], "fields"),
    (lambda text: text.replace(",1.3,", ",1.3x,", 1), "could not convert"),
    (lambda text: text.replace(",1.3,", ",nan,", 1), "not finite"),
    (lambda text: text.replace(",1.3,", ",,", 1), "neither a value nor a note"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "holds 0 records, but its first line counts"),
    (lambda text: "\n".join(text.splitlines()[:-3]) + "\n", "the file is cut"),
    (lambda text: text.replace(",gap_down,3,", ",gap_dwn,3,"), "series 'gap_dwn' is not one of"),
    (lambda text: drop_records(text, ",gap_down,1,"), "has steps"),
    (lambda text: drop_records(text, ",gap_up,", keep=30), "without a miss"),
    (lambda text: text.replace(",zero_offset,,2,no,", ",zero_offset,,,no,", 1), "has no limit"),
    (lambda text: text.replace(",2.97,,24,,,", ",2.97,,,,,", 1), "without its t_nov_ns"),
    (lambda text: text.replace("seed 40,", "seed 39,").replace(",40,reading,", ",39,reading,"), "twice"),
])
def test_missing_or_garbled_values_fail_and_write_nothing(tmp_path, garble, message):
    values = written(tmp_path, timing_records({(SS, "gap_down"): 3}) + resolution_records())
    changed = garble(values.read_text())
    if changed is None:
        values.unlink()
    else:
        values.write_text(changed)
    doc, table = tmp_path / "crossings.md", tmp_path / "crossings.csv"
    with pytest.raises(GaugeError, match=message):
        crossings.report(values, doc, table)
        # Read what the report could not render
        meta, records = crossings.read_values(values)
        crossings.resolution(records, meta)
    assert not doc.exists() and not table.exists()
    assert sorted(path.name for path in tmp_path.iterdir()) == ([] if changed is None else ["values.csv"])


def test_report_only_exits_2_without_values(tmp_path, capsys):
    status = main(["crossings", "--report-only", "--out", str(tmp_path), "--doc", str(tmp_path / "c.md"),
                   "--table", str(tmp_path / "c.csv")])
    assert status == 2
    assert "does not exist" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_resolution_refuses_a_missing_seed(tmp_path):
    records = resolution_records()[:-1]
    meta, records = crossings.read_values(written(tmp_path, records))
    with pytest.raises(GaugeError, match="39 zero-DUT mismatch readings, not one at each of the 40 seeds"):
        crossings.resolution(records, meta)


def test_study_refuses_an_unknown_group():
    with pytest.raises(GaugeError, match="no crossing group sideways"):
        crossings.study(groups=("sideways",))


# Small-C reading against a hand figure

def test_small_reading_against_the_placed_capacitor(tmp_path, sizing, sizing_path):
    """The resolution bench on the schematic pair: the 5 and 0.5 fF readings less the bare one, against C."""
    folder = tmp_path / "cells"
    folder.mkdir()
    (folder / "cbcm_pair.spice").write_text(crossings.netlist.render_cell(sizing))
    inputs = crossings.Inputs(sizing=sizing, sizing_path=str(sizing_path), ring_sizing={}, ring_path="",
                              ring_netlist="", extracted=folder, cells={}, cells_path="",
                              lib=str(kit.model_library("sky130")), rows={})
    run = crossings.Run("resolution", "tt/27/3.3", "small", "tt", "signoff", 27, 3.3, 1.8)
    figures = crossings.run_bench(inputs, run, tmp_path / "run")
    readings = {figure["load_fF"]: figure["value"] for figure in figures if figure["figure"] == "reading"}
    print(f"readings on the schematic at tt, 27 C, 3.3 V: {readings}")
    # 1 fF at 3.3 V and 5 MHz is 16.5 nA, so a factor of 2 or a swapped sense reads far outside 2 %
    assert readings[5.0] - readings[0] == pytest.approx(5.0, rel=0.02)
    assert readings[0.5] - readings[0] == pytest.approx(0.5, abs=0.02)


# Misses that the report lists

def test_report_lists_a_failed_run_and_a_baseline_miss(tmp_path):
    records = timing_records({})
    for found in records:
        if found["run"].series == "" and found["figure"] == "zero_raw":
            found["value"] = 2.01
    failed = crossings.Run("resolution", "ss/125/2.97", "small", "ss", "signoff", 125, 2.97, 1.8)
    records += [found for found in resolution_records() if found["run"].case != "ss/125/2.97"]
    records.append(record(failed, "failed", None, note="failed: ngspice failed on run.sp: 'Timestep too small'"))
    values = written(tmp_path, records)
    doc = tmp_path / "crossings.md"
    status = crossings.report(values, doc, None)
    text = doc.read_text()
    print(text[text.index("## Tester timing"):])
    assert status == 1
    assert "Not found: a binding row misses at the sizing's own timing" in text
    assert "Not found: the crossings values hold 26 readings of 0.5 fF" in text
    assert "- tester timing: a binding row misses" in text and "- resolution: the crossings values hold 26" in text
    assert not (tmp_path / "crossings.csv").exists()


# Study

def fake_study(monkeypatch, tmp_path, bench):
    """Run the timing group with a fake bench in place of ngspice; return the number of bench calls."""
    supply = {"vddl": 1.8, "temps": [-40, 27, 125], "vdd_points": [2.97, 3.3, 3.63]}
    inputs = crossings.Inputs(sizing={"timing": dict(TIMING), "supply": supply}, sizing_path="", ring_sizing={},
                              ring_path="", ring_netlist="", extracted=tmp_path, cells={}, cells_path="", lib="",
                              rows={"offset.zero_raw": [crossings.datasheet.Spec("zero_offset", "offset.zero_raw", "fF",
                                                                                 max=2.0)]})
    monkeypatch.setattr(crossings, "load_inputs", lambda *args: inputs)
    monkeypatch.setattr(crossings.ranges, "run_stamp", lambda: {"commit": "0" * 40, "changes": False,
                                                                "date": "2026-12-25T12:00:00Z"})
    monkeypatch.setattr(crossings.design, "sha256", lambda *args: "e" * 64)
    monkeypatch.setattr(crossings, "design_digest", lambda sizing: "f" * 64)
    monkeypatch.setattr(crossings, "run_bench", bench)
    return crossings.study(out_dir=tmp_path / "out", groups=("timing",), jobs=2, progress=lambda line: None)


def test_study_stops_soon_after_an_unexpected_failure(monkeypatch, tmp_path):
    calls = []

    def bench(inputs, run, folder):
        calls.append(run.slug)
        if len(calls) == 5:
            raise ValueError("deliberate failure of the fifth run")
        return [crossings._figure(run, "zero_raw", 1.0)]

    with pytest.raises(ValueError, match="fifth run"):
        fake_study(monkeypatch, tmp_path, bench)
    print(f"{len(calls)} bench calls in all")
    # Let the one other run that held a slot end, and start no more
    assert len(calls) <= 5 + 1
    assert not (tmp_path / "out" / crossings.VALUES).exists()


def test_partial_study_keeps_the_committed_report(monkeypatch, tmp_path):
    def bench(inputs, run, folder):
        return [crossings._figure(run, "zero_raw", 2.5 if run.series == "gap_down" and run.step == 2 else 1.0)]

    monkeypatch.chdir(tmp_path)
    status = fake_study(monkeypatch, tmp_path, bench)
    text = (tmp_path / "out" / "crossings.md").read_text()
    meta, records = crossings.read_values(tmp_path / "out" / crossings.VALUES)
    print(text)
    assert status == 0 and meta["groups"] == "timing"
    assert "| gap down at ss, 125 °C, 2.97 V | 2 | 24.5 ns | 24 ns: `zero_offset` 2.5 fF |" in text
    assert not (tmp_path / "doc").exists()
