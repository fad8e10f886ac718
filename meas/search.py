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


def placement(measure, target, code, start, slope, tolerance_hz, transients, codes=16, low=0.3, high=1.2, span=0.025):
    """Band code and tuning voltage within tolerance_hz of target, by measurement alone.

    measure(code, vtune) gives the frequency, start(code) the first voltage to try at a
    code and slope(code, vtune) a model slope (Hz/V) for the first step there. Each code
    is searched by Newton and then secant steps inside [low, high], kept between the
    nearest points on either side of the target once there are such points. A search
    that ends at low or high still short of the target goes on at the next code, lower
    where the frequency is too low and higher where it is too high, from that code's own
    start. The local slope is the secant from the placed point to one more measurement
    span volts away, inside the range. At most transients measurements in all.

    Returns (code, vtune, frequency, local slope, [(code, vtune, frequency)]).
    """
    points, tried, previous = [], set(), None

    def at(one, voltage):
        if len(points) >= transients:
            best = min(points, key=lambda point: abs(point[2] - target))
            raise MeasureError(f"no placement within {tolerance_hz:.3g} Hz of {target:.6g} Hz in {transients} "
                               f"measurements (nearest {best[2]:.6g} Hz at code {best[0]}, {best[1]:.3f} V)")
        value = measure(one, voltage)
        if value is None or not value > 0:
            raise MeasureError(f"no frequency at code {one}, {voltage:.3f} V")
        points.append((one, voltage, float(value)))
        return float(value)

    while True:
        if not 0 <= code < codes:
            raise MeasureError(f"{target:.6g} Hz lies outside {low} to {high} V at every code")
        if code in tried:
            raise MeasureError(f"{target:.6g} Hz falls between the tuning ranges of codes {min(code, previous)} "
                               f"and {max(code, previous)}")
        tried.add(code)
        previous = code
        voltage, own, below, above = min(high, max(low, start(code))), [], None, None
        while True:
            value = at(code, voltage)
            own.append((voltage, value))
            if abs(value - target) <= tolerance_hz:
                if len(points) >= transients:
                    raise MeasureError(f"code {code} at {voltage:.3f} V lies within {tolerance_hz:.3g} Hz of the "
                                       f"target, but its slope needs more than {transients} measurements")
                other = voltage + span if voltage + span <= high else voltage - span
                local = secant_slope((voltage, value), (other, at(code, other)))
                if not local > 0:
                    raise MeasureError(f"the frequency does not rise from {min(voltage, other):.3f} to "
                                       f"{max(voltage, other):.3f} V at code {code}")
                return code, voltage, value, local, points
            if voltage == high and value < target:
                code -= 1
                break
            if voltage == low and value > target:
                code += 1
                break

            # nearest points on either side
            if value < target and (below is None or voltage > below[0]):
                below = (voltage, value)
            if value > target and (above is None or voltage < above[0]):
                above = (voltage, value)

            # Newton step, then secant steps, held inside the bracket
            gradient = slope(code, voltage)
            if len(own) >= 2:
                secant = secant_slope(own[-2], own[-1])
                gradient = secant if secant > 0 else gradient
            if not gradient > 0:
                raise MeasureError(f"the tuning slope at code {code}, {voltage:.3f} V is not positive")
            voltage = voltage - (value - target) / gradient
            if below and above and not below[0] < voltage < above[0]:
                voltage = below[0] + (target - below[1]) / secant_slope(below, above)
            voltage = min(high, max(low, voltage))
            if any(abs(voltage - earlier) < 1e-9 for earlier, _ in own):
                raise MeasureError(f"the search at code {code} returned to {voltage:.3f} V")


def secant_slope(first, second):
    """Slope (Hz/V) between two measured (voltage, frequency) points."""
    (v0, f0), (v1, f1) = first, second
    if f0 is None or f1 is None or not (f0 > 0 and f1 > 0):
        raise MeasureError(f"no frequency at {v0} V or {v1} V")
    if not abs(v1 - v0) > 0:
        raise MeasureError(f"no voltage step between {v0} V and {v1} V")
    return (f1 - f0) / (v1 - v0)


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
