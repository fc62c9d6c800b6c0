"""Crossings and resolution study."""

import contextlib
import copy
import csv
import dataclasses
import functools
import hashlib
import json
import math
import os
import statistics
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import datasheet, design, estimate, extracted, kit, netlist, post, ranges, real_dut, ring, spice
from .errors import GaugeError

FORMAT = "obelisk-gauge crossings 1"
DEFAULT_OUT = "build/crossings"
DEFAULT_DOC = "doc/crossings.md"
DEFAULT_TABLE = "doc/crossings.csv"
VALUES = "values.csv"
DEFAULT_CONFIG = "signoff/gauge.toml"
DEFAULT_EXTRACTED = "build/extracted"
DEFAULT_RING_NETLIST = "build/netlist/ring_monitor.spice"
# Print each line as it comes, since the study runs for minutes with its output in a file
PROGRESS = functools.partial(print, flush=True)

# Crossings outside signoff's corners
SKEWED = ("sf", "fs")
EXTREME_TEMPS = (-40, 125)
EXTREME_VDDS = (2.97, 3.63)
CROSSED_PASSIVES = {"ss": "low", "ff": "high"}
WIRING_SCALES = (0.85, 1.15)
WIRING_PROCESSES = ("ss", "ff")
VDDL_LEVELS = (1.62, 1.98)
VDDL_POINTS = (("ss", 125, 2.97), ("ff", -40, 3.63))

# Tester timing: each series steps away from the sizing file's timing to a fixed count
TIMING_POINTS = (("ss", 125, 2.97), ("ff", 125, 2.97))
GAP_STEP_NS = 0.5
# Step the gap down to 1 ns, above the phase model's 0.1 ns gate, and up while each phase stays 3 ns wide
# and the phase model still makes the gap. At 5 MHz the steps reach 1 ns and 50 ns.
GAP_DOWN_STEPS = 48
GAP_UP_STEPS = 140
MIN_GAP_NS = 1.0
MIN_WIDTH_NS = 3.0
F_STEP_SHARE = 0.1
F_STEPS = 5
# Step the edge away from the sizing's own, down and up, through these
EDGES_NS = (1.0, 3.0, 5.0)
# Steps of a series run at once, ahead of a miss that they may pass
SERIES_WIDTH = 4
SERIES = ("gap_down", "gap_up", "f_down", "edge_down", "edge_up")
TIMING_BENCHES = ("offset", "charge")

# Resolution
RESOLUTION_LOADS_FF = (0.5, 1.0, 2.0, 5.0)
RESOLUTION_SHARE_PCT = 10.0
SEEDS = tuple(range(1, 41))
TYPICAL = ("tt", 27.0, 3.3)
TESTER_RESOLUTION_A = 0.1e-9
TESTER_CHANNELS = 2
SIGMAS = 3

GROUPS = ("skewed", "passives", "wiring", "vddl", "timing", "resolution", "mismatch")
PASSIVES = ("signoff", "nominal", "high", "low", "mismatch")
COLUMNS = ("group", "case", "series", "step", "bench", "process", "passive", "wiring", "vddl", "temp", "vdd", "f_hz",
           "t_nov_ns", "edge_ns", "seed", "figure", "load_fF", "value", "unit", "row", "min", "max", "stretch",
           "note")
UNITS = {"zero_raw": "fF", "zero_cal": "fF", "err_10f": "fF", "err_5f": "fF", "lead_gap": "fF", "real_err_pct": "%",
         "real_err_10f": "fF", "err_pct": "%", "f_ref_mhz": "MHz", "c_x_ff": "fF", "charge_gap_pct": "%",
         "reading": "fF", "cpu_s": "s"}


@dataclasses.dataclass(frozen=True)
class Run:
    """One bench at one crossing."""
    group: str
    case: str
    bench: str
    process: str
    passive: str
    temp: float
    vdd: float
    vddl: float
    wiring: float = 1.0
    timing: tuple = ()
    seed: int = None
    series: str = ""
    step: int = 0

    @property
    def slug(self):
        words = [self.group, self.case.replace(" ", "_").replace("/", "_"), self.bench]
        return "/".join(word.replace(",", "") for word in words)


# Inputs

@dataclasses.dataclass
class Inputs:
    sizing: dict
    sizing_path: str
    ring_sizing: dict
    ring_path: str
    ring_netlist: str
    extracted: Path
    cells: dict
    cells_path: str
    lib: str
    rows: dict
    slots: threading.Semaphore = None
    stop: threading.Event = dataclasses.field(default_factory=threading.Event)
    failure: BaseException = None


class StudyStopped(Exception):
    """A run refused because another task of the study failed."""


def spec_rows(config_path):
    """{figure: [spec rows]} of a signoff configuration, stretch rows included."""
    rows = {}
    for spec in datasheet.read_config(config_path)["specs"]:
        rows.setdefault(spec.figure, []).append(spec)
    return rows


def load_inputs(sizing_path, ring_path, ring_netlist, extracted_dir, cells_path, config_path):
    sizing = design.load(sizing_path)
    inputs = Inputs(sizing=sizing, sizing_path=str(sizing_path), ring_sizing=ring.load(ring_path),
                    ring_path=str(ring_path), ring_netlist=str(ring_netlist), extracted=Path(extracted_dir),
                    cells=real_dut.load(cells_path), cells_path=str(cells_path),
                    lib=str(kit.model_library(sizing["kit"])), rows=spec_rows(config_path))
    for name in ["cbcm_pair", *real_dut.bench_cells(inputs.cells)]:
        path = inputs.extracted / f"{name}.spice"
        if not path.is_file():
            raise GaugeError(f"extracted netlist {path} does not exist; run make extract")
    if not Path(ring_netlist).is_file():
        raise GaugeError(f"ring schematic {ring_netlist} does not exist; run make ring")
    return inputs


# Crossing cases

