"""ngspice runs of the tool's own decks."""

import math
import shutil
import subprocess
from pathlib import Path

from . import kit
from .errors import GaugeError

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FAILURE_MARKS = ("simulation(s) aborted", "Timestep too small", "no such vector", "fatal error")


def measured_number(word, name, where, line):
    """A figure's number from a log line; refuse text and infinities."""
    try:
        value = float(word)
    except ValueError:
        raise GaugeError(f"{where}: '{name}' has no number: {line.strip()!r}") from None
    if not math.isfinite(value):
        raise GaugeError(f"{where}: '{name}' is {word}")
    return value


def standalone(process, temp, vdd, vddl=1.8, netlist="build/netlist/cbcm_pair.spice", kit_name="sky130"):
    """Models, cells and corner that signoff would otherwise supply."""
    return {
        "lib": str(kit.model_library(kit_name)),
        "process": process,
        "temp": temp,
        "vdd": vdd,
        "vddl": vddl,
        "netlist": str(Path(netlist).resolve()),
    }


def run_deck(text, folder, name="run"):
    """Run one deck in its own folder on one thread; return the log text."""
    if shutil.which("ngspice") is None:
        raise GaugeError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise GaugeError(f"ngspice exited with {result.returncode} on {deck}")
    for mark in FAILURE_MARKS:
        if mark in log:
            raise GaugeError(f"ngspice failed on {deck}: '{mark}' in {folder / (name + '.log')}")
    return log
