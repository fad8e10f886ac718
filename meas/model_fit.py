# -----------------------------------------------------------------------------
# meas/model_fit.py   Tank capacitance fits for the real-number model
# -----------------------------------------------------------------------------
"""Capacitance of the tank from its resonance, the band bank's bit weights and the
varactor's C-V, as the real-number model (model/vco24_model.sv) uses them, and the
figures that judge the model against the transistors."""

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


def tanh_slope(swing, centre, width, voltage):
    """dC/dV of offset + swing tanh((V - centre)/width) at voltage."""
    return swing / width / math.cosh((voltage - centre) / width) ** 2


# ---- Large-signal C-V: the AC step swept by the tank's swing
SWEEP_NODES = 32


def sweep_nodes(count=SWEEP_NODES):
    """(x, weight) of the mean over one cycle of a swing V + peak x, x = cos(phase).

    Each phase is weighted by sin^2, as the charge's fundamental, which sets the
    frequency, weighs it. In x that is the semicircle 2/pi sqrt(1 - x^2), taken by
    Gauss-Chebyshev quadrature of the second kind; the weights sum to 1.
    """
    angle = np.arange(1, count + 1) * math.pi / (count + 1)
    return np.cos(angle), 2 / (count + 1) * np.sin(angle) ** 2


def swept_tanh(voltage, centre, width, peak):
    """Mean of tanh((V + peak x - centre) / width) over one cycle of the swing."""
    x, weight = sweep_nodes()
    voltage = np.asarray(voltage, dtype=float)
    return np.tanh((voltage[..., None] + peak * x - centre) / width) @ weight


def swept_slope(swing, centre, width, peak, voltage):
    """d/dV of swing * swept_tanh at voltage."""
    x, weight = sweep_nodes()
    return float(swing / width * (weight @ np.cosh((voltage + peak * x - centre) / width) ** -2))


def swept_fit(voltages, frequencies, ratio, inductance, width, rounds=4, points=41):
    """(offset, swing, centre, peak) of the varactor's large-signal C-V at one code.

    C(V) = offset + swing * swept_tanh(V, centre, width, peak), width being the AC
    fit's. frequencies are transient frequencies at the voltages, each taken back to
    the capacitance that resonates at frequency / ratio. centre and peak come from
    a grid that narrows around the best point each round; offset and swing are
    linear, so each grid point takes them by least squares.
    """
    voltages, frequencies = np.asarray(voltages, dtype=float), np.asarray(frequencies, dtype=float)
    if voltages.shape != frequencies.shape or len(voltages) < 5 or not ratio > 0 or not width > 0:
        raise MeasureError("swept_fit needs five or more voltages, one frequency each, a positive ratio and width")
    order = np.argsort(voltages)
    if not np.isfinite(frequencies).all() or not frequencies[order[-1]] > frequencies[order[0]]:
        raise MeasureError("the transient frequency does not rise from the lowest to the highest VTUNE")
    values = capacitance(frequencies / ratio, inductance)
    centres = np.linspace(voltages.min(), voltages.max(), points)
    peaks = np.geomspace(0.01, 1.0, points)
    best = None
    for _ in range(rounds):
        for centre in centres:
            for peak in peaks:
                design = np.column_stack([np.ones_like(voltages), swept_tanh(voltages, centre, width, peak)])
                (offset, swing), *_ = np.linalg.lstsq(design, values, rcond=None)
                error = float(np.sum((design @ (offset, swing) - values) ** 2))
                if best is None or error < best[0]:
                    best = (error, float(offset), float(swing), float(centre), float(peak))
        _, _, _, centre, peak = best
        centre_span = (centres[-1] - centres[0]) / 8
        centres = np.linspace(centre - centre_span, centre + centre_span, points)
        peaks = np.geomspace(peak / 1.5, peak * 1.5, points)
    return best[1:]


def large_signal_ratio(transient_hz, capacitance_f, inductance):
    """Transient frequency over the frequency at which the fitted small-signal
    capacitance resonates with inductance."""
    values = np.array([transient_hz, capacitance_f, inductance], dtype=float)
    if not np.isfinite(values).all() or not (values > 0).all():
        raise MeasureError("a large-signal ratio needs a positive transient frequency, capacitance and inductance")
    return transient_hz / frequency(capacitance_f, inductance)


def ratio_line(ratio_low, ratio_high, code):
    """Large-signal ratio at code, on the line through code 0 and code 15."""
    return ratio_low + (ratio_high - ratio_low) * code / (CODES - 1)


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


# ---- Judging the model
def worst_error(model, transistors):
    """(largest |model - transistors| in % of the transistors, key where it lies), over
    the keys (codes, voltages) that both dicts hold."""
    if not transistors or sorted(model) != sorted(transistors):
        raise MeasureError("worst_error needs the model and the transistors at the same points")
    values = np.array([(model[key], transistors[key]) for key in transistors], dtype=float)
    if not np.isfinite(values).all() or not (values[:, 1] > 0).all():
        raise MeasureError("worst_error needs finite frequencies and positive transistor frequencies")
    errors = {key: 100 * abs(model[key] - transistors[key]) / transistors[key] for key in transistors}
    key = max(errors, key=errors.get)
    return errors[key], key


def slope(points):
    """(f(high) - f(low)) / (high - low) from {voltage: frequency} at two voltages."""
    if len(points) != 2:
        raise MeasureError(f"a slope needs two voltages, not {len(points)}")
    (low, f_low), (high, f_high) = sorted(points.items())
    if not np.isfinite([low, f_low, high, f_high]).all() or high == low:
        raise MeasureError("a slope needs two distinct voltages and finite frequencies")
    return (f_high - f_low) / (high - low)


def slope_error(model, transistors):
    """(|model slope - transistor slope| / transistor slope, model slope, transistor
    slope), each from {voltage: frequency} at the same two voltages."""
    if sorted(model) != sorted(transistors):
        raise MeasureError("slope_error needs the model and the transistors at the same voltages")
    model_slope, transistor_slope = slope(model), slope(transistors)
    if not transistor_slope > 0:
        raise MeasureError(f"the transistors' frequency does not rise with VTUNE ({transistor_slope:.4g} Hz/V)")
    return abs(model_slope - transistor_slope) / transistor_slope, model_slope, transistor_slope


def hold_margin(ends, edges):
    """(margin, temperature, end) by which the tuning range holds the band.

    ends is {temperature: (frequency at the lowest VTUNE, at the highest)}, edges the
    band's (low, high). At each temperature the range must reach below the low edge and
    above the high one; the margin is the smallest of low edge - f(lowest VTUNE) and
    f(highest VTUNE) - high edge, positive when the band is held. end names the side
    where it lies, "low" or "high".
    """
    if not ends or len(edges) != 2 or not edges[0] < edges[1]:
        raise MeasureError("hold_margin needs the range at one or more temperatures and a band low edge first")
    margins = {}
    for temperature, (low, high) in ends.items():
        if not np.isfinite([low, high]).all() or not high > low:
            raise MeasureError(f"the range at {temperature} C does not rise with VTUNE ({low:.6g} to {high:.6g} Hz)")
        margins[(temperature, "low")] = edges[0] - low
        margins[(temperature, "high")] = high - edges[1]
    key = min(margins, key=margins.get)
    return margins[key], *key
