"""Sizing runs that cannot meet a rule."""

import re
import subprocess
import sys

import pytest

CASES_AND_WORDS = [
    ("start_too_wide.json", ["rule 4", "effective_load", "at ss/125/2.97"]),
    ("start_fast_edge.json", ["fails", "L 5.0 um"]),
]
RULE_AND_POINT = re.compile(r"\(?rule [^ )]+\)?.* at (tt|ss|ff)/-?\d+/[0-9.]+")


@pytest.mark.parametrize("case, words", CASES_AND_WORDS, ids=["static_load", "injection"])
def test_sizing_names_the_rule_and_the_point(root, cases, tmp_path, case, words):
    out = tmp_path / "cbcm_pair.json"
    print(f"sizing from {case}")
    result = subprocess.run(
        [sys.executable, "-m", "obelisk_gauge", "size", "--range", "10f:200f", "--start", str(cases / case),
         "--out", str(out)], cwd=root, capture_output=True, text=True)
    message = result.stderr.strip().splitlines()[-1] if result.stderr.strip() else ""
    print(f"exit {result.returncode}: {message}")
    assert result.returncode != 0, "the sizing passed"
    for word in words:
        assert word in message, f"the message lacks '{word}'"
    assert RULE_AND_POINT.search(message), "the message names no rule and point"
    assert not out.exists(), "a failed sizing left a sizing file"
