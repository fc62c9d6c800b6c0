"""Confirmation failures that later candidates share."""

import copy
import json

import pytest

from obelisk_gauge import size


@pytest.fixture(scope="module")
def recorded_rows(cases):
    """Rule rows of a recorded one-candidate sizing, by name."""
    rows = json.loads((cases / "size_values_one.json").read_text())["chosen"]["rules"]
    return {row["name"]: row for row in rows}


def failed(row):
    row = copy.deepcopy(row)
    row["met"] = False
    return row


def batch_of(failure):
    """Slot 0 fails with failure; 1 shares its pair and f, 2 has another f, 3 another pair, 4 failed already."""
    return [
        {"branch": 0, "f_hz": 0.2e6, "failure": failure},
        {"branch": 0, "f_hz": 0.2e6, "failure": None},
        {"branch": 0, "f_hz": 0.5e6, "failure": None},
        {"branch": 1, "f_hz": 0.2e6, "failure": None},
        {"branch": 0, "f_hz": 0.2e6, "failure": {"message": "an earlier failure"}},
    ]


@pytest.mark.parametrize("name", ["effective_load", "mismatch"])
def test_rules_4_and_6_drop_the_later_twin(recorded_rows, name):
    batch = batch_of(failed(recorded_rows[name]))
    dropped = size.shared_failures(batch, [0, 1, 2, 3, 4], 0)
    print(f"{name} (rule {recorded_rows[name]['rule']}) in candidate 0 drops {dropped}")
    assert dropped == [1]


@pytest.mark.parametrize("name", ["effective_load", "mismatch"])
def test_the_drop_holds_in_either_order(recorded_rows, name):
    """Swap the twins: the one confirmed first fails, and only the one after it is dropped."""
    batch = batch_of(None)
    batch[1]["failure"] = failed(recorded_rows[name])
    dropped = size.shared_failures(batch, [1, 0, 2, 3, 4], 1)
    print(f"order 1, 0: {name} in candidate 1 drops {dropped}")
    assert dropped == [0]

    # A twin confirmed earlier is never dropped again
    batch = batch_of(None)
    batch[0]["failure"] = failed(recorded_rows[name])
    assert size.shared_failures(batch, [1, 0, 2, 3, 4], 0) == []


@pytest.mark.parametrize("name", ["gate_gap", "crowbar", "settling", "injection"])
def test_edge_stage_rules_drop_nothing(recorded_rows, name):
    batch = batch_of(failed(recorded_rows[name]))
    dropped = size.shared_failures(batch, [0, 1, 2, 3, 4], 0)
    print(f"{name} (rule {recorded_rows[name]['rule']}) in candidate 0 drops {dropped}")
    assert dropped == []


def test_a_missing_measure_drops_nothing():
    batch = batch_of({"message": "rule 6, mismatch: the charge of the threshold-shifted REF branch has no value"})
    assert size.shared_failures(batch, [0, 1, 2, 3, 4], 0) == []