def crossing_runs(sizing):
    """Every run of the crossings, in the order of the report."""
    vddl = sizing["supply"]["vddl"]
    runs = []
    for process in SKEWED:
        for temp in EXTREME_TEMPS:
            for vdd in EXTREME_VDDS:
                for bench in ("offset", "real_dut", "ring"):
                    runs.append(Run("skewed", f"{process}/{temp:g}/{vdd:g}", bench, process, "nominal", temp, vdd,
                                    vddl))
    for process, level in CROSSED_PASSIVES.items():
        for temp in EXTREME_TEMPS:
            for vdd in EXTREME_VDDS:
                for bench in ("offset", "real_dut", "ring"):
                    runs.append(Run("passives", f"{process}/{temp:g}/{vdd:g} {level} C", bench, process, level, temp,
                                    vdd, vddl))
    for process in WIRING_PROCESSES:
        for scale in WIRING_SCALES:
            for temp in EXTREME_TEMPS:
                for vdd in EXTREME_VDDS:
                    for bench in ("offset", "real_dut"):
                        runs.append(Run("wiring", f"{process}/{temp:g}/{vdd:g} wiring x{scale:g}", bench, process,
                                        "signoff", temp, vdd, vddl, wiring=scale))
    for process, temp, vdd in VDDL_POINTS:
        for level in VDDL_LEVELS:
            for bench in ("offset", "real_dut", "ring"):
                runs.append(Run("vddl", f"{process}/{temp:g}/{vdd:g} VDDL {level:g}", bench, process, "signoff",
                                temp, vdd, level))
    return runs


def series_steps(timing, series):
    """The timing overrides of a series' steps, in the order they are run."""
    if series == "gap_down":
        gaps = [timing["t_nov_ns"] - GAP_STEP_NS * k for k in range(1, GAP_DOWN_STEPS + 1)]
        return [(("t_nov_ns", gap),) for gap in gaps if gap >= MIN_GAP_NS]
    if series == "gap_up":
        widest = min(0.5e9 / timing["f_hz"] - timing["t_input_edge_ns"] - MIN_WIDTH_NS,
                     netlist.widest_gap_ns(timing["f_hz"]) - 1e-6)
        gaps = [timing["t_nov_ns"] + GAP_STEP_NS * k for k in range(1, GAP_UP_STEPS + 1)]
        return [(("t_nov_ns", gap),) for gap in gaps if gap <= widest + 1e-9]
    if series == "f_down":
        return [(("f_hz", round(timing["f_hz"] * (1 - F_STEP_SHARE * k))),) for k in range(1, F_STEPS + 1)]
    if series == "edge_down":
        return [(("t_input_edge_ns", edge),) for edge in sorted(EDGES_NS, reverse=True)
                if edge < timing["t_input_edge_ns"]]
    if series == "edge_up":
        return [(("t_input_edge_ns", edge),) for edge in sorted(EDGES_NS) if edge > timing["t_input_edge_ns"]]
    raise GaugeError(f"no timing series {series!r}")


def timing_runs(sizing, point, series, step, overrides):
    process, temp, vdd = point
    case = f"{process}/{temp:g}/{vdd:g} {series or 'sizing'} {step}"
    return [Run("timing", case, bench, process, "signoff", temp, vdd, sizing["supply"]["vddl"], timing=overrides,
                series=series, step=step) for bench in TIMING_BENCHES]


def resolution_runs(sizing):
    vddl = sizing["supply"]["vddl"]
    runs = []
    for process in ("tt", "ss", "ff"):
        for temp in sizing["supply"]["temps"]:
            for vdd in sizing["supply"]["vdd_points"]:
                runs.append(Run("resolution", f"{process}/{temp:g}/{vdd:g}", "small", process, "signoff", temp, vdd,
                                vddl))
    process, temp, vdd = TYPICAL
    for seed in SEEDS:
        runs.append(Run("mismatch", f"seed {seed}", "small", process, "mismatch", temp, vdd, vddl, seed=seed))
    return runs


# Netlists and models

def scale_wiring(text, scale):
    """The netlist with the value of every capacitor line multiplied by scale."""
    lines, scaled = [], 0
    source = text.splitlines()
    for number, line in enumerate(source, 1):
        words = line.split()
        if words and words[0][0] in "cC":
            if number < len(source) and source[number].lstrip().startswith("+"):
                raise GaugeError(f"line {number}: a capacitor continues on the next line, which the scaling does "
                                 "not read")
            if len(words) != 4:
                raise GaugeError(f"line {number}: capacitor line {line.strip()!r} is not NAME NODE NODE VALUE")
            words[3] = f"{extracted.spice_number(words[3]) * scale:.6g}"
            line = " ".join(words)
            scaled += 1
        lines.append(line)
    if scaled == 0:
        raise GaugeError("the netlist holds no capacitor to scale; it is not an extracted netlist")
    return "\n".join(lines) + "\n"


def models_text(lib, run):
    """The run's model section as deck lines."""
    if run.passive == "mismatch":
        return kit.corner_models(lib, f"{run.process}_mm")
    if run.passive == "signoff":
        return kit.signoff_corner_models(lib, run.process)
    if run.passive == "nominal":
        return kit.corner_models(lib, run.process)
    return kit.passive_corner_models(lib, run.process, run.passive)


def cell_netlist(inputs, run, folder):
    """Write the extracted cells of the run's bench, wiring scaled, to one file in folder."""
    names = real_dut.bench_cells(inputs.cells) if run.bench == "real_dut" else ["cbcm_pair"]
    texts = []
    for name in names:
        text = (inputs.extracted / f"{name}.spice").read_text()
        texts.append(text if run.wiring == 1 else scale_wiring(text, run.wiring))
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(texts))
    return path


def timed_sizing(sizing, overrides):
    """A copy of the sizing with the run's timing overrides."""
    if not overrides:
        return sizing
    result = copy.deepcopy(sizing)
    for key, value in overrides:
        result["timing"][key] = value
    return result


# Runs

def _figure(run, figure, value, load=None, note=""):
    return {"run": run, "figure": figure, "value": value, "load_fF": load, "note": note}


def load_tag(c_ff):
    return f"{c_ff:g}".replace(".", "p")


