"""Whole ring sizing runs on recorded values."""

import json
import math
import re
from pathlib import Path

import pytest

from obelisk_gauge import characterise, ring_rules, ring_size
from obelisk_gauge.errors import GaugeError

START = Path(__file__).resolve().parents[1] / "design" / "ring_start.json"


@pytest.fixture(scope="module")
def recorded(cases):
    return json.loads((cases / "ring_values.json").read_text())


def replay(monkeypatch, recorded, drop=None):
    """Answer run_points from the recorded values, without the measure drop = (point, name)."""

    def run_points(decks, folder, jobs, stage, progress=print, explain=None, missing=None):
        values = {key: dict(recorded["runs"][key]) for key in decks}
        for key, (_, names) in decks.items():
            assert sorted(names) == sorted(values[key]), f"{stage} at {key}: the deck's measures changed"
        if drop:
            key, name = drop
            del values[key][name]
            run_folder = folder / key.replace("/", "_")
            if missing is None:
                raise GaugeError(explain([name], key, run_folder))
            missing[key] = ([name], run_folder)
            values[key][name] = math.nan
        return values

    monkeypatch.setattr(characterise, "run_points", run_points)


def test_recorded_ring_sizing_is_made_again(monkeypatch, recorded, tmp_path):
    replay(monkeypatch, recorded)
    result = ring_size.size_ring(recorded["range"], tmp_path / "ring_monitor.json", start_path=START,
                                 progress=lambda line: None)
    chosen = recorded["chosen"]
    print(f"stages {result['stages']}, divider {result['divider_stages']}, C_X {result['c_x']}")
    assert (result["stages"], result["divider_stages"]) == (chosen["stages"], chosen["divider_stages"])
    assert result["c_x"] == chosen["c_x"]
    assert result["devices"] == chosen["devices"]
    assert [(row["name"], row["point"]) for row in result["rules"]] == \
        [(row["name"], row["point"]) for row in chosen["rules"]]
    assert (tmp_path / "ring_monitor.json").is_file()


# The least-nonlinear candidate fails R2 on the recorded values, so its first failed rule is R2 either way
@pytest.mark.parametrize("name, limit", [("NONLINEARITY_MAX_PCT", 0.5), ("SHIFT_SHARE_MIN", 0.05)])
def test_tighter_rule_names_the_rule_and_point(monkeypatch, recorded, tmp_path, name, limit):
    out = tmp_path / "ring_monitor.json"
    out.write_text("earlier sizing\n")
    replay(monkeypatch, recorded)
    monkeypatch.setattr(ring_rules, name, limit)
    with pytest.raises(GaugeError) as failed:
        ring_size.size_ring(recorded["range"], out, start_path=START, progress=lambda line: None)
    message = str(failed.value)
    print(message)
    assert "no ring candidate meets every rule" in message
    assert re.search(r"fails \w+ \(rule R\d\) at (tt|ss|ff)/-?\d+/[\d.]+: [\d.]+ \w+, limit ", message)
    if name == "SHIFT_SHARE_MIN":
        assert "shift_at_c_min (rule R2)" in message and "limit 0.05" in message
    assert out.read_text() == "earlier sizing\n", "a failed sizing touched the earlier file"


@pytest.mark.parametrize("key, name", [("ss/125/2.97", "load_r_c0_0_0"), ("ff/-40/3.63", "span_f_c0_0_2")])
def test_missing_measure_names_the_point_and_folder(monkeypatch, recorded, tmp_path, key, name):
    out = tmp_path / "ring_monitor.json"
    out.write_text("earlier sizing\n")
    replay(monkeypatch, recorded, (key, name))
    with pytest.raises(GaugeError) as failed:
        ring_size.size_ring(recorded["range"], out, start_path=START, progress=lambda line: None)
    message = str(failed.value)
    print(message)
    assert f"ring parts run at {key} printed no value for '{name}'" in message
    assert "ring_monitor.json.runs" in message and key.replace("/", "_") in message
    assert out.read_text() == "earlier sizing\n", "a failed sizing touched the earlier file"
    assert not out.with_name(out.name + ".draft").exists()


def test_missing_toggle_value_ends_the_ladder(monkeypatch, recorded, tmp_path):
    # Take the last ladder stage's value out: the ladder stops one clock lower, and no error is raised
    replay(monkeypatch, recorded)
    full = ring_size.size_ring(recorded["range"], tmp_path / "full.json", start_path=START,
                               progress=lambda line: None)
    replay(monkeypatch, recorded, ("toggle3", "qb15"))
    cut = ring_size.size_ring(recorded["range"], tmp_path / "ring_monitor.json", start_path=START,
                              progress=lambda line: None)
    limit = {row["name"]: row["limit"] for row in cut["rules"]}["divider_toggle"]
    full_limit = {row["name"]: row["limit"] for row in full["rules"]}["divider_toggle"]
    print(f"R4 limit {full_limit} MHz with every stage, {limit} MHz without the last")
    assert limit < full_limit
    assert cut["stages"] == recorded["chosen"]["stages"]
