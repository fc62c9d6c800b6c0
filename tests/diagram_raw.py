"""Timing-diagram raw files of ideal waveforms for the tests."""

import json

import numpy as np

from obelisk_gauge import design, diagram

# Ideal waveform: the charging current is a triangle on the time grid, which the trapezoid rule
# integrates exactly, so the charge over the window is C Vdd
C_FF = 60.0
VDD = 3.3
RAMP_NS = (20.0, 30.0)
STEP_NS = 0.25


def _ramp(after_ns):
    """Share of the swing done, 0 to 1, and its rate in 1/s, of a ramp whose rate is a triangle."""
    share = np.clip(after_ns / (RAMP_NS[1] - RAMP_NS[0]), 0, 1)
    done = np.where(share < 0.5, 2 * share ** 2, 1 - 2 * (1 - share) ** 2)
    rate = (1 - np.abs(2 * share - 1)) * np.where((share > 0) & (share < 1), 1, 0)
    return done, rate * 2 / ((RAMP_NS[1] - RAMP_NS[0]) * 1e-9)


def waveforms(sizing):
    """{trace name: values} of an ideal pair over the skipped periods and the shown one."""
    period_ns = 1e9 / sizing["timing"]["f_hz"]
    half_gap = sizing["timing"]["t_nov_ns"] / 2
    edge = sizing["timing"]["t_input_edge_ns"]
    vddl = sizing["supply"]["vddl"]
    periods = sizing["bench"]["skip_periods"] + 1
    time_ns = np.arange(0.0, periods * period_ns + STEP_NS / 2, STEP_NS)
    within = np.mod(time_ns, period_ns)

    # Phases cross mid-swing t_nov/2 away from the whole and half periods
    def pulse(rise, fall):
        up = np.clip((within - rise) / edge + 0.5, 0, 1)
        down = np.clip((within - fall) / edge + 0.5, 0, 1)
        return vddl * (up - down)

    php = pulse(half_gap, period_ns / 2 - half_gap)
    phn = pulse(period_ns / 2 + half_gap, period_ns - half_gap)
    charge, charge_current = _ramp(within - RAMP_NS[0])
    discharge, _ = _ramp(within - period_ns / 2 - RAMP_NS[0])
    dut = VDD * (charge - discharge)
    # ngspice gives a source's current into its + terminal, so a delivering supply reads negative
    supply = -C_FF * 1e-15 * VDD * charge_current
    names = diagram.trace_names({"gp": "gp", "gn": "gn"})
    return time_ns * 1e-9, {
        names["php"]: php,
        names["phn"]: phn,
        names["gp"]: VDD * (1 - php / vddl),
        names["gn"]: VDD * phn / vddl,
        names["dut"]: dut,
        names["supply"]: supply,
    }


def raw_text(time, traces):
    """An ngspice ASCII raw file of the traces."""
    names = list(traces)
    lines = ["Title: ideal timing diagram", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names) + 1}", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime"]
    for index, name in enumerate(names, start=1):
        lines.append(f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}")
    lines.append("Values:")
    for point, t in enumerate(time):
        lines.append(f" {point}\t{t:.12e}")
        lines += [f"\t{traces[name][point]:.12e}" for name in names]
    return "\n".join(lines) + "\n"


def write(folder, sizing, sizing_path, text=None):
    """Write an ideal raw file and its stamp into folder, as obelisk-gauge diagram would."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / diagram.RAW).write_text(text if text is not None else raw_text(*waveforms(sizing)))
    stamp = {
        "command": "tests/diagram_raw.py",
        "commit": "0" * 40,
        "changes": "no",
        "date": "2026-12-24T00:00:00Z",
        "deck": "none, ideal waveforms of tests/diagram_raw.py",
        "sizing": str(sizing_path),
        "sizing_sha256": design.sha256(sizing_path),
        "extracted": "none",
        "extracted_sha256": "0" * 64,
        "gates": {"gp": "gp", "gn": "gn"},
    }
    (folder / diagram.STAMP).write_text(json.dumps(stamp, indent=2) + "\n")
    return folder