def run_bench(inputs, run, folder):
    """Run one bench; return its figures. An ngspice failure raises GaugeError."""
    folder = Path(folder)
    sizing = timed_sizing(inputs.sizing, run.timing)
    models = models_text(inputs.lib, run)
    if run.bench == "ring":
        corner = spice.standalone(run.process, run.temp, run.vdd, run.vddl, netlist=inputs.ring_netlist,
                                  kit_name=inputs.sizing["kit"], models=models)
        _, seconds = spice.run_deck_timed(ring.render_bench(inputs.ring_sizing, inputs.ring_path, corner), folder)
        frequencies, c_x = post.ring_frequencies(folder / "run.log", inputs.ring_sizing)
        figures = [("err_pct", post.ring_error_pct(frequencies, c_x, inputs.ring_sizing), None),
                   ("f_ref_mhz", frequencies["ref"] * 1e-6, None), ("c_x_ff", c_x * 1e15, None)]
        return [_figure(run, name, value, load) for name, value, load in figures] + [_figure(run, "cpu_s", seconds)]

    cells = cell_netlist(inputs, run, folder)
    corner = spice.standalone(run.process, run.temp, run.vdd, run.vddl, netlist=cells,
                              kit_name=inputs.sizing["kit"], models=models, seed=run.seed)
    log = folder / "run.log"
    if run.bench == "offset":
        _, seconds = spice.run_deck_timed(netlist.render_offset(sizing, inputs.sizing_path, corner), folder)
        check_supply(log, sizing, post.OFFSET_PAIRS, run)
        figures = [(name, value, None) for name, value in post.offset_figures(log, sizing).items()]
    elif run.bench == "charge":
        try:
            netlist.charge_windows(sizing)
        except GaugeError as error:
            return [_figure(run, "charge_gap_pct", None, note=f"not run: {error}")]
        _, seconds = spice.run_deck_timed(netlist.render_charge(sizing, inputs.sizing_path, corner), folder)
        figures = [(name, value, None) for name, value in post.charge_figures(log, sizing).items()]
    elif run.bench == "real_dut":
        deck = real_dut.render_bench(sizing, inputs.cells, inputs.cells_path, corner)
        _, seconds = spice.run_deck_timed(deck, folder)
        _, values = real_dut.bench_figures(log, sizing, inputs.cells, post.read_measures)
        figures = [(name, value, None) for name, value in values.items()]
    elif run.bench == "small":
        pairs = [("0", 0)] + [(load_tag(c), c) for c in RESOLUTION_LOADS_FF]
        _, seconds = spice.run_deck_timed(netlist.render_pairs(sizing, pairs, inputs.sizing_path, corner), folder)
        vdd, currents = check_supply(log, sizing, [tag for tag, _ in pairs], run)
        currents = estimate.check_bench_currents(currents)
        f_hz = sizing["timing"]["f_hz"]
        figures = [("reading", estimate.calibrated_capacitance(*currents[tag], vdd, f_hz) * 1e15, c)
                   for tag, c in pairs]
    else:
        raise GaugeError(f"no bench {run.bench!r} in the crossings study")
    return [_figure(run, name, value, load) for name, value, load in figures] + [_figure(run, "cpu_s", seconds)]


def check_supply(log, sizing, pairs, run):
    """vdd_bench and currents of a pair bench, refusing a bench that ran at another supply."""
    vdd, currents = post.bench_currents(log, sizing, pairs)
    if abs(vdd - run.vdd) > post.VDD_MATCH:
        raise GaugeError(f"{log}: the bench ran at {vdd:g} V, not at the run's {run.vdd:g} V")
    return vdd, currents


def measure(inputs, run, out_dir, progress):
    """Figures of one run; a failed run gives one figure with its reason and no value."""
    folder = Path(out_dir) / "runs" / run.slug
    try:
        with inputs.slots or contextlib.nullcontext():
            # Look again once a slot is free, since a failure may have come while waiting
            if inputs.stop.is_set():
                raise StudyStopped(f"{run.slug} not run: the study stopped after a failure")
            figures = run_bench(inputs, run, folder)
    except GaugeError as error:
        figures = [_figure(run, "failed", None, note=f"failed: {error}")]
    except BaseException as error:
        # Stop every other task at its next run, before the failure reaches the study
        if not inputs.stop.is_set():
            inputs.failure = error
            inputs.stop.set()
        raise
    judged = [judge(figure, inputs.rows) for figure in figures]
    records = [record for group in judged for record in group]
    misses = [record for record in records if record["holds"] is False and not record["stretch"]]
    words = ", ".join(f"{record['row']} {_text(record['value'])}" for record in misses) or "every row holds"
    seconds = next((record["value"] for record in records if record["figure"] == "cpu_s"), None)
    progress(f"crossings: {run.group} {run.case} {run.bench}: {words}"
             + (f", {seconds:.1f} CPU s" if seconds is not None else "") + f" ({folder})")
    return records


def _text(value):
    return "no value" if value is None else f"{value:.4g}"


# Judging

def holds(value, low, high):
    """Whether value lies within the limits; a missing value never holds."""
    if value is None or not math.isfinite(value):
        return False
    return datasheet.Spec("", "", "", min=low, max=high).margin(value) >= 0


def _spec(record):
    """The row of a record, as the datasheet's own rows are kept."""
    return datasheet.Spec(record["row"], record["figure"], record["unit"], min=record["min"], max=record["max"],
                          stretch=record["stretch"])


def judge(figure, rows):
    """Records of a figure, one for each specification row that reads it, or one without a row."""
    run = figure["run"]
    specs = rows.get(f"{run.bench}.{figure['figure']}", [])
    if figure["figure"] == "failed":
        specs = []
    base = {"run": run, "figure": figure["figure"], "load_fF": figure["load_fF"], "value": figure["value"],
            "unit": UNITS.get(figure["figure"], ""), "note": figure["note"]}
    if not specs:
        failed = figure["figure"] == "failed" or figure["value"] is None
        return [dict(base, row="", min=None, max=None, stretch=False, holds=False if failed else None)]
    return [dict(base, row=spec.name, min=spec.min, max=spec.max, stretch=spec.stretch,
                 holds=holds(figure["value"], spec.min, spec.max)) for spec in specs]


