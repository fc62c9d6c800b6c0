"""Mismatch spread against the sizing prediction."""

import csv
import math
import re
from pathlib import Path

import numpy as np

from . import design, netlist
from .errors import GaugeError

ROW = "mismatch_50f_each"
POINT = ("tt", 27.0, 3.3)
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
# The prediction must land within a factor of two of the simulated spread
RATIO_LIMITS = (0.5, 2.0)
# Chi-square quantiles of the two-sided 95 % band of sigma
BAND_QUANTILES = (0.025, 0.975)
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


def sigma_band(sigma, count):
    """95 % confidence band of a sample sigma from count samples, by chi-square with count - 1 degrees."""
    # Load scipy here, since its import costs about a second in every command and post script
    from scipy.stats import chi2

    freedom = count - 1
    low_quantile, high_quantile = chi2.ppf(BAND_QUANTILES, freedom)
    return (sigma * math.sqrt(freedom / high_quantile), sigma * math.sqrt(freedom / low_quantile))


def spread(samples, sizing):
    """Figures of the simulated spread and its ratio to the sizing file's sigma at the bench's load."""
    if len(samples) < 2:
        raise GaugeError(f"{len(samples)} mismatch samples, too few for a spread")
    for sample, value in samples.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GaugeError(f"mismatch sample {sample} is not a finite number: {value!r}")
    values = np.array(list(samples.values()), dtype=float)
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    worst = max(samples, key=lambda sample: (abs(samples[sample]), -sample))
    prediction = design.prediction_at(sizing, *POINT)
    predicted = prediction.get("sigma_fF")
    design.positive(predicted, f"predictions at {POINT[0]}, {POINT[1]:g} C, {POINT[2]:g} V: sigma_fF")

    # Compare only a sigma taken at the bench's own load
    rows = [row for row in sizing.get("rules", []) if isinstance(row, dict) and row.get("name") == "mismatch"]
    at = rows[0].get("at_fF") if len(rows) == 1 else None
    if at != netlist.MISMATCH_CAP_FF:
        raise GaugeError(f"the sizing file's mismatch rule is taken at {at!r} fF, not at the mismatch bench's "
                         f"{netlist.MISMATCH_CAP_FF} fF; size the pair for a range whose 5 C_min is that load")

    # Compare the samples, not sigma, because rounding leaves numpy a sigma near 1e-17 for equal samples
    if values.min() == values.max():
        raise GaugeError("every mismatch sample reads the same; the samples carry no mismatch")
    sigma_low, sigma_high = sigma_band(sigma, len(values))
    ratio = sigma / predicted
    return {
        "samples": len(values),
        "mean_fF": mean,
        "sigma_fF": sigma,
        "sigma_low_fF": sigma_low,
        "sigma_high_fF": sigma_high,
        "three_sigma_fF": mean + 3 * sigma,
        "worst_sample": worst,
        "worst_fF": samples[worst],
        "predicted_sigma_fF": predicted,
        "ratio": ratio,
        "ratio_low": sigma_low / predicted,
        "ratio_high": sigma_high / predicted,
        "met": RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1],
    }


def report(values_path, sizing_path, progress=print):
    """Print the spread and its ratio; raise GaugeError when the ratio is outside its limits.

    The ratio's 95 % band is printed beside it but never judged, so a short run with a wide band still passes.
    """
    figures = spread(read_samples(values_path), design.load(sizing_path))
    low, high = RATIO_LIMITS
    progress(f"spread: {figures['samples']} samples of err_50f at {POINT[0]}, {POINT[1]:g} C, {POINT[2]:g} V "
             f"from {values_path}")
    progress(f"spread: mean {figures['mean_fF']:.5f} fF, sigma {figures['sigma_fF']:.5f} fF, "
             f"mean + 3 sigma {figures['three_sigma_fF']:.5f} fF")
    progress(f"spread: worst sample {figures['worst_sample']}, {figures['worst_fF']:+.5f} fF")
    progress(f"spread: predicted sigma {figures['predicted_sigma_fF']:.5f} fF, simulated over predicted "
             f"{figures['ratio']:.3f} (95 % band {figures['ratio_low']:.3g} to {figures['ratio_high']:.3g}, "
             f"limits {low:g} to {high:g})")
    if not figures["met"]:
        raise GaugeError(f"the simulated spread is {figures['ratio']:.3f} times the predicted sigma, "
                         f"outside {low:g} to {high:g}")
    return figures
