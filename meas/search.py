# -----------------------------------------------------------------------------
# meas/search.py   Band code and tuning voltage searches
# -----------------------------------------------------------------------------
"""Searches over a measured oscillator frequency.

A higher band code adds capacitance, so the frequency falls as the code rises; a
higher tuning voltage raises the frequency. Each search takes a function that
measures the frequency and calls it a bounded number of times.
"""

from .waveform import MeasureError


def band_code(measure, target, codes=16):
    """Binary search of the code, then the nearer of the last code and its neighbours.

    Returns (code, {code: frequency measured}).
    """
    if codes < 2 or codes & (codes - 1):
        raise MeasureError(f"code count must be a power of two, not {codes}")
    seen = {}

    def at(code):
        if code not in seen:
            value = measure(code)
            if value is None or not value > 0:
                raise MeasureError(f"no frequency at code {code}")
            seen[code] = float(value)
        return seen[code]

    code, step = codes // 2, codes // 4
    while step >= 1:
        code += step if at(code) > target else -step
        step //= 2
    at(code)
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour < codes:
            at(neighbour)
    near = [one for one in (code - 1, code, code + 1) if one in seen]
    best = min(near, key=lambda one: abs(seen[one] - target))
    return best, seen


def corrected_voltage(measure, slope, target, start, tolerance_hz, steps=3, low=0.0, high=1.5):
    """Newton steps on measured frequency, then secant steps between measurements.

    The first step takes its slope (Hz/V) from a cheaper model; later steps take the
    slope of the last two measurements. Stays inside [low, high]; at most steps
    measurements. Returns (voltage, frequency there, measurements).
    """
    voltage, points = start, []
    for _ in range(steps):
        value = measure(voltage)
        if value is None or not value > 0:
            raise MeasureError(f"no frequency at {voltage} V")
        points.append((voltage, float(value)))
        if abs(value - target) <= tolerance_hz:
            return voltage, float(value), points
        gradient = slope(voltage)
        if len(points) >= 2 and points[-1][0] != points[-2][0]:
            secant = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
            gradient = secant if secant > 0 else gradient
        if not gradient > 0:
            raise MeasureError(f"the tuning slope at {voltage:.3f} V is not positive")
        voltage = min(high, max(low, voltage - (value - target) / gradient))
        if voltage in (low, high) and any(abs(voltage - point[0]) < 1e-9 for point in points):
            raise MeasureError(f"{target:.6g} Hz lies outside {low} to {high} V")
    best = min(points, key=lambda point: abs(point[1] - target))
    raise MeasureError(f"no voltage within {tolerance_hz:.3g} Hz of the target after {steps} measurements "
                       f"(nearest {best[1]:.6g} Hz at {best[0]:.3f} V)")


def interpolate_inverse(voltages, frequencies, target):
    """Voltage at which a rising piecewise-linear curve reaches target."""
    pairs = list(zip(voltages, frequencies))
    if len(pairs) < 2:
        raise MeasureError("need two or more points")
    for (v0, f0), (v1, f1) in zip(pairs[:-1], pairs[1:]):
        if f0 <= target <= f1 and f1 > f0:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise MeasureError(f"{target:.6g} Hz is not reached between {frequencies[0]:.6g} and {frequencies[-1]:.6g} Hz")


def slope_at(voltages, frequencies, voltage):
    """Slope of a piecewise-linear curve at voltage, Hz/V."""
    for v0, v1, f0, f1 in zip(voltages[:-1], voltages[1:], frequencies[:-1], frequencies[1:]):
        if v0 <= voltage <= v1:
            return (f1 - f0) / (v1 - v0)
    raise MeasureError(f"{voltage} V lies outside the curve")