def step_holds(records):
    """Whether every binding row of a step's records holds, and no run of it failed."""
    return all(record["holds"] is not False for record in records if not record["stretch"])


# Timing search

def search(steps, held, width=1):
    """Take the steps in order until one misses; return [(step number, step, held)] up to the first miss.

    held(number, step) runs or looks up one step. The steps go in batches of width at once, and
    a step after the miss in the miss's batch is run but not returned; no later batch is started.
    """
    numbered = list(enumerate(steps, 1))
    taken = []
    with ThreadPoolExecutor(max_workers=width) as pool:
        for start in range(0, len(numbered), width):
            batch = numbered[start:start + width]
            results = list(pool.map(lambda item: bool(held(*item)), batch))
            for (number, step), result in zip(batch, results):
                taken.append((number, step, result))
                if not result:
                    return taken
    return taken


def run_series(inputs, point, series, out_dir, progress):
    """Step one timing series at one point until a binding row misses; return the records of the steps taken."""
    by_step = {}

    def held(number, overrides):
        step_records = []
        for run in timing_runs(inputs.sizing, point, series, number, overrides):
            step_records += measure(inputs, run, out_dir, progress)
        by_step[number] = step_records
        return step_holds(step_records)

    taken = search(series_steps(inputs.sizing["timing"], series), held, SERIES_WIDTH)
    return [record for number, _, _ in taken for record in by_step[number]]


def run_baseline(inputs, point, out_dir, progress):
    records = []
    for run in timing_runs(inputs.sizing, point, "", 0, ()):
        records += measure(inputs, run, out_dir, progress)
    return records


# Study

def tasks(inputs, groups, out_dir, progress):
    """Every task of the chosen groups, each a callable that returns records, the longest first."""
    def one(run):
        return lambda: measure(inputs, run, out_dir, progress)

    # Weigh each task by its CPU seconds, about 68 for a ring run and 10 to 15 for a pair run
    runs = [run for run in crossing_runs(inputs.sizing) + resolution_runs(inputs.sizing) if run.group in groups]
    work = [(68 if run.bench == "ring" else 10, one(run)) for run in runs]
    if "timing" in groups:
        for point in TIMING_POINTS:
            work.append((15, lambda point=point: run_baseline(inputs, point, out_dir, progress)))
            for series in SERIES:
                weight = 15 * len(series_steps(inputs.sizing["timing"], series))
                work.append((weight, lambda point=point, series=series: run_series(inputs, point, series, out_dir,
                                                                                    progress)))
    work.sort(key=lambda item: -item[0])
    return [task for _, task in work]


def study(sizing_path=netlist.DEFAULT_SIZING, ring_path=ring.DEFAULT_SIZING, ring_netlist=DEFAULT_RING_NETLIST,
          extracted_dir=DEFAULT_EXTRACTED, cells_path=real_dut.DEFAULT_CELLS, config_path=DEFAULT_CONFIG,
          out_dir=DEFAULT_OUT, doc_path=DEFAULT_DOC, table_path=DEFAULT_TABLE, groups=GROUPS, jobs=None,
          progress=PROGRESS):
    """Run the crossings and the resolution study, write the values and the report; return 0, or 1 on a miss."""
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        raise GaugeError(f"no crossing group {', '.join(unknown)} (groups: {', '.join(GROUPS)})")
    inputs = load_inputs(sizing_path, ring_path, ring_netlist, extracted_dir, cells_path, config_path)
    stamp = ranges.run_stamp()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    work = tasks(inputs, groups, out_dir, progress)
    jobs = jobs or os.cpu_count() or 1
    progress(f"crossings: {len(work)} tasks on {jobs} jobs, groups {', '.join(groups)}")
    records = []

    # Hold ngspice to jobs runs at once, while each timing series waits on its own batch
    inputs.slots = threading.BoundedSemaphore(jobs)
    series_tasks = len(TIMING_POINTS) * len(SERIES) if "timing" in groups else 0
    failed = None
    with ThreadPoolExecutor(max_workers=jobs + series_tasks) as pool:
        futures = [pool.submit(task) for task in work]
        try:
            for future in as_completed(futures):
                records += future.result()
        except BaseException as error:
            # Stop the running series at their next step, and start nothing more
            inputs.stop.set()
            for future in futures:
                future.cancel()
            failed = error
    if failed is not None:
        # Raise the failure that stopped the study, not a run that it refused
        raise inputs.failure or failed
    values_path = out_dir / VALUES
    timing = inputs.sizing["timing"]
    meta = {"format": FORMAT, "commit": stamp["commit"], "changes": "yes" if stamp["changes"] else "no",
            "date": stamp["date"], "groups": ",".join(groups), "pair_sizing": design.sha256(sizing_path),
            "pair_design": design_digest(inputs.sizing),
            "pair_extracted": design.sha256(inputs.extracted / "cbcm_pair.spice", "extracted pair"),
            "ring_sizing": design.sha256(ring_path, "ring sizing file"), "f_hz": f"{timing['f_hz']:.10g}",
            "t_nov_ns": f"{timing['t_nov_ns']:.10g}", "edge_ns": f"{timing['t_input_edge_ns']:.10g}"}
    write_values(values_path, meta, sorted(records, key=_order))
    progress(f"crossings: wrote {values_path}")

    # Keep a partial run away from the committed report and table
    if set(groups) != set(GROUPS):
        doc_path, table_path = out_dir / "crossings.md", None
        progress(f"crossings: only some groups ran, so the report goes to {doc_path} and {DEFAULT_TABLE} is kept")
    return report(values_path, doc_path, table_path, progress)


def design_digest(sizing):
    """sha256 of the sizing's supply, timing and devices, the parts that the study's figures follow."""
    parts = {key: sizing[key] for key in ("supply", "timing", "devices")}
    return hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()


