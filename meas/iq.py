# -----------------------------------------------------------------------------
# meas/iq.py   Quadrature phase, amplitude and image rejection
# -----------------------------------------------------------------------------
"""Fundamental phasors of the I and Q outputs over whole periods of one window.

Phases are those of A cos(2 pi f t + phase) with t counted from the window's start,
which both outputs share. Q lags I by 90 degrees when the rotation is right, so the
phase error is the lag of Q behind I less 90 degrees, wrapped into -180 to 180.
"""

import cmath
import math

import numpy as np

from .waveform import MeasureError, frequency, mean_in

POINTS_PER_CYCLE = 64
FREQUENCY_MATCH = 1e-3      # I and Q must agree in frequency to this share
# The image vanishes only for an exact match, and the wanted sideband only for an
# exact swap; the figure is held at +-200 dB there so that it stays finite.
IMAGE_FLOOR = 1e-20


def fundamental(time, values, hertz, start, stop):
    """Complex peak value of the fundamental at hertz, over the whole periods that fit
    between start and stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 8:
        raise MeasureError("time and values must be equal one-dimensional arrays of eight or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds values that are not finite")
    if not (math.isfinite(hertz) and hertz > 0):
        raise MeasureError(f"the fit needs a positive frequency, not {hertz}")
    if not start < stop or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start} to {stop} lies outside the run {time[0]} to {time[-1]}")
    cycles = int(math.floor((stop - start) * hertz + 1e-9))
    if cycles < 2:
        raise MeasureError(f"only {cycles} whole periods in the window; need 2")
    samples = cycles * POINTS_PER_CYCLE
    offset = np.arange(samples) / (POINTS_PER_CYCLE * hertz)
    sampled = np.interp(start + offset, time, values)
    return complex(2 * np.mean(sampled * np.exp(-2j * math.pi * hertz * offset)))


def wrapped(degrees):
    """An angle in degrees, wrapped into (-180, 180]."""
    turned = math.fmod(degrees, 360.0)
    if turned > 180.0:
        turned -= 360.0
    elif turned <= -180.0:
        turned += 360.0
    return turned


def image_rejection_db(ratio, phase_error_deg):
    """Image rejection (1 + 2 a cos e + a^2) / (1 - 2 a cos e + a^2) in dB, for the
    amplitude ratio a of Q over I and the phase error e."""
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasureError(f"the amplitude ratio must be positive, not {ratio}")
    if not math.isfinite(phase_error_deg):
        raise MeasureError("the phase error is not finite")
    cosine = math.cos(math.radians(phase_error_deg))
    wanted = 1 + 2 * ratio * cosine + ratio ** 2
    image = (1 - ratio) ** 2 + 2 * ratio * (1 - cosine)
    if image <= IMAGE_FLOOR * wanted:
        return 200.0
    if wanted <= IMAGE_FLOOR * image:
        return -200.0
    return 10 * math.log10(wanted / image)


def quadrature(time, in_phase, quadrature_phase, start, stop):
    """Figures of a differential I and Q pair over one window.

    The frequency is that of the I output's crossings of its mean, checked against
    the Q output's. Returns frequency_hz and the figures of pair().
    """
    hertz = {}
    for name, values in (("I", in_phase), ("Q", quadrature_phase)):
        level = mean_in(time, values, start, stop)
        hertz[name] = frequency(time, values, start, stop, level)
    if abs(hertz["Q"] - hertz["I"]) > FREQUENCY_MATCH * hertz["I"]:
        raise MeasureError(f"I runs at {hertz['I']:.6g} Hz and Q at {hertz['Q']:.6g} Hz")
    phasors = (fundamental(time, values, hertz["I"], start, stop) for values in (in_phase, quadrature_phase))
    return {"frequency_hz": hertz["I"]} | pair(*phasors)


def pair(in_phase, quadrature_phase):
    """Figures of the I and Q phasors (complex peak values): amp_i_v, amp_q_v, lag_deg
    (Q behind I), phase_err_deg, amp_err_db (Q over I) and image_rej_db."""
    in_phase, quadrature_phase = complex(in_phase), complex(quadrature_phase)
    if not (cmath.isfinite(in_phase) and cmath.isfinite(quadrature_phase)):
        raise MeasureError("a phasor is not finite")
    amp_i, amp_q = abs(in_phase), abs(quadrature_phase)
    if not (amp_i > 0 and amp_q > 0):
        raise MeasureError(f"an output has no fundamental (I {amp_i:.3g} V, Q {amp_q:.3g} V)")
    lag = wrapped(math.degrees(cmath.phase(in_phase) - cmath.phase(quadrature_phase)))
    error = wrapped(lag - 90.0)
    return {"amp_i_v": amp_i, "amp_q_v": amp_q, "lag_deg": lag, "phase_err_deg": error,
            "amp_err_db": 20 * math.log10(amp_q / amp_i), "image_rej_db": image_rejection_db(amp_q / amp_i, error)}
