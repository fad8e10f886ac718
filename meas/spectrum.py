# -----------------------------------------------------------------------------
# meas/spectrum.py   Harmonic amplitudes over whole cycles
# -----------------------------------------------------------------------------
"""Fourier coefficients of a periodic waveform at its own fundamental."""

import math

import numpy as np

from .waveform import EDGE_HYSTERESIS, MeasureError, crossings, half_swing


def harmonics(time, values, count=3, start=None, stop=None, points_per_cycle=64):
    """Peak amplitudes of harmonics 1..count over the whole cycles inside the window.

    The fundamental is found from the rising crossings of the waveform's mean, with
    hysteresis so that ripple near the mean adds no edge, and
    the waveform is resampled uniformly so that uneven time steps do not bias it.
    Returns (fundamental frequency, list of peak amplitudes).
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if count < 1:
        raise MeasureError("count must be 1 or more")
    if time.shape != values.shape or len(time) < 8 or not np.all(np.isfinite(values)):
        raise MeasureError("waveform is missing or holds values that are not finite")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    level = float(np.mean(values[inside])) if np.any(inside) else 0.0
    edges = crossings(time, values, level, "rise", start, stop, EDGE_HYSTERESIS * half_swing(time, values, start, stop))
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings; need 3 for two whole cycles")
    cycles = len(edges) - 1
    first, last = edges[0], edges[-1]
    fundamental = cycles / (last - first)
    samples = cycles * points_per_cycle
    grid = first + (last - first) * np.arange(samples) / samples
    sampled = np.interp(grid, time, values)
    phase = 2 * math.pi * np.arange(samples) / points_per_cycle
    amplitudes = []
    for order in range(1, count + 1):
        if 2 * order >= points_per_cycle:
            raise MeasureError(f"harmonic {order} needs more than {points_per_cycle} points a cycle")
        real = 2 * np.mean(sampled * np.cos(order * phase))
        imaginary = 2 * np.mean(sampled * np.sin(order * phase))
        amplitudes.append(float(math.hypot(real, imaginary)))
    return fundamental, amplitudes


def power_dbm(peak_v, load_ohm):
    """Power in dBm of a sine of the given peak voltage across a resistive load."""
    if peak_v <= 0 or load_ohm <= 0:
        raise MeasureError(f"power needs a positive amplitude and load, got {peak_v} V and {load_ohm} Ohm")
    return 10 * math.log10(peak_v ** 2 / (2 * load_ohm) / 1e-3)


def rejection_db(fundamental_v, harmonic_v):
    """How far a harmonic lies below the fundamental, in dB (positive when below)."""
    if fundamental_v <= 0:
        raise MeasureError("no fundamental")
    if harmonic_v <= 0:
        harmonic_v = fundamental_v * 1e-9
    return 20 * math.log10(fundamental_v / harmonic_v)
