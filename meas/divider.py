# -----------------------------------------------------------------------------
# meas/divider.py   Input span and division ratio of the test divider
# -----------------------------------------------------------------------------
"""Sweep points over the tank's span and the ratio of each divided-output period."""

import numpy as np

from .waveform import MeasureError, crossings

MODULUS = 16


def sweep_points(low, high, count, margin=0.05):
    """count input frequencies, evenly spaced from margin below low to margin above high."""
    if not (np.isfinite(low) and np.isfinite(high)) or low <= 0:
        raise MeasureError(f"span {low} to {high} Hz is not a pair of positive frequencies")
    if not low < high:
        raise MeasureError(f"the low end {low} Hz is not below the high end {high} Hz")
    if count < 2 or not 0 <= margin < 1:
        raise MeasureError(f"{count} points with a margin of {margin} give no span")
    return list(np.linspace(low * (1 - margin), high * (1 + margin), count))


def period_ratios(time, values, input_hz, start, stop, least_periods=3):
    """Input frequency times each whole divided-output period between start and stop.

    Periods run between rising zero crossings of the differential output, so a
    missed or extra input cycle shows as a period 1/16 off.
    """
    if not (np.isfinite(input_hz) and input_hz > 0):
        raise MeasureError(f"input frequency {input_hz} Hz is not positive")
    edges = crossings(time, values, 0.0, "rise", start, stop)
    if len(edges) < least_periods + 1:
        raise MeasureError(f"only {len(edges)} rising edges of the divided output; need {least_periods + 1}")
    return np.diff(edges) * input_hz


def extremes(runs):
    """(smallest, largest) period ratio over every run of a sweep."""
    if not runs or any(len(ratios) == 0 for ratios in runs):
        raise MeasureError("a run of the sweep has no period ratios")
    joined = np.concatenate([np.asarray(ratios, dtype=float) for ratios in runs])
    if not np.all(np.isfinite(joined)):
        raise MeasureError("period ratios that are not finite")
    return float(joined.min()), float(joined.max())


def free_running_hz(time, values, start, stop, least_periods=3):
    """MODULUS times the divided output's frequency with no input, 0 if it does not toggle."""
    edges = crossings(time, values, 0.0, "rise", start, stop)
    if len(edges) < least_periods + 1:
        return 0.0
    return MODULUS * (len(edges) - 1) / (edges[-1] - edges[0])