def _order(record):
    run = record["run"]
    return (GROUPS.index(run.group), run.series, run.process, run.temp, run.vdd, run.passive, run.wiring, run.vddl,
            run.seed or 0, run.step, run.bench, record["figure"], record["load_fF"] or 0, record["row"])


# Values file

def _cell(value):
    if value is None:
        return ""
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, float):
        return f"{value:.10g}"
    return str(value)


def write_values(path, meta, records):
    """Write the values CSV under a temporary name, then rename it; the first line counts the records."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.tmp")
    meta = dict(meta, records=len(records))
    with temporary.open("w", newline="") as handle:
        handle.write("# " + "; ".join(f"{key}={value}" for key, value in meta.items()) + "\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for record in records:
            run = record["run"]
            timing = dict(run.timing)
            row = {
                "group": run.group, "case": run.case, "series": run.series, "step": run.step, "bench": run.bench,
                "process": run.process, "passive": run.passive, "wiring": run.wiring, "vddl": run.vddl,
                "temp": run.temp, "vdd": run.vdd, "f_hz": timing.get("f_hz"), "t_nov_ns": timing.get("t_nov_ns"),
                "edge_ns": timing.get("t_input_edge_ns"), "seed": run.seed, "figure": record["figure"],
                "load_fF": record["load_fF"], "value": record["value"], "unit": record["unit"], "row": record["row"],
                "min": record["min"], "max": record["max"], "stretch": record["stretch"],
                # Keep a note on one line, since the reader takes the file line by line
                "note": " ".join(str(record["note"]).split()),
            }
            writer.writerow([_cell(row[column]) for column in COLUMNS])
    os.replace(temporary, path)


META_KEYS = ("format", "commit", "changes", "date", "groups", "pair_sizing", "pair_design", "pair_extracted",
             "ring_sizing", "f_hz", "t_nov_ns", "edge_ns", "records")
FLOAT_COLUMNS = ("wiring", "vddl", "temp", "vdd")
OPTIONAL_FLOATS = ("f_hz", "t_nov_ns", "edge_ns", "load_fF", "value", "min", "max")


def read_text(path):
    return datasheet.read_text(path, "run make crossings")


def read_values(path):
    """(meta, records) of a values file; refuse a missing, garbled or cut one."""
    return parse_values(read_text(path), path)


def parse_values(text, path):
    """(meta, records) of a values file's text; path names it in messages."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# "):
        raise GaugeError(f"crossings values {path} has no '# format=...' first line")
    meta = {}
    for part in lines[0][2:].split("; "):
        key, equals, value = part.partition("=")
        if not equals:
            raise GaugeError(f"crossings values {path}: first line part {part!r} is not KEY=VALUE")
        meta[key] = value
    if meta.get("format") != FORMAT:
        raise GaugeError(f"crossings values {path} is not in the format '{FORMAT}'")
    missing = [key for key in META_KEYS if key not in meta]
    if missing:
        raise GaugeError(f"crossings values {path}: first line lacks {', '.join(missing)}")
    try:
        timing = {"f_hz": float(meta["f_hz"]), "t_nov_ns": float(meta["t_nov_ns"]),
                  "t_input_edge_ns": float(meta["edge_ns"])}
        count = int(meta["records"])
    except ValueError as error:
        raise GaugeError(f"crossings values {path}: first line: {error}") from None
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header is None or tuple(header) != COLUMNS:
        raise GaugeError(f"crossings values {path}: header is not {','.join(COLUMNS)}")
    records, seen = [], {}
    for number, cells in enumerate(reader, 3):
        where = f"crossings values {path} line {number}"
        record = _parse_record(cells, where)
        key = tuple(record[column] for column in ("group", "case", "bench", "seed", "figure", "load_fF", "row"))
        if key in seen:
            raise GaugeError(f"{where} gives {record['figure']} of {record['case']} twice (first on line {seen[key]})")
        seen[key] = number
        records.append(record)
    if len(records) != count:
        raise GaugeError(f"crossings values {path} holds {len(records)} records, but its first line counts {count}; "
                         "the file is cut or added to")
    if not records:
        raise GaugeError(f"crossings values {path} holds no figure")
    _check_series(records, timing, path)
    return meta, records


def _parse_record(cells, where):
    if len(cells) != len(COLUMNS):
        raise GaugeError(f"{where} has {len(cells)} fields, not {len(COLUMNS)}")
    row = dict(zip(COLUMNS, cells))
    try:
        parsed = {key: float(row[key]) for key in FLOAT_COLUMNS}
        parsed.update({key: float(row[key]) if row[key] else None for key in OPTIONAL_FLOATS})
        parsed["step"] = int(row["step"])
        parsed["seed"] = int(row["seed"]) if row["seed"] else None
    except ValueError as error:
        raise GaugeError(f"{where}: {error}") from None
    if row["group"] not in GROUPS or row["passive"] not in PASSIVES or row["stretch"] not in ("yes", "no"):
        raise GaugeError(f"{where}: group, passive or stretch is garbled")
    if row["series"] not in ("",) + SERIES:
        raise GaugeError(f"{where}: series {row['series']!r} is not one of {', '.join(SERIES)}")
    if row["group"] != "timing" and (row["series"] or parsed["step"] != 0):
        raise GaugeError(f"{where}: a {row['group']} record with a timing series or step")
    if row["group"] == "timing" and (parsed["step"] == 0) != (not row["series"]):
        raise GaugeError(f"{where}: a timing record whose series {row['series']!r} and step {parsed['step']} "
                         "do not go together")
    if row["series"] and parsed[SERIES_KEYS[row["series"]]] is None:
        raise GaugeError(f"{where}: a {row['series']} step without its {SERIES_KEYS[row['series']]}")
    if row["row"] and parsed["min"] is None and parsed["max"] is None:
        raise GaugeError(f"{where}: row {row['row']} has no limit")
    if parsed["value"] is None and not row["note"]:
        raise GaugeError(f"{where}: {row['figure']} has neither a value nor a note")
    if any(value is not None and not math.isfinite(value) for value in parsed.values()):
        raise GaugeError(f"{where}: a number is not finite")
    record = dict(row, **parsed)
    record["stretch"] = row["stretch"] == "yes"
    record["holds"] = (holds(record["value"], record["min"], record["max"]) if row["row"]
                       else (False if row["figure"] == "failed" or record["value"] is None else None))
    return record


