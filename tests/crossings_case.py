"""Recorded crossings tables for the tests."""

from obelisk_gauge import crossings

TIMING = {"f_hz": 5e6, "t_nov_ns": 25.0, "t_input_edge_ns": 2.0}
META = {"format": crossings.FORMAT, "commit": "0" * 40, "changes": "no", "date": "2026-12-25T12:00:00Z",
        "groups": "timing,resolution,mismatch", "pair_sizing": "a" * 64, "pair_design": "c" * 64,
        "pair_extracted": "d" * 64, "ring_sizing": "b" * 64, "f_hz": "5000000",
        "t_nov_ns": "25", "edge_ns": "2"}
ZERO_ROW = {"row": "zero_offset", "min": None, "max": 2.0, "stretch": False}
TEN_ROW = {"row": "error_10f", "min": -1.0, "max": 1.0, "stretch": False}
CHARGE_ROW = {"row": "charge_check", "min": None, "max": 3.0, "stretch": False}
STRETCH_ROW = {"row": "error_5f", "min": -0.5, "max": 0.5, "stretch": True}


def record(run, figure, value, spec=None, load=None, note=""):
    spec = spec or {"row": "", "min": None, "max": None, "stretch": False}
    return dict(spec, run=run, figure=figure, value=value, load_fF=load, unit=crossings.UNITS.get(figure, ""),
                note=note)


# Recorded timing table

def timing_records(misses, timing=TIMING):
    """A timing table at two points; misses maps (point, series) to the step whose zero_offset or error_10f misses.

    Every series is recorded up to its first miss, as the search leaves it, or to the end of its count.
    """
    records = []
    for point in crossings.TIMING_POINTS:
        process, temp, vdd = point
        steps = [("", 0, ())]
        for series in crossings.SERIES:
            for number, overrides in enumerate(crossings.series_steps(timing, series), 1):
                steps.append((series, number, overrides))
                if misses.get((point, series)) == number:
                    break
        for series, number, overrides in steps:
            missed = misses.get((point, series)) == number
            for bench in crossings.TIMING_BENCHES:
                run = crossings.Run("timing", f"{process}/{temp:g}/{vdd:g} {series} {number}", bench, process,
                                    "signoff", temp, vdd, 1.8, timing=overrides, series=series, step=number)
                if bench == "offset":
                    zero = 2.4 if missed and series == "gap_down" else 1.3
                    ten = 1.6 if missed and series != "gap_down" else 0.05
                    records += [record(run, "zero_raw", zero, ZERO_ROW), record(run, "err_10f", ten, TEN_ROW),
                                record(run, "err_5f", 0.7, STRETCH_ROW)]
                else:
                    records.append(record(run, "charge_gap_pct", 0.4, CHARGE_ROW))
                records.append(record(run, "cpu_s", 5.0))
    return records


def written(tmp_path, records, meta=META, name="values.csv"):
    path = tmp_path / name
    crossings.write_values(path, meta, records)
    return path


ZEROS = [0.004 if seed % 2 else -0.002 for seed in crossings.SEEDS]


def resolution_records(share_at=None):
    """Readings at 27 points and 40 seeds; share_at maps a load to (point, reading) that reads further off."""
    records = []
    for process in ("tt", "ss", "ff"):
        for temp in (-40, 27, 125):
            for vdd in (2.97, 3.3, 3.63):
                run = crossings.Run("resolution", f"{process}/{temp}/{vdd}", "small", process, "signoff", temp, vdd,
                                    1.8)
                for load in (0,) + crossings.RESOLUTION_LOADS_FF:
                    # Read 1.01 times C plus 0.003 fF at tt, 27 C, 3.3 V, and C plus 0.01 fF elsewhere
                    value = 1.01 * load + 0.003 if (process, temp, vdd) == ("tt", 27, 3.3) else load + 0.01
                    if share_at and load in share_at and share_at[load][0] == (process, temp, vdd):
                        value = share_at[load][1]
                    records.append(record(run, "reading", value, load=load))
                records.append(record(run, "cpu_s", 10.0))
    for seed, zero in zip(crossings.SEEDS, ZEROS):
        run = crossings.Run("mismatch", f"seed {seed}", "small", "tt", "mismatch", 27, 3.3, 1.8, seed=seed)
        records.append(record(run, "reading", zero, load=0))
    return records




def datasheet_table(path, sizing, sizing_sha256, extracted_sha256, rows):
    """A whole table for a datasheet of a sizing: the gap misses two steps down at ss and four up at ff.

    A figure of a row that is not one of rows is kept without its row, as a configuration without it would judge it.
    """
    ss, ff = crossings.TIMING_POINTS
    timing = sizing["timing"]
    meta = dict(META, groups=",".join(crossings.GROUPS), pair_sizing=sizing_sha256,
                pair_design=crossings.design_digest(sizing), pair_extracted=extracted_sha256,
                f_hz=f"{timing['f_hz']:.10g}", t_nov_ns=f"{timing['t_nov_ns']:.10g}",
                edge_ns=f"{timing['t_input_edge_ns']:.10g}")
    records = timing_records({(ss, "gap_down"): 2, (ff, "gap_up"): 4}, timing) + resolution_records()
    records = [found if found["row"] in rows else dict(found, row="", min=None, max=None, stretch=False)
               for found in records]
    crossings.write_values(path, meta, records)
    return path
