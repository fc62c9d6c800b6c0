"""Mismatch spread against the sizing prediction."""

import csv
import math
import re
import statistics
from pathlib import Path

from . import design
from .errors import GaugeError

ROW = "mismatch_50f_each"
POINT = ("tt", 27.0, 3.3)
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
# The prediction must land within a factor of two of the simulated spread
RATIO_LIMITS = (0.5, 2.0)
DEFAULT_VALUES = "build/signoff/gauge/spec/values.csv"


def read_samples(values_path, row=ROW):
    """{sample: value in fF} of one mismatch row from signoff's spec/values.csv."""
    values_path = Path(values_path)
    try:
        text = values_path.read_text()
    except FileNotFoundError:
        raise GaugeError(f"{values_path} does not exist; run signoff first") from None
    except IsADirectoryError:
        raise GaugeError(f"{values_path} is a folder, not signoff's values file") from None
    reader = csv.DictReader(text.splitlines())
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise GaugeError(f"{values_path}: no row, where and value columns")

    samples = {}
    for line, record in enumerate(reader, start=2):
        if record.get("row") != row:
            continue
        match = SAMPLE.match(record.get("where") or "")
        if not match:
            raise GaugeError(f"{values_path}, line {line}: '{record.get('where')}' names no mismatch sample")
        corner, sample = match.group(1), int(match.group(2))
        if corner != POINT[0]:
            raise GaugeError(f"{values_path}, line {line}: sample {sample} is at corner {corner}, not {POINT[0]}")
        try:
            value = float(record.get("value"))
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise GaugeError(f"{values_path}, line {line}: sample {sample} has no number: {record.get('value')!r}")
        if sample in samples:
            raise GaugeError(f"{values_path}, line {line}: sample {sample} appears twice")
        samples[sample] = value
    if len(samples) < 2:
        raise GaugeError(f"{values_path}: {len(samples)} samples of {row}, too few for a spread")
    expected = set(range(1, len(samples) + 1))
    if set(samples) != expected:
        raise GaugeError(f"{values_path}: samples {sorted(expected - set(samples))} of {row} are missing")
    return samples


def spread(samples, sizing):
    """Figures of the simulated spread and its ratio to the sizing file's sigma at 50 fF."""
    values = list(samples.values())
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    worst = max(samples, key=lambda sample: (abs(samples[sample]), -sample))
    prediction = design.prediction_at(sizing, *POINT)
    predicted = prediction.get("sigma_50f_fF")
    design.positive(predicted, f"predictions at {POINT[0]}, {POINT[1]:g} C, {POINT[2]:g} V: sigma_50f_fF")
    if sigma == 0:
        raise GaugeError("every mismatch sample reads the same; the samples carry no mismatch")
    ratio = sigma / predicted
    return {
        "samples": len(values),
        "mean_fF": mean,
        "sigma_fF": sigma,
        "three_sigma_fF": mean + 3 * sigma,
        "worst_sample": worst,
        "worst_fF": samples[worst],
        "predicted_sigma_fF": predicted,
        "ratio": ratio,
        "met": RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1],
    }


def report(values_path, sizing_path, progress=print):
    """Print the spread and its ratio; raise GaugeError when the ratio is outside its limits."""
    figures = spread(read_samples(values_path), design.load(sizing_path))
    low, high = RATIO_LIMITS
    progress(f"spread: {figures['samples']} samples of err_50f at {POINT[0]}, {POINT[1]:g} C, {POINT[2]:g} V "
             f"from {values_path}")
    progress(f"spread: mean {figures['mean_fF']:.5f} fF, sigma {figures['sigma_fF']:.5f} fF, "
             f"mean + 3 sigma {figures['three_sigma_fF']:.5f} fF")
    progress(f"spread: worst sample {figures['worst_sample']}, {figures['worst_fF']:+.5f} fF")
    progress(f"spread: predicted sigma {figures['predicted_sigma_fF']:.5f} fF, simulated over predicted "
             f"{figures['ratio']:.3f} (limits {low:g} to {high:g})")
    if not figures["met"]:
        raise GaugeError(f"the simulated spread is {figures['ratio']:.3f} times the predicted sigma, "
                         f"outside {low:g} to {high:g}")
    return figures