def _check_series(records, timing, path):
    """Refuse a series whose steps do not run 1, 2, 3 and so on, or that stops short of its count without a miss."""
    steps = {}
    for record in records:
        if record["series"]:
            point = (record["process"], record["temp"], record["vdd"])
            steps.setdefault((point, record["series"]), {}).setdefault(record["step"], []).append(record)
    for (point, series), found in steps.items():
        where = f"crossings values {path}: {series} at {point[0]}, {point[1]:g} °C, {point[2]:g} V"
        numbers = sorted(found)
        if numbers != list(range(1, len(numbers) + 1)):
            raise GaugeError(f"{where} has steps {numbers}, not 1 to {len(numbers)}")
        count = len(series_steps(timing, series))
        held = [step_holds(found[number]) for number in numbers]
        if False in held[:-1]:
            raise GaugeError(f"{where} goes on after the miss at step {held.index(False) + 1}")
        if held[-1] and len(numbers) != count:
            raise GaugeError(f"{where} stops at step {len(numbers)} of {count} without a miss")


# Summaries

def point_text(record):
    return f"{record['process']}, {record['temp']:g} °C, {record['vdd']:g} V"


def cases(records, group):
    """{case: records} of a group, in file order."""
    result = {}
    for record in records:
        if record["group"] == group:
            result.setdefault(record["case"], []).append(record)
    return result


def row_worst(records):
    """{row: record} with the least margin to its limits for each row read; the first of equals."""
    result = {}
    for record in records:
        if not record["row"]:
            continue
        margin = _margin(record)
        chosen = result.get(record["row"])
        if chosen is None or margin < _margin(chosen):
            result[record["row"]] = record
    return result


def _margin(record):
    return -math.inf if record["value"] is None else _spec(record).margin(record["value"])


def series_edge(steps, start):
    """Last value held and first missed of a series' [(step, value, held)], from start, the sizing's own value."""
    last, missed = start, None
    for _, value, held in sorted(steps):
        if held:
            last = value
        else:
            missed = value
            break
    return last, missed


SERIES_KEYS = {"gap_down": "t_nov_ns", "gap_up": "t_nov_ns", "f_down": "f_hz", "edge_down": "edge_ns",
               "edge_up": "edge_ns"}


def timing_of(meta):
    return {"f_hz": float(meta["f_hz"]), "t_nov_ns": float(meta["t_nov_ns"]), "t_input_edge_ns": float(meta["edge_ns"])}


def timing_window(records, meta):
    """The timing window in which every binding row holds at every timing point, each figure swept alone."""
    start = {"t_nov_ns": float(meta["t_nov_ns"]), "f_hz": float(meta["f_hz"]), "edge_ns": float(meta["edge_ns"])}
    timing = [record for record in records if record["group"] == "timing"]
    if not timing:
        raise GaugeError("the crossings values hold no timing run")
    points = sorted({(record["process"], record["temp"], record["vdd"]) for record in timing})
    result = {"points": points, "series": {}}
    for point in points:
        at = [record for record in timing if (record["process"], record["temp"], record["vdd"]) == point]
        baseline = [record for record in at if not record["series"]]
        if not baseline:
            raise GaugeError(f"the crossings values hold no run of the sizing's own timing at {point}")
        if not step_holds(baseline):
            raise GaugeError(f"a binding row misses at the sizing's own timing at {point}; no window")
    for series in SERIES:
        key = SERIES_KEYS[series]
        edges = []
        for point in points:
            steps = {}
            for record in timing:
                if record["series"] == series and (record["process"], record["temp"], record["vdd"]) == point:
                    steps.setdefault(record["step"], []).append(record)
            if not steps and series_steps(timing_of(meta), series):
                raise GaugeError(f"the crossings values hold no {series} step at {point}")
            taken = [(step, group[0][key], step_holds(group)) for step, group in steps.items()]
            last, missed = series_edge(taken, start[key])
            misses = []
            if missed is not None:
                first = min(step for step, _, held in taken if not held)
                misses = [record for record in steps[first] if record["holds"] is False and not record["stretch"]]
            edges.append({"point": point, "last": last, "missed": missed, "steps": len(taken), "misses": misses})
        pick = max if series in ("gap_down", "f_down", "edge_down") else min
        chosen = pick(edges, key=lambda edge: edge["last"])
        result["series"][series] = {"edge": chosen["last"], "point": chosen["point"], "at": edges}
    return result


def resolution(records, meta):
    """The zero-DUT spread, the tester's resolution, the smallest C read within 10 % and the smallest step."""
    zero_records = [record for record in records
                    if record["group"] == "mismatch" and record["figure"] == "reading" and record["load_fF"] == 0]
    zeros = [record["value"] for record in zero_records]
    if len(zeros) != len(SEEDS) or {record["seed"] for record in zero_records} != set(SEEDS):
        raise GaugeError(f"the crossings values hold {len(zeros)} zero-DUT mismatch readings, not one at each of the "
                         f"{len(SEEDS)} seeds")
    sigma = statistics.stdev(zeros)
    readings = [record for record in records if record["group"] == "resolution" and record["figure"] == "reading"]
    typical = [record for record in readings
               if (record["process"], record["temp"], record["vdd"]) == TYPICAL]
    if len(typical) != len(RESOLUTION_LOADS_FF) + 1:
        raise GaugeError(f"the crossings values hold {len(typical)} readings at tt, 27 °C, 3.3 V, "
                         f"not {len(RESOLUTION_LOADS_FF) + 1}")
    vdd, f_hz = TYPICAL[2], float(meta["f_hz"])
    tester_ff = TESTER_CHANNELS * TESTER_RESOLUTION_A / (vdd * f_hz) * 1e15
    slope = _slope([(record["load_fF"], record["value"]) for record in typical])
    loads = {}
    for load in RESOLUTION_LOADS_FF:
        at = [record for record in readings if record["load_fF"] == load]
        if len({(record["process"], record["temp"], record["vdd"]) for record in at}) != len(at) or len(at) != 27:
            raise GaugeError(f"the crossings values hold {len(at)} readings of {load:g} fF, not one at each of the "
                             "27 points")
        worst = max(at, key=lambda record: abs(record["value"] - load))
        loads[load] = {"worst": worst, "share_pct": abs(worst["value"] - load) / load * 100}
    smallest = None
    for load in sorted(RESOLUTION_LOADS_FF, reverse=True):
        if loads[load]["share_pct"] > RESOLUTION_SHARE_PCT:
            break
        smallest = load
    return {"sigma_fF": sigma, "mean_fF": statistics.fmean(zeros), "samples": len(zeros), "tester_fF": tester_ff,
            "slope": slope, "step_fF": (SIGMAS * sigma + tester_ff) / slope, "loads": loads, "smallest_fF": smallest}


