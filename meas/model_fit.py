# -----------------------------------------------------------------------------
# meas/model_fit.py   Tank capacitance fits for the real-number model
# -----------------------------------------------------------------------------
"""Capacitance of the tank from its resonance, the band bank's bit weights and the
varactor's C-V, as the real-number model (model/vco24_model.sv) uses them."""

import math

import numpy as np

from .waveform import MeasureError

BITS = 4
CODES = 1 << BITS
CENTRE_V = 0.75


def capacitance(frequency, inductance):
    """Tank capacitance in F that resonates with inductance at frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if inductance <= 0 or (frequency <= 0).any() or not np.isfinite(frequency).all():
        raise MeasureError("capacitance needs a positive inductance and positive frequencies")
    return 1 / (inductance * (2 * math.pi * frequency) ** 2)


def frequency(capacitance_f, inductance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance_f))


def bits_of(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def bank_fit(capacitances, codes=None):
    """(fixed, [weight of bit 0 .. 3], largest residual) of a least-squares fit
    C(code) = fixed + sum of the set bits' weights. Without codes, the capacitances
    are those of codes 0 to 15 in order."""
    values = np.asarray(capacitances, dtype=float)
    codes = list(range(CODES)) if codes is None else list(codes)
    if values.shape != (len(codes),) or not np.isfinite(values).all():
        raise MeasureError("bank_fit needs one finite capacitance per code")
    design = np.array([[1.0, *bits_of(code)] for code in codes])
    if len(codes) < BITS + 1 or np.linalg.matrix_rank(design) < BITS + 1:
        raise MeasureError("bank_fit needs codes that set every bit apart")
    solution, *_ = np.linalg.lstsq(design, values, rcond=None)
    residual = float(np.max(np.abs(design @ solution - values)))
    return float(solution[0]), [float(weight) for weight in solution[1:]], residual


def weight_errors(weights):
    """C_k / (2^k C_0) - 1 for each bit k; bit 0 is the reference, so its error is 0."""
    if len(weights) != BITS or not weights[0] > 0:
        raise MeasureError("weight_errors needs four weights and a positive bit-0 weight")
    return [weight / ((1 << bit) * weights[0]) - 1 for bit, weight in enumerate(weights)]


def bank_weight_errors(frequencies):
    """Bit weight errors from the resonance at each code. The inductance scales
    every capacitance alike, so it drops out of the ratios."""
    _, weights, _ = bank_fit(capacitance(frequencies, 1.0))
    return weight_errors(weights)


def tanh_curve(voltage, offset, swing, centre, width):
    return offset + swing * np.tanh((np.asarray(voltage, dtype=float) - centre) / width)


def tanh_fit(voltages, capacitances, rounds=4, points=41):
    """(offset, swing, centre, width) of C(V) = offset + swing tanh((V - centre)/width).

    centre and width come from a grid that narrows around the best point each round;
    offset and swing are linear, so each grid point takes them by least squares.
    """
    voltages, values = np.asarray(voltages, dtype=float), np.asarray(capacitances, dtype=float)
    if voltages.shape != values.shape or len(voltages) < 5 or not np.isfinite(values).all():
        raise MeasureError("tanh_fit needs five or more finite points")
    centres = np.linspace(voltages.min() - 0.5, voltages.max() + 0.5, points)
    widths = np.geomspace(0.05, 2.0, points)
    best = None
    for _ in range(rounds):
        for centre in centres:
            for width in widths:
                design = np.column_stack([np.ones_like(voltages), np.tanh((voltages - centre) / width)])
                (offset, swing), *_ = np.linalg.lstsq(design, values, rcond=None)
                error = float(np.sum((design @ (offset, swing) - values) ** 2))
                if best is None or error < best[0]:
                    best = (error, float(offset), float(swing), float(centre), float(width))
        _, _, _, centre, width = best
        centre_span = (centres[-1] - centres[0]) / 8
        centres = np.linspace(centre - centre_span, centre + centre_span, points)
        widths = np.geomspace(width / 1.5, width * 1.5, points)
    return best[1:]


def ratio_line(ratio_low, ratio_high, code):
    """Large-signal ratio at code, on the line through code 0 and code 15."""
    return ratio_low + (ratio_high - ratio_low) * code / (CODES - 1)


def large_signal_scale(measured, small_signal_centre, swing_at, ratio, inductance):
    """Share of the varactor's small-signal swing that the oscillating tank keeps.

    measured is the transient frequency at some VTUNE, small_signal_centre the fitted
    capacitance at that code and 0.75 V, swing_at the fitted capacitance change from
    0.75 V to that VTUNE, and ratio the large-signal ratio at that code.
    """
    if swing_at == 0:
        raise MeasureError("the varactor does not move between the two voltages")
    needed = capacitance(measured / ratio, inductance)
    return float((needed - small_signal_centre) / swing_at)


def lagrange(points, at):
    """Quadratic through three (x, y) points, evaluated at at."""
    if len(points) != 3 or len({x for x, _ in points}) != 3:
        raise MeasureError("lagrange needs three points with distinct x")
    total = 0.0
    for index, (x, y) in enumerate(points):
        term = y
        for other, (x_other, _) in enumerate(points):
            if other != index:
                term *= (at - x_other) / (x - x_other)
        total += term
    return total
