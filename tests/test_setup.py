"""Set-up of a fresh clone."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")


@pytest.fixture
def fresh_copy(tmp_path):
    """The tracked files of the project, without .venv or build/."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    copy = tmp_path / "project"
    for name in listed.decode().split("\0"):
        if not name or not (ROOT / name).is_file():
            continue
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    assert not (copy / ".venv").exists() and not (copy / "build").exists()
    return copy


def make(copy, *arguments, path=None, pdk_root=None):
    """Run make in the copy with the given PATH and PDK_ROOT; return its exit status and output."""
    # Run as a user's shell would, not as a child of the make that runs pytest
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    if path is not None:
        environment["PATH"] = path
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    result = subprocess.run([MAKE, *arguments], cwd=copy, env=environment, capture_output=True, text=True,
                            timeout=120)
    print(f"make {' '.join(arguments)}: exit {result.returncode}")
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def first_line(lines, words):
    """Index of the first line that holds words."""
    found = [index for index, line in enumerate(lines) if words in line]
    assert found, f"no planned line holds '{words}'"
    return found[0]


def test_make_run_plans_the_environment_before_the_sizing(fresh_copy):
    status, output = make(fresh_copy, "-n", "run")
    assert status == 0
    lines = output.splitlines()
    check = first_line(lines, "bash .ci/check-setup")
    venv = first_line(lines, "python3 -m venv .venv")
    install = first_line(lines, "-m pip install")
    sizing = first_line(lines, "-m obelisk_gauge size")
    assert check < venv < install < sizing
    assert f"{fresh_copy}/.venv/bin/python -m obelisk_gauge size" in lines[sizing]
    assert not any(line.startswith("python3 -m obelisk_gauge") for line in lines), "a step uses the system python3"
    assert lines[-1] == "tail -n 1 build/signoff/gauge.out", "signoff's verdict is not the last line of make run"


def test_make_test_plans_the_environment_before_pytest(fresh_copy):
    status, output = make(fresh_copy, "-n", "test")
    assert status == 0
    lines = output.splitlines()
    assert first_line(lines, "python3 -m venv .venv") < first_line(lines, "-m pytest")


def test_environment_is_made_again_after_pyproject_changes(fresh_copy):
    stamp = fresh_copy / ".venv" / "installed"
    stamp.parent.mkdir()
    stamp.touch()
    os.utime(fresh_copy / "pyproject.toml", (stamp.stat().st_mtime - 10,) * 2)
    status, output = make(fresh_copy, "-n", "venv")
    assert status == 0 and "python3 -m venv" not in output

    os.utime(fresh_copy / "pyproject.toml", (stamp.stat().st_mtime + 10,) * 2)
    status, output = make(fresh_copy, "-n", "venv")
    assert status == 0 and "python3 -m venv .venv" in output


def test_missing_tool_stops_make_run_before_the_sizing(fresh_copy, tmp_path):
    # Keep make, bash and python3 but hide the EDA tools
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ("make", "bash", "python3", "env", "cat", "cut"):
        (bin_dir / tool).symlink_to(shutil.which(tool))
    status, output = make(fresh_copy, "run", path=str(bin_dir))
    assert status != 0
    named = [line for line in output.splitlines() if line.startswith("setup: error:")]
    assert len(named) == 1 and "ngspice" in named[0] and "signoff" in named[0]
    assert not (fresh_copy / ".venv").exists() and not (fresh_copy / "build").exists()


def test_kit_missing_stops_make_run_before_the_sizing(fresh_copy, tmp_path):
    status, output = make(fresh_copy, "run", pdk_root=tmp_path / "nokit")
    assert status != 0
    named = [line for line in output.splitlines() if line.startswith("setup: error:")]
    assert named == [f"setup: error: no sky130A kit under PDK_ROOT ({tmp_path / 'nokit'})"]
    assert not (fresh_copy / ".venv").exists() and not (fresh_copy / "build").exists()


def test_ci_run_uses_the_same_check(root):
    ci = (root / ".ci" / "run").read_text()
    makefile = (root / "Makefile").read_text()
    assert "bash .ci/check-setup" in ci and "bash .ci/check-setup" in makefile
    assert "make test" in ci


def test_every_declared_package_is_imported(root):
    declared = tomllib.loads((root / "pyproject.toml").read_text())["project"]["dependencies"]
    names = [re.split(r"[<>=!~\[; ]", requirement, maxsplit=1)[0].strip().lower() for requirement in declared]
    sources = "\n".join(path.read_text() for path in (root / "obelisk_gauge").glob("*.py"))
    for name in names:
        imported = re.search(rf"^\s*(import|from)\s+{re.escape(name)}(\.|\s|$)", sources, re.MULTILINE)
        print(f"{name}: {'imported' if imported else 'not imported'} in obelisk_gauge/")
        assert imported, f"pyproject.toml declares {name}, which obelisk_gauge/ never imports"


def test_old_python_stops_make_run_before_the_sizing(fresh_copy, tmp_path):
    # Stand in a python3 that reports 3.10, just below the 3.11 that pyproject.toml requires
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "python3"
    fake.write_text(f"""#!/bin/sh
case "$*" in
    *version_info*) exit 1 ;;
    -V) echo "Python 3.10.14"; exit 0 ;;
esac
exec {shutil.which("python3")} "$@"
""")
    fake.chmod(0o755)
    status, output = make(fresh_copy, "run", path=f"{bin_dir}:{os.environ['PATH']}")
    assert status != 0
    named = [line for line in output.splitlines() if line.startswith("setup: error:")]
    assert named == ["setup: error: python3 is 3.10.14, older than 3.11"]
    assert not (fresh_copy / ".venv").exists() and not (fresh_copy / "build").exists()
