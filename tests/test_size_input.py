"""Bad input to the sizing command."""

import os
import subprocess
import sys

import pytest

from obelisk_gauge import size
from obelisk_gauge.errors import GaugeError

FF = 1e-15


def run_size(root, tmp_path, arguments, environment=None):
    """Run obelisk-gauge size with --out in tmp_path; return (exit code, stderr, out path, ngspice calls)."""
    out = tmp_path / "cbcm_pair.json"
    marks = tmp_path / "ngspice_calls"

    # Shadow ngspice so a missed refusal runs nothing
    fake_bin = tmp_path / "bin"
    fake_bin.mkdir()
    fake = fake_bin / "ngspice"
    fake.write_text(f"#!/bin/sh\necho \"$@\" >> '{marks}'\nexit 1\n")
    fake.chmod(0o755)
    variables = dict(os.environ if environment is None else environment)
    variables["PATH"] = f"{fake_bin}{os.pathsep}{variables.get('PATH', '')}"

    result = subprocess.run([sys.executable, "-m", "obelisk_gauge", "size", *arguments, "--out", str(out)],
                            cwd=root, env=variables, capture_output=True, text=True, timeout=600)
    calls = marks.read_text().splitlines() if marks.exists() else []
    return result.returncode, result.stderr.strip(), out, calls


def check_refused(root, tmp_path, arguments, words, environment=None):
    code, stderr, out, calls = run_size(root, tmp_path, arguments, environment)
    print(f"size {' '.join(arguments)}: exit {code}, message {stderr!r}")
    assert code != 0, f"size accepted {arguments}"
    assert stderr.startswith("obelisk-gauge: error:"), f"size's message is {stderr!r}"
    assert "Traceback" not in stderr, f"size crashed on {arguments}: {stderr}"
    assert words in stderr, f"size's message does not name {words!r}: {stderr!r}"
    assert not calls, f"size started {len(calls)} ngspice run(s) on {arguments}"
    assert not (out.parent / "runs").exists(), f"size made {out.parent / 'runs'} on {arguments}"
    assert not out.exists(), f"size wrote {out} on {arguments}"


# Each case: --range, words the message must hold
BAD_RANGES = [
    ("200f:10f", "is not below max"),
    ("10f:10f", "is not below max"),
    ("0.01p:10f", "is not below max"),
    ("0f:200f", "above zero"),
    ("10f:0p", "above zero"),
    ("-10f:200f", "'-10f'"),
    ("ten:200f", "'ten'"),
    ("10x:200f", "'10x'"),
    ("10f:200x", "'200x'"),
    ("10f200f", "MIN:MAX"),
    ("10f:100f:200f", "MIN:MAX"),
    ("", "MIN:MAX"),
]


@pytest.mark.parametrize("text, words", BAD_RANGES)
def test_bad_range_is_refused(root, tmp_path, text, words):
    # Join with '=' so argparse takes a leading minus as the value
    check_refused(root, tmp_path, [f"--range={text}"], words)


def test_pdk_root_unset_is_refused(root, tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    check_refused(root, tmp_path, ["--range", "10f:200f"], "PDK_ROOT is not set", environment)


def test_kit_not_installed_is_refused(root, tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    check_refused(root, tmp_path, ["--range", "10f:200f"], "not installed", {**os.environ, "PDK_ROOT": str(empty)})


def test_unknown_kit_is_refused(root, tmp_path):
    check_refused(root, tmp_path, ["--range", "10f:200f", "--kit", "nokit"], "'nokit' is not supported")


@pytest.mark.parametrize("jobs", [
    "0",
    "-1",
])
def test_bad_jobs_is_refused(root, tmp_path, jobs):
    check_refused(root, tmp_path, ["--range", "10f:200f", f"--jobs={jobs}"], "--jobs")


def test_missing_start_file_is_refused(root, tmp_path):
    start = tmp_path / "start.json"
    check_refused(root, tmp_path, ["--range", "10f:200f", "--start", str(start)], "does not exist")


def test_start_file_not_json_is_refused(root, tmp_path):
    start = tmp_path / "start.json"
    start.write_text('{"format": "obelisk-gauge start 1", "supply": {\n')
    check_refused(root, tmp_path, ["--range", "10f:200f", "--start", str(start)], "is not valid JSON")


# Parse ranges directly

@pytest.mark.parametrize("text", ["10f:200f", "0.01p:0.2p", "10fF:200fF", " 10f : 200f ", "1e1f:2e2f"])
def test_parse_range(text):
    c_min, c_max = size.parse_range(text)
    print(f"parse_range({text!r}) = ({c_min!r}, {c_max!r})")
    assert c_min == pytest.approx(10 * FF, abs=1e-24), f"min of {text!r} is {c_min} F"
    assert c_max == pytest.approx(200 * FF, abs=1e-24), f"max of {text!r} is {c_max} F"


@pytest.mark.parametrize("text", ["200f:10f", "0f:200f", "ten:200f", "10f", "10:200", "10F:200F"])
def test_parse_range_refuses(text):
    with pytest.raises(GaugeError) as refused:
        size.parse_range(text)
    print(f"parse_range({text!r}): {refused.value}")
