"""Timing diagram of the extracted pair."""

import json
import subprocess
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import design, kit, netlist, spice
from .errors import GaugeError

POINT = ("tt", 27.0, 3.3)
DUT_FF = 50
DEFAULT_OUT = "build/datasheet/diagram"
DECK = "diagram"
RAW = "diagram.raw"
STAMP = "diagram.json"

# Traces of the raw file, by their role in the diagram
TRACES = {
    "php": "v(php_l)",
    "phn": "v(phn_l)",
    "gp": "v(xpair_t.{gp})",
    "gn": "v(xpair_t.{gn})",
    "dut": "v(dut_t)",
    "supply": "i(vdut_t)",
}
LABELS = {
    "php": "PHP_L",
    "phn": "PHN_L",
    "gp": "branch PMOS gate",
    "gn": "branch NMOS gate",
    "dut": "DUT",
    "supply": "current into VDD_DUT",
}
# A phase reads high above 80 % and low below 20 % of VDDL
HIGH, LOW = 0.8, 0.2


def gate_nets(extracted_path):
    """{"gp": net, "gn": net}: the gates of the DUT branch's PMOS and NMOS in the extracted pair."""
    path = Path(extracted_path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise GaugeError(f"no extracted netlist at {path}; write it with make extract") from None
    gates = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "cbcm_pair"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) >= 6:
            drain, gate, source, model = words[1], words[2], words[3], words[5]
            if "DUT" not in (drain, source):
                continue
            for key, kind in (("gp", "pfet_g5v0d10v5"), ("gn", "nfet_g5v0d10v5")):
                if model.endswith(kind):
                    gates.setdefault(key, set()).add(gate)
    for key in ("gp", "gn"):
        if len(gates.get(key, ())) != 1:
            raise GaugeError(f"{path}: the DUT branch has {len(gates.get(key, ()))} {key[1].upper()}MOS gate nets, "
                             "not one")
    return {key: next(iter(nets)) for key, nets in gates.items()}


def trace_names(gates):
    """{role: name in the raw file} for the extracted pair's gate nets."""
    return {role: name.format(**gates).lower() for role, name in TRACES.items()}


def render(sizing, source, extracted_path, gates):
    """The deck that writes the raw file of the diagram's traces."""
    process, temp, vdd = POINT
    standalone = spice.standalone(process, temp, vdd, sizing["supply"]["vddl"], netlist=str(extracted_path),
                                  kit_name=sizing["kit"])
    # Stop after the first measured period, the one shown
    start, _ = netlist.measure_window(sizing)
    stop = start + 1.0 / sizing["timing"]["f_hz"]
    return netlist._render_bench("diagram.sp.j2", sizing, source, standalone, stop=f"{stop:.10g}", c=DUT_FF,
                                 raw=RAW, names=list(trace_names(gates).values()))


def _commit():
    """The commit and whether tracked files differ from it, or ('unknown', 'unknown') outside git."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown", "unknown"
    return commit.strip(), "yes" if changes.strip() else "no"


def run(sizing_path, extracted_path, out_dir=DEFAULT_OUT, progress=print):
    """Run the deck on the extracted pair and write its raw file and stamp into out_dir."""
    sizing = design.load(sizing_path)
    kit.kit_root(sizing["kit"])
    gates = gate_nets(extracted_path)
    out_dir = Path(out_dir)
    for name in (RAW, STAMP):
        (out_dir / name).unlink(missing_ok=True)
    text = render(sizing, str(sizing_path), extracted_path, gates)
    progress(f"diagram: extracted pair with {DUT_FF} fF at {POINT[0]}, {POINT[1]:g} C, {POINT[2]:g} V "
             f"in {out_dir / (DECK + '.sp')}")
    spice.run_deck(text, out_dir, DECK)
    if not (out_dir / RAW).is_file():
        raise GaugeError(f"ngspice wrote no {out_dir / RAW}; see {out_dir / (DECK + '.log')}")

    commit, changes = _commit()
    stamp = {
        "command": "obelisk-gauge diagram",
        "commit": commit,
        "changes": changes,
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
        "deck": str(out_dir / (DECK + ".sp")),
        "sizing": str(sizing_path),
        "sizing_sha256": design.sha256(sizing_path),
        "extracted": str(extracted_path),
        "extracted_sha256": design.sha256(extracted_path, "extracted netlist"),
        "gates": gates,
    }
    (out_dir / STAMP).write_text(json.dumps(stamp, indent=2) + "\n")
    progress(f"diagram: wrote {out_dir / RAW} and {out_dir / STAMP}")
    return out_dir / RAW


def read_stamp(folder):
    path = Path(folder) / STAMP
    try:
        stamp = json.loads(path.read_text())
    except FileNotFoundError:
        raise GaugeError(f"no {path}; run obelisk-gauge diagram first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GaugeError(f"{path} is not JSON: {error}") from None
    keys = ("commit", "changes", "date", "sizing_sha256", "extracted_sha256", "gates")
    if not isinstance(stamp, dict) or any(key not in stamp for key in keys):
        raise GaugeError(f"{path} lacks one of {', '.join(keys)}")
    if not isinstance(stamp["gates"], dict) or set(stamp["gates"]) != {"gp", "gn"}:
        raise GaugeError(f"{path}: gates must name gp and gn")
    return stamp


def read_raw(raw_path, names):
    """{role: numpy array} and the time axis of the raw file; refuse a missing, garbled or short file."""
    # Load spicelib only where a raw file is read
    from spicelib import RawRead

    raw_path = Path(raw_path)
    if not raw_path.is_file():
        raise GaugeError(f"no raw file at {raw_path}")
    try:
        raw = RawRead(raw_path, verbose=False, dialect="ngspice")
        found = {name.lower(): name for name in raw.get_trace_names()}
        if "time" not in found:
            raise GaugeError(f"{raw_path} has no time axis; it is not a transient run")
        time = np.asarray(raw.get_wave(found["time"]), dtype=float)
        traces = {}
        for role, name in names.items():
            if name not in found:
                raise GaugeError(f"{raw_path} has no trace {name} ({LABELS[role]}); it holds {', '.join(found)}")
            traces[role] = np.asarray(raw.get_wave(found[name]), dtype=float)
    except GaugeError:
        raise
    except Exception as error:
        raise GaugeError(f"{raw_path} is not a raw file that spicelib can read: {error}") from None
    if len(time) < 10 or any(len(trace) != len(time) for trace in traces.values()):
        raise GaugeError(f"{raw_path}: {len(time)} time points, or traces of another length")
    if not np.all(np.isfinite(time)) or not all(np.all(np.isfinite(trace)) for trace in traces.values()):
        raise GaugeError(f"{raw_path} holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise GaugeError(f"{raw_path}: the time axis runs backwards")
    return time, traces


def _at(time, trace, t):
    return float(np.interp(t, time, trace))


def _window_charge(time, current, start, stop):
    """Integral of current from start to stop, with the ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([_at(time, current, start)], current[inside], [_at(time, current, stop)]))
    return float(np.trapezoid(i, t))