def _slope(pairs):
    mean_x = statistics.fmean(x for x, _ in pairs)
    mean_y = statistics.fmean(y for _, y in pairs)
    spread = sum((x - mean_x) ** 2 for x, _ in pairs)
    return sum((x - mean_x) * (y - mean_y) for x, y in pairs) / spread


# Report

def report(values_path, doc_path=DEFAULT_DOC, table_path=DEFAULT_TABLE, progress=PROGRESS):
    """Write the report, and the table copy unless table_path is None, from a values file; return 0, or 1 on a miss.

    Nothing is written unless the whole file reads and the report renders.
    """
    text = read_text(values_path)
    meta, records = parse_values(text, values_path)
    report_text, missed = render(meta, records, values_path)
    outputs = [(doc_path, report_text)] + ([(table_path, text)] if table_path is not None else [])
    for path in datasheet.replace_files([(path, content.encode()) for path, content in outputs]):
        progress(f"crossings: wrote {path}")
    for line in missed:
        progress(f"crossings: miss: {line}")
    return 1 if missed else 0


GROUP_TITLES = {
    "skewed": ("Skewed devices", "The kit's sf and fs sections, with their nominal resistor and capacitor parameters."),
    "passives": ("Passives against transistors",
                 "ss devices with the kit's low resistor and capacitor parameters, and ff devices with the high ones, "
                 "the pairings that signoff's corners leave out. The offset bench holds no kit capacitor, only the "
                 "extracted wiring and the devices' junctions, so its figures are those of signoff's own ss and ff. "
                 "The MIMs of the real DUTs and the ring's C_X move, and their references are taken in the same run."),
    "wiring": ("Extracted wiring against transistors",
               "ss and ff devices with signoff's capacitor corners, every extracted capacitor of the pair and of "
               "the test cells scaled by 0.85 or 1.15. The metal fingers of the test cells are extracted capacitors "
               "too, so they scale with the wiring, and so do their references in the same run."),
    "vddl": ("Level shifter supply", "VDDL at 1.62 and 1.98 V at two of signoff's points, with its capacitor corners."),
}
# Rows in the order of the case tables, with a short heading each
CASE_ROWS = (("zero_offset", "zero_offset"), ("zero_offset_pair", "zero_offset_pair"), ("error_10f", "error_10f"),
             ("error_5f", "error_5f"), ("lead_cancel_10f", "lead_cancel_10f"), ("real_dut_error", "real_dut_error"),
             ("real_dut_10f", "real_dut_10f"), ("ring_error", "ring_error"))


def _value_text(record):
    if record["value"] is None:
        return record["note"]
    if record["row"]:
        return datasheet.value_text(_spec(record), record["value"])
    return f"{record['value']:.4g} {record['unit']}".strip()


def _limit_text(record):
    return datasheet.limit_text(_spec(record))


def _verdict(record):
    return "pass" if record["holds"] else ("stretch miss" if record["stretch"] else "miss")


def _group_lines(group, found, missed):
    """A group's case table, one line a case, and the worst of each row over its cases."""
    title, intro = GROUP_TITLES[group]
    read = [row for row, _ in CASE_ROWS if any(record["row"] == row for records in found.values()
                                               for record in records)]
    lines = [f"## {title}", "", intro, "",
             "| Case | " + " | ".join(f"`{row}`" for row in read) + " | Verdict |",
             "|---|" + "---|" * (len(read) + 1)]
    every = []
    for case, case_records in found.items():
        failed = [record for record in case_records if record["figure"] == "failed"]
        for record in failed:
            missed.append(f"{group} {case} {record['bench']}: {record['note']}")
        worst = row_worst(case_records)
        every += list(worst.values())
        cells = [_value_text(worst[row]) if row in worst else "" for row in read]
        misses = [f"{row} {_verdict(record)}" for row, record in worst.items() if not record["holds"]]
        misses += [f"{record['bench']} failed" for record in failed]
        for row, record in worst.items():
            if not record["holds"]:
                missed.append(f"{group} {case} {record['bench']}: {row} {_value_text(record)}, limit "
                              f"{_limit_text(record)}" + (" (stretch)" if record["stretch"] else ""))
        lines.append(f"| {case} | " + " | ".join(cells) + f" | {', '.join(misses) or 'pass'} |")
    lines += ["", "| Row | Limit | Worst | Case |", "|---|---|---|---|"]
    worst_rows = row_worst(every)
    for row in read:
        record = worst_rows[row]
        lines.append(f"| `{row}` | {_limit_text(record)} | {_value_text(record)} | {record['case']} |")
    lines.append("")
    return lines


