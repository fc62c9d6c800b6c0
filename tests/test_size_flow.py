"""Whole sizing runs on recorded values, with a measure taken out at each stage."""

import json
import math

import pytest

from obelisk_gauge import characterise, size
from obelisk_gauge.errors import GaugeError


@pytest.fixture(scope="module")
def recorded(cases):
    return json.loads((cases / "size_values_guided.json").read_text())


def replay(monkeypatch, recorded, drop=None):
    """Answer run_points from the recorded values, without the measure drop = (stage, point, name)."""

    def run_points(decks, folder, jobs, stage, progress=print, explain=None, missing=None):
        kind = stage.split()[0]
        values = {key: dict(recorded["stages"][stage if kind != "confirm" else next(
            name for name in recorded["stages"] if name.startswith("confirm"))][key]) for key in decks}
        for key, (_, names) in decks.items():
            assert sorted(names) == sorted(values[key]), f"{stage} at {key}: the deck's measures changed"
        if drop and drop[0] == kind:
            _, key, name = drop
            del values[key][name]
            run_folder = folder / key.replace("/", "_")
            if missing is None:
                raise GaugeError(explain([name], key, run_folder))
            missing[key] = ([name], run_folder)
            values[key][name] = math.nan
        return values

    monkeypatch.setattr(characterise, "run_points", run_points)


def test_recorded_sizing_is_made_again(monkeypatch, recorded, cases, tmp_path):
    replay(monkeypatch, recorded)
    result = size.size(recorded["range"], tmp_path / "cbcm_pair.json", start_path=cases / "start_one.json",
                       progress=lambda line: None)
    print(f"timing {result['timing']}")
    assert result["timing"] == recorded["chosen"]["timing"]
    assert [row["name"] for row in result["rules"]] == [row["name"] for row in recorded["chosen"]["rules"]]
    assert (tmp_path / "cbcm_pair.json").is_file()


MISSING = [
    ("devices", "ss/125/2.97", "q_p0", "rule 1, device data"),
    ("survey", "ss/125/2.97", "settle_rise0", "rule 2, settling: 200 fF has not settled"),
    ("survey", "ff/-40/3.63", "gp_fall_edge0", "rule 3, gate_gap"),
    ("devices", "ff/125/3.63", "ioffs_n0", "rule 4, effective_load, and rule 6, mismatch: the off current"),
    ("timing", "tt/27/3.3", "q0_3", "rule 4, effective_load"),
    ("timing", "ss/125/2.97", "end_hi0", "rule 2, settled_at_phase_end"),
    ("confirm", "ff/125/3.63", "qb1", "rule 6, mismatch"),
    ("confirm", "ss/125/2.97", "end_lo", "rule 2, settled_at_phase_end"),
]


@pytest.mark.parametrize("stage, key, name, words", MISSING, ids=[f"{m[0]}_{m[2]}" for m in MISSING])
def test_missing_measure_names_the_rule(monkeypatch, recorded, cases, tmp_path, stage, key, name, words):
    out = tmp_path / "cbcm_pair.json"
    out.write_text("earlier sizing\n")
    replay(monkeypatch, recorded, (stage, key, name))
    with pytest.raises(GaugeError) as failed:
        size.size(recorded["range"], out, start_path=cases / "start_one.json", progress=lambda line: None)
    message = str(failed.value)
    print(f"{stage} without {name} at {key}: {message}")
    assert words in message
    process, temp, vdd = key.split("/")
    assert f"{process}, {temp} °C, {vdd} V" in message, "the message names no point"
    assert "cbcm_pair.json.runs" in message, "the message names no run folder"
    if stage != "devices":
        assert "candidate 0" in message or "branch 0" in message, "the message names no candidate"
    assert out.read_text() == "earlier sizing\n", "a failed sizing touched the earlier file"
    assert not out.with_name(out.name + ".draft").exists()
