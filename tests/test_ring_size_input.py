"""Bad input to the ring sizing."""

import os

import pytest

from test_size_input import BAD_RANGES, check_refused

RING = ["--block", "ring"]


@pytest.mark.parametrize("text, words", BAD_RANGES)
def test_bad_range_is_refused(root, tmp_path, text, words):
    check_refused(root, tmp_path, [*RING, f"--range={text}"], words)


def test_unknown_kit_is_refused(root, tmp_path):
    check_refused(root, tmp_path, [*RING, "--range", "20f:200f", "--kit", "nokit"], "'nokit' is not supported")


def test_kit_not_installed_is_refused(root, tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    check_refused(root, tmp_path, [*RING, "--range", "20f:200f"], "not installed",
                  {**os.environ, "PDK_ROOT": str(empty)})


def test_pair_start_file_is_refused(root, tmp_path):
    check_refused(root, tmp_path, [*RING, "--range", "20f:200f", "--start", str(root / "design" / "start.json")],
                  "is not in the format 'obelisk-gauge ring start 1'")


def test_bad_jobs_is_refused(root, tmp_path):
    check_refused(root, tmp_path, [*RING, "--range", "20f:200f", "--jobs=0"], "--jobs")