def render(meta, records, values_path):
    """Markdown report and the list of binding misses."""
    changes = ", with uncommitted changes" if meta["changes"] == "yes" else ""
    lines = ["# Crossings and resolution", "",
             f"This file is generated by `make crossings` (`obelisk-gauge crossings`) from `{values_path}`, the run "
             f"of commit {meta['commit'][:12]}{changes} on {meta['date']}. Do not edit it. The same values are "
             f"committed in `{DEFAULT_TABLE}`, which the datasheet reads.", ""]
    missed = []
    cpu = sum(record["value"] for record in records if record["figure"] == "cpu_s")
    runs = sum(1 for record in records if record["figure"] == "cpu_s")
    lines += [f"The study ran {runs} ngspice runs in {cpu:.0f} CPU s, groups {meta['groups'].replace(',', ', ')}. "
              "A case table gives each row's value with the least margin over the case's benches, and a row table "
              "the least margin over the group's cases. The offset and real_dut benches run on the extracted pair "
              "and test cells, and the ring bench on the ring's schematic.", ""]
    for group in GROUP_TITLES:
        found = cases(records, group)
        if not found:
            lines += [f"## {GROUP_TITLES[group][0]}", "", "Not run.", ""]
            continue
        lines += _group_lines(group, found, missed)
    for title, part in (("Tester timing", _timing_lines), ("Resolution", _resolution_lines)):
        try:
            lines += part(records, meta)
        except GaugeError as error:
            lines += [f"## {title}", "", f"Not found: {error}.", ""]
            missed.append(f"{title.lower()}: {error}")
    binding = [line for line in missed if not line.endswith("(stretch)")]
    lines += ["## Misses", ""]
    lines += [f"- {line}" for line in missed] if missed else ["Every crossing case holds every row."]
    lines.append("")
    return "\n".join(lines), binding


def _timing_lines(records, meta):
    if not any(record["group"] == "timing" for record in records):
        return ["## Tester timing", "", "Not run.", ""]
    window = timing_window(records, meta)
    points = " and ".join(f"{p}, {t:g} °C, {v:g} V" for p, t, v in window["points"])
    lines = ["## Tester timing", "",
             f"Each series steps one figure away from the sizing file's timing (gap {float(meta['t_nov_ns']):g} ns, "
             f"f {float(meta['f_hz']) * 1e-6:g} MHz, input edge {float(meta['edge_ns']):g} ns) at {points}, with "
             "the offset and charge benches on the extracted pair, until a binding row misses or the series' count "
             f"runs out. The window is where every binding row holds at {_points_word(len(window['points']))}.", "",
             "| Series | Steps | Window edge | First miss |", "|---|---|---|---|"]
    for series, found in window["series"].items():
        unit, scale = ("MHz", 1e-6) if series == "f_down" else ("ns", 1)
        for edge in found["at"]:
            where = f"{edge['point'][0]}, {edge['point'][1]:g} °C, {edge['point'][2]:g} V"
            if edge["missed"] is None:
                first = f"none in {edge['steps']} step{'' if edge['steps'] == 1 else 's'}"
            else:
                rows = ", ".join(f"`{record['row']}` {_value_text(record)}" for record in edge["misses"])
                first = f"{edge['missed'] * scale:g} {unit}: {rows}"
            lines.append(f"| {series.replace('_', ' ')} at {where} | {edge['steps']} | {edge['last'] * scale:g} {unit} "
                         f"| {first} |")
    gap_low = window["series"]["gap_down"]["edge"]
    gap_high = window["series"]["gap_up"]["edge"]
    widest = netlist.widest_gap_ns(float(meta["f_hz"]))
    lines += ["", f"The gap up stops below {widest:g} ns, a quarter period, because the benches' phase model "
              "swallows a phase whose gap delay outlasts it. A real tester has no such limit, but no wider gap "
              "was simulated."]
    lines += ["", f"Apply a gap of {gap_low:g} to {gap_high:g} ns, a frequency of "
              f"{window['series']['f_down']['edge'] * 1e-6:g} to {float(meta['f_hz']) * 1e-6:g} MHz and input edges of "
              f"{window['series']['edge_down']['edge']:g} to {window['series']['edge_up']['edge']:g} ns, one at a "
              "time with the others at the sizing file's values. An edge of the window that no miss bounds is the "
              "last step of its count.", ""]
    return lines


def _points_word(count):
    return {1: "its one point", 2: "both points"}.get(count, f"all {count} points")


def _resolution_lines(records, meta):
    if not any(record["group"] in ("resolution", "mismatch") for record in records):
        return ["## Resolution", "", "Not run.", ""]
    found = resolution(records, meta)
    lines = ["## Resolution", "",
             f"The zero-DUT reading over {found['samples']} mismatch seeds at tt, 27 °C, 3.3 V on the extracted pair "
             f"has a mean of {found['mean_fF']:+.5f} fF and a σ of {found['sigma_fF']:.5f} fF. The spread covers "
             "the kit's device and MIM mismatch only, not lead or wiring mismatch. The tester's assumed 0.1 nA a "
             f"channel, 0.2 nA over Vdd·f, is {found['tester_fF']:.5f} fF at 3.3 V and "
             f"{float(meta['f_hz']) * 1e-6:g} MHz. The reading's slope over 0 to 5 fF at tt, 27 °C, 3.3 V is "
             f"{found['slope']:.5f}.", "",
             "| Figure | Value |", "|---|---|",
             f"| smallest step that moves the reading by 3σ plus the tester's resolution | {found['step_fF']:.4f} fF |"]
    smallest = found["smallest_fF"]
    lines.append(f"| smallest C that reads within {RESOLUTION_SHARE_PCT:g} % at every point | "
                 + (f"{smallest:g} fF" if smallest is not None else "none of the loads")
                 + (", the smallest load tried" if smallest == min(RESOLUTION_LOADS_FF) else "") + " |")
    lines += ["", "| C | Worst error | Share | Where |", "|---|---|---|---|"]
    for load, entry in found["loads"].items():
        worst = entry["worst"]
        lines.append(f"| {load:g} fF | {worst['value'] - load:+.4f} fF | {entry['share_pct']:.2f} % | "
                     f"{point_text(worst)} |")
    lines.append("")
    return lines
