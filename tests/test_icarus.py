"""Icarus Verilog check of the phase generator."""

import os
import shutil
import subprocess
import sys

import pytest

from obelisk_gauge import icarus
from obelisk_gauge.errors import GaugeError

# Figures of phase_timing_good.vh
GAP_PS = 16000
PERIOD_PS = 105263
MEASURE_PERIODS = 6
FIGURES = ("gap php_fall->phn_rise", "gap phn_fall->php_rise", "period php", "period phn")


def run_check(root, timing, work, path=None):
    """Run the phase check; return (exit code, stdout, stderr)."""
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = str(path)
    command = [sys.executable, "-m", "obelisk_gauge.icarus", "--timing", str(timing), "--work", str(work)]
    result = subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def test_good_timing_passes(root, cases, tmp_path):
    print("icarus: the good timing case passes with its gaps and period")
    code, out, err = run_check(root, cases / "phase_timing_good.vh", tmp_path)
    assert code == 0, out + err
    lines = out.splitlines()
    for figure in FIGURES:
        expected = GAP_PS if figure.startswith("gap") else PERIOD_PS
        line = f"phase check: {figure} {expected} ps, expected {expected} ps"
        assert lines.count(line) == MEASURE_PERIODS, f"{line!r} not printed {MEASURE_PERIODS} times:\n{out}"
    assert lines[-2] == "phase check: pass", out
    assert lines[-1].startswith("icarus: pass"), out


def test_short_gap_fails(root, cases, tmp_path):
    print("icarus: a gap 1 ps short fails and is named")
    code, out, err = run_check(root, cases / "phase_timing_short_gap.vh", tmp_path)
    assert code == 1, out + err
    assert "phase check: pass" not in out
    for figure in FIGURES[:2]:
        assert f"phase check: error: {figure} {GAP_PS - 1} ps" in out, out
    assert "phase check: error: period" not in out, out
    assert err.splitlines()[-1].startswith("error: phase check failed"), err
    assert "gap" in err.splitlines()[-1], err


def test_long_period_fails(root, cases, tmp_path):
    print("icarus: a period 1 ps long fails and is named")
    code, out, err = run_check(root, cases / "phase_timing_long_period.vh", tmp_path)
    assert code == 1, out + err
    assert "phase check: pass" not in out
    for figure in FIGURES[2:]:
        assert f"phase check: error: {figure} {PERIOD_PS + 1} ps" in out, out
    assert "phase check: error: gap" not in out, out
    assert "period" in err.splitlines()[-1], err


def test_missing_timing_fails(root, tmp_path):
    print("icarus: a timing file that does not exist fails")
    code, out, err = run_check(root, tmp_path / "phase_timing.vh", tmp_path / "work")
    assert code == 1, out + err
    assert "does not exist" in err, err
    assert "phase check" not in out, out


@pytest.mark.parametrize("case, problem", [
    ("phase_timing_missing_define.vh", "lacks PHASE_GAP_DELAY_PS"),
    ("phase_timing_not_a_number.vh", "PHASE_GATE_PS is '0.1', not a whole number"),
])
def test_garbled_timing_fails_before_compiling(root, cases, tmp_path, case, problem):
    print(f"icarus: {case} is refused before compiling")
    code, out, err = run_check(root, cases / case, tmp_path)
    assert code == 1, out + err
    assert problem in err, err
    assert "compiling" not in out, out
    assert not list(tmp_path.iterdir()), "the work folder was written"


@pytest.mark.parametrize("tool, present", [("iverilog", ()), ("vvp", ("iverilog",))])
def test_missing_tool_fails(root, cases, tmp_path, tool, present):
    print(f"icarus: a PATH without {tool} fails")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "python").symlink_to(sys.executable)
    for name in present:
        (bin_dir / name).symlink_to(shutil.which(name))
    code, out, err = run_check(root, cases / "phase_timing_good.vh", tmp_path / "work", path=bin_dir)
    assert code == 1, out + err
    assert f"{tool} is not on PATH" in err, err
    assert "phase check" not in out, out


def test_hung_run_fails():
    print("icarus: a run killed by the guard fails")
    with pytest.raises(GaugeError, match="killed after"):
        icarus.stream(["sleep", "30"], guard_s=0.2)


@pytest.mark.parametrize("returncode, lines, problem", [
    (0, ["phase check: gap php_fall->phn_rise 16000 ps, expected 16000 ps", ""], "last line"),
    (0, [], "last line is None"),
    (1, ["phase check: pass"], "vvp exited with 1"),
    (0, ["phase check: error: php x, phn 0 at 300 ps", "phase check: pass"], "php x"),
])
def test_judge_refuses_unfinished_runs(returncode, lines, problem):
    print(f"icarus: output {lines!r} with exit {returncode} fails")
    with pytest.raises(GaugeError, match=problem):
        icarus.judge(returncode, lines)
