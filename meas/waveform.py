# -----------------------------------------------------------------------------
# meas/waveform.py   Crossings, frequency and envelope of transients
# -----------------------------------------------------------------------------
"""Time-domain measurements on sampled waveforms (time in s, values in V)."""

import numpy as np


class MeasureError(ValueError):
    pass


def _window(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if start is None:
        start = time[0]
    if stop is None:
        stop = time[-1]
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start} to {stop} lies outside the run {time[0]} to {time[-1]}")
    return time, values, start, stop


def crossings(time, values, level=0.0, edge="rise", start=None, stop=None, hysteresis=0.0):
    """Interpolated times at which values cross level on the given edge inside the window.

    With hysteresis, a crossing counts only once the values have been beyond level by
    that much on the other side since the last one, so a ripple near the level on a
    distorted waveform gives no extra edges.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    if not hysteresis >= 0:
        raise MeasureError(f"hysteresis must not be negative, not {hysteresis}")
    time, values, start, stop = _window(time, values, start, stop)
    above = values - level if edge == "rise" else level - values
    before, after = above[:-1], above[1:]
    index = np.nonzero((before < 0) & (after >= 0))[0]
    if hysteresis > 0:
        armed_at = np.nonzero(above <= -hysteresis)[0]
        kept, last = [], -1
        for one in index:
            position = np.searchsorted(armed_at, last + 1)
            if position < len(armed_at) and armed_at[position] <= one:
                kept.append(one)
                last = one
        index = np.asarray(kept, dtype=int)
    share = before[index] / (before[index] - after[index])
    found = time[index] + share * (time[index + 1] - time[index])
    return found[(found >= start) & (found <= stop)]


def half_swing(time, values, start=None, stop=None):
    """Half the peak-to-peak value inside the window."""
    time, values, start, stop = _window(time, values, start, stop)
    inside = values[(time >= start) & (time <= stop)]
    if len(inside) < 2:
        raise MeasureError("fewer than two samples in the window")
    return float(inside.max() - inside.min()) / 2


EDGE_HYSTERESIS = 0.25   # share of the half swing that a crossing must clear first


def frequency(time, values, start=None, stop=None, level=0.0, least_cycles=2):
    """Mean frequency over whole cycles between the first and last rising crossing."""
    hysteresis = EDGE_HYSTERESIS * half_swing(time, values, start, stop)
    found = crossings(time, values, level, "rise", start, stop, hysteresis)
    if len(found) < least_cycles + 1:
        raise MeasureError(f"only {len(found)} rising crossings in the window; need {least_cycles + 1}")
    return (len(found) - 1) / (found[-1] - found[0])


def cycle_amplitudes(time, values, start=None, stop=None):
    """Half the peak-to-peak value of each cycle, cycles cut at rising zero crossings.

    Returns (cycle end times, amplitudes).
    """
    time, values, start, stop = _window(time, values, start, stop)
    edges = crossings(time, values, 0.0, "rise", start, stop)
    if len(edges) < 2:
        raise MeasureError("fewer than two rising crossings, so no whole cycle")
    ends, amplitudes = [], []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= second)
        if not np.any(inside):
            continue
        piece = values[inside]
        ends.append(second)
        amplitudes.append((piece.max() - piece.min()) / 2)
    return np.array(ends), np.array(amplitudes)


def settle_time(time, values, start, final_start, final_stop, share=0.9):
    """Time from start until the cycle amplitude first reaches share of its final value.

    The final value is the mean cycle amplitude between final_start and final_stop.
    """
    if not 0 < share < 1:
        raise MeasureError(f"share must lie between 0 and 1, not {share}")
    _, final = cycle_amplitudes(time, values, final_start, final_stop)
    if len(final) == 0:
        raise MeasureError("no whole cycle in the final window")
    target = share * float(np.mean(final))
    ends, amplitudes = cycle_amplitudes(time, values, start, final_stop)
    reached = np.nonzero(amplitudes >= target)[0]
    if len(reached) == 0:
        raise MeasureError("the amplitude never reaches its share of the final value")
    return float(ends[reached[0]] - start), float(np.mean(final))


def mean_in(time, values, start, stop):
    """Time average of values over the window, by the trapezoid rule."""
    time, values, start, stop = _window(time, values, start, stop)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    sampled = np.interp(grid, time, values)
    return float(np.sum((sampled[1:] + sampled[:-1]) / 2 * np.diff(grid)) / (stop - start))


def edge_time(time, values, level, edge="rise", start=None, stop=None):
    """The first crossing of level on the given edge inside the window."""
    found = crossings(time, values, level, edge, start, stop)
    if len(found) == 0:
        raise MeasureError(f"no {edge} crossing of {level} in the window")
    return float(found[0])


def settle_into(time, values, start, final, tolerance):
    """Time from start until values enter final +- tolerance for good.

    The run must end inside the band, or the value has not settled.
    """
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, not {tolerance}")
    time, values, start, _ = _window(time, values, start, None)
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        raise MeasureError(f"still {values[-1] - final:+.3g} from the final value at the end of the run")
    late = np.nonzero(outside & (time >= start))[0]
    if len(late) == 0:
        return 0.0
    index = late[-1]
    before, after = abs(values[index] - final) - tolerance, abs(values[index + 1] - final) - tolerance
    crossing = time[index] + before / (before - after) * (time[index + 1] - time[index])
    return max(crossing - start, 0.0)


def settle_together(time, waves, finals, slopes, start, band):
    """Time from start until several bias nodes hold a frequency within band for good.

    Each node's error is its distance from its final value times its slope (Hz/V), and
    the errors add whatever their signs, so the band holds in the worst case.
    """
    if not (len(waves) == len(finals) == len(slopes) > 0):
        raise MeasureError("waves, finals and slopes must be equal, non-empty lists")
    slopes = np.asarray(slopes, dtype=float)
    if not np.all(np.isfinite(slopes)) or np.any(slopes == 0):
        raise MeasureError(f"every slope must be finite and non-zero, not {slopes.tolist()}")
    error = np.zeros(len(time))
    for wave, final, slope in zip(waves, finals, slopes):
        _, values, _, _ = _window(time, wave, start, None)
        if not np.isfinite(final):
            raise MeasureError("a final value is not finite")
        error = error + np.abs(slope * (values - final))
    return settle_into(time, error, start, 0.0, band)
