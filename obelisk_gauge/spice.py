"""ngspice runs of the tool's own decks."""

import math
import os
import shutil
import subprocess
import tempfile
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


def standalone(process, temp, vdd, vddl=1.8, netlist="build/netlist/cbcm_pair.spice", kit_name="sky130",
               models=None, seed=None):
    """Models, cells and corner that signoff would otherwise supply.

    models replaces the kit's section of process with deck lines of its own, and a seed draws
    one mismatch sample of a mismatch section, as signoff's .option seed does.
    """
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise GaugeError(f"mismatch seed {seed!r} is not a whole number of 1 or more")
    return {
        "lib": str(kit.model_library(kit_name)),
        "process": process,
        "temp": temp,
        "vdd": vdd,
        "vddl": vddl,
        "netlist": str(Path(netlist).resolve()),
        "models": models,
        "seed": seed,
    }


def run_deck(text, folder, name="run"):
    """Run one deck in its own folder on one thread; return the log text."""
    return run_deck_timed(text, folder, name)[0]


def run_deck_timed(text, folder, name="run"):
    """run_deck that also returns the CPU seconds, user and system, of the ngspice process."""
    if shutil.which("ngspice") is None:
        raise GaugeError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)

    # Reap the child with wait4 to read its own resource usage
    # Outputs go to files, because a pipe that fills would stall the child before wait4 returns.
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        log = out.read().decode(errors="replace") + err.read().decode(errors="replace")
    (folder / f"{name}.log").write_text(log)
    if process.returncode != 0:
        raise GaugeError(f"ngspice exited with {process.returncode} on {deck}")
    for mark in FAILURE_MARKS:
        if mark in log:
            raise GaugeError(f"ngspice failed on {deck}: '{mark}' in {folder / (name + '.log')}")
    return log, usage.ru_utime + usage.ru_stime