def figures(time, traces, sizing):
    """Figures of the shown period: the window, DUT's swing and the charge drawn from VDD_DUT in it.

    The charge window is the sizing file's first measured one, never taken from the traces,
    and each phase must be at its named level in the middle of both phase windows.
    """
    period = 1.0 / sizing["timing"]["f_hz"]
    first = sizing["bench"]["skip_periods"]
    shown = (first * period, (first + 1) * period)
    if time[0] > shown[0] or time[-1] < shown[1] * (1 - 1e-9):
        raise GaugeError(f"the raw file runs from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                         f"short of the shown period {shown[0] * 1e9:.3f} to {shown[1] * 1e9:.3f} ns")
    start, stop = netlist.charge_windows(sizing)[0]
    vddl = sizing["supply"]["vddl"]
    vdd = POINT[2]

    # Check each phase's level in the middle of the charge and the discharge windows
    charge_middle = (start + stop) / 2
    discharge_middle = charge_middle + period / 2
    for role, high_at, low_at in (("php", charge_middle, discharge_middle), ("phn", discharge_middle, charge_middle)):
        high, low = _at(time, traces[role], high_at), _at(time, traces[role], low_at)
        if not (high > HIGH * vddl and low < LOW * vddl):
            raise GaugeError(f"{LABELS[role]} reads {high:.3f} V in the middle of its own phase and {low:.3f} V in "
                             f"the other, not high then low; the traces are not the pair's phases as named")

    # Check the gates as the window opens, in the gap where the NMOS is off and the PMOS not yet on
    gp, gn = _at(time, traces["gp"], start), _at(time, traces["gn"], start)
    if not gn < vdd / 2 < gp:
        raise GaugeError(f"as the charge window opens the PMOS gate reads {gp:.3f} V and the NMOS gate {gn:.3f} V, "
                         f"not above and below {vdd / 2:g} V; the gate traces are not the pair's gates as named")

    swing = _at(time, traces["dut"], stop) - _at(time, traces["dut"], start)
    # ngspice's source current flows into the + terminal, so the supply delivers -i
    charge = -_window_charge(time, traces["supply"], start, stop)
    return {
        "shown_s": shown,
        "window_s": (start, stop),
        "vdd": vdd,
        "swing_V": swing,
        "charge_C": charge,
        "c_q_fF": charge / vdd * 1e15,
        "c_expected_fF": DUT_FF + design.prediction_at(sizing, *POINT)["c_eff_fF"],
    }


def read(folder, sizing, sizing_path=None):
    """Stamp, time, traces and figures of the diagram in folder; refuse a run of another sizing file."""
    folder = Path(folder)
    stamp = read_stamp(folder)
    if sizing_path is not None and stamp["sizing_sha256"] != design.sha256(sizing_path):
        raise GaugeError(f"{folder / STAMP} was made from another sizing file than {sizing_path}")
    time, traces = read_raw(folder / RAW, trace_names(stamp["gates"]))
    return stamp, time, traces, figures(time, traces, sizing)
