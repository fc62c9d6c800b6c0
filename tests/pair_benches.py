"""Pair decks shared by the circuit tests."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from obelisk_gauge import characterise, netlist, spice


def write_cell(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cbcm_pair.spice"
    path.write_text(text)
    return path


def phase_sources(sizing):
    """The XSPICE phase model of the benches at the sizing file's timing."""
    return netlist.render_phases(sizing["timing"])


def pair_deck(title, header, sizing, periods, measures):
    """One pair, every supply from {vdd} and VDDL from {vddl}, phases from the phase model."""
    step_ns = sizing["bench"]["max_step_ns"]
    stop = periods / sizing["timing"]["f_hz"]

    # Keep windows inside the run
    # ngspice silently clips a window that ends after the run and still prints a value.
    for line in measures:
        for word in re.findall(r"\b(?:to|td)=(\S+)", line):
            assert float(word) < stop, f"'{line}' reaches past the end of the run at {stop:g} s"
    return "\n".join([
        f"* {title}",
        header,
        "vddh vddh 0 {vdd}",
        "vddl vddl 0 {vddl}",
        "vref sup_ref 0 {vdd}",
        "vdut sup_dut 0 {vdd}",
        phase_sources(sizing),
        "x1 sup_ref sup_dut vddh vddl 0 php_l phn_l dut ref cbcm_pair",
        f".options {netlist.SIM_OPTIONS}",
        f".tran {step_ns * 0.25e-9:.6g} {stop:.6g} 0 {step_ns * 1e-9:.6g}",
        *measures,
        ".end",
    ]) + "\n"


def input_edges(sizing, period_index):
    """Start of each input edge in one period: (phase, way) -> seconds."""
    phase = {key: float(value) for key, value in netlist.phase_timing(sizing).items()}
    base = period_index * phase["period"]
    top = phase["edge"] + phase["width"]
    return {
        ("php_l", "rise"): base + phase["php_delay"],
        ("php_l", "fall"): base + phase["php_delay"] + top,
        ("phn_l", "rise"): base + phase["phn_delay"],
        ("phn_l", "fall"): base + phase["phn_delay"] + top,
    }


def gate_edge_starts(sizing, period_index):
    """Start of the input edge that moves each gate: (gate, way) -> seconds."""
    edges = input_edges(sizing, period_index)
    # PHP_L high turns the PMOS on, so GP falls; PHN_L high raises GN
    return {
        ("gp", "fall"): edges["php_l", "rise"],
        ("gp", "rise"): edges["php_l", "fall"],
        ("gn", "rise"): edges["phn_l", "rise"],
        ("gn", "fall"): edges["phn_l", "fall"],
    }


def write_currents_log(path, vdd, pairs, window):
    """Write a pair bench's measures as ngspice prints them; supplies read negative."""
    start, stop = window
    rows = [("vdd_bench", vdd)]
    for pair, (i_ref, i_dut) in pairs.items():
        rows += [(f"iref_{pair}", -i_ref), (f"idut_{pair}", -i_dut)]
    lines = ["  Measurements for Transient Analysis", ""]
    lines += [f"{name:<20}=  {value:.12e} from=  {start:.6e} to=  {stop:.6e}" for name, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_decks(jobs):
    """Run decks side by side, one thread each, each in its own folder.

    jobs maps a label to (deck text, folder, names); returns {label: {name: value}}.
    """
    return {label: values for label, (values, _) in run_decks_timed(jobs).items()}


def run_decks_timed(jobs):
    """run_decks that also returns each run's CPU seconds: {label: ({name: value}, seconds)}."""
    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    print(f"running {len(jobs)} ngspice deck(s) on {workers} core(s): {', '.join(jobs)}")

    def one(label):
        text, folder, names = jobs[label]
        log, seconds = spice.run_deck_timed(text, folder)
        print(f"  {label}: done in {folder}, {seconds:.2f} CPU s")
        return characterise.read_values(log, names, "test run"), seconds

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {label: pool.submit(one, label) for label in jobs}
        return {label: future.result() for label, future in futures.items()}


def run_post(root, bench, sizing_path, log_path):
    """Run a bench's post script on a log; return (exit code, figures, stderr)."""
    result = subprocess.run(
        [sys.executable, "-m", "obelisk_gauge.post", bench, "--log", str(log_path), "--sizing", str(sizing_path)],
        cwd=root, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr.strip()


def assert_refused(outcome, log_name, words):
    """Hold a post script's outcome to a refusal whose message holds words."""
    code, figures, stderr = outcome
    print(f"{log_name}: exit {code}, message {stderr!r}, figures {figures}")
    assert code != 0, f"post accepted {log_name} and printed {figures}"
    assert stderr.startswith("error:") and words in stderr, f"post's message for {log_name} is {stderr!r}"
