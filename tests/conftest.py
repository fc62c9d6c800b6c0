"""Shared fixtures of the test suite."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "build" / "design" / "cbcm_pair.json"

# Import this checkout's package
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from obelisk_gauge import characterise, design, netlist, spice  # noqa: E402


def read_figures(log, names):
    """Return {name: float} for each of names, printed once in the log."""
    return characterise.read_values(log, names, "test run")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def sizing_path():
    """The sizing file that the views use, written by make size if it is out of date."""
    print("make size (the sizing tool, if its inputs changed)")
    subprocess.run(["make", "-s", "size"], cwd=ROOT, check=True)
    assert SIZING.is_file(), f"make size wrote no {SIZING}"
    return SIZING


@pytest.fixture
def sizing(sizing_path):
    return design.load(sizing_path)


@pytest.fixture
def cell_text(sizing):
    return netlist.render_cell(sizing)


@pytest.fixture
def header():
    """Return a function that writes a deck's models, corner and cells."""

    def write(process, temp, vdd, vddl, cell_path):
        corner = spice.standalone(process, temp, vdd, vddl, netlist=cell_path)
        return "\n".join((
            f".lib {corner['lib']} {corner['process']}",
            f".include {corner['netlist']}",
            f".param vdd={corner['vdd']} vddl={corner['vddl']}",
            f".temp {corner['temp']}",
        ))

    return write


@pytest.fixture
def run_decks():
    """Return a function that runs decks side by side, one thread each.

    It takes {label: (deck text, folder, names)} and returns
    {label: {name: value}}, each deck in its own folder.
    """

    def run(jobs):
        workers = max(1, min(len(jobs), os.cpu_count() or 1))
        print(f"running {len(jobs)} ngspice deck(s) on {workers} core(s): {', '.join(jobs)}")

        def one(label):
            text, folder, names = jobs[label]
            log = spice.run_deck(text, folder)
            print(f"  {label}: done in {folder}")
            return read_figures(log, names)

        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {label: pool.submit(one, label) for label in jobs}
            return {label: future.result() for label, future in futures.items()}

    return run
