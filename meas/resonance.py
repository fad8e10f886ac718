# -----------------------------------------------------------------------------
# meas/resonance.py   Tank resonance, loop gain and band steps
# -----------------------------------------------------------------------------
"""Small-signal figures of the tank port from AC sweeps."""

import numpy as np

from .waveform import MeasureError


def resonance(frequency, admittance):
    """Frequency at which Im(Y) crosses zero going up, and Y there.

    Below resonance the tank is inductive (Im Y < 0); above it, capacitive.
    Exactly one such crossing must lie inside the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.shape != admittance.shape or len(frequency) < 2:
        raise MeasureError("frequency and admittance must be equal arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise MeasureError("sweep holds values that are not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not rising")
    imaginary = admittance.imag
    index = np.nonzero((imaginary[:-1] < 0) & (imaginary[1:] >= 0))[0]
    if len(index) != 1:
        raise MeasureError(f"{len(index)} resonances in {frequency[0]:.4g} to {frequency[-1]:.4g} Hz; need exactly one")
    low = index[0]
    share = -imaginary[low] / (imaginary[low + 1] - imaginary[low])
    found = frequency[low] + share * (frequency[low + 1] - frequency[low])
    value = admittance[low] + share * (admittance[low + 1] - admittance[low])
    return float(found), complex(value)


def value_at(frequency, values, at):
    """Linear interpolation of a complex sweep at one frequency inside it."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep")
    values = np.asarray(values, dtype=complex)
    return complex(np.interp(at, frequency, values.real) + 1j * np.interp(at, frequency, values.imag))


def loop_gain(core_admittance, load_conductance):
    """-Re(Y_core)/G_L at resonance."""
    if load_conductance <= 0:
        raise MeasureError(f"load conductance must be positive, got {load_conductance}")
    return -complex(core_admittance).real / load_conductance


def loop_gain_on_off(with_core, without_core):
    """-Re(Y_core)/G_L from the tank admittance with the core on and with it off, at one frequency.

    Y_core is the difference of the two, so the core is the one in the tank and no
    separate copy of it (with mismatch draws of its own) enters.
    """
    load = complex(without_core).real
    return loop_gain(complex(with_core) - complex(without_core), load)


def loaded_q(frequency, admittance, at):
    """Q_L = w0 (dB/dw) / (2 G_L) at frequency at, from a sweep of the passive tank."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if not frequency[0] < at < frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep")
    slope = np.gradient(admittance.imag, frequency)
    susceptance_slope = float(np.interp(at, frequency, slope))
    conductance = float(np.interp(at, frequency, admittance.real))
    if conductance <= 0:
        raise MeasureError(f"tank conductance at resonance is not positive: {conductance}")
    return at * susceptance_slope / (2 * conductance)


def step_ratios(frequencies):
    """Each adjacent band step over the mean step, for frequencies at codes 0, 1, 2, ...

    A higher code adds capacitance, so a step is f(k) - f(k + 1), positive when the
    band is monotonic. Returns (smallest ratio, largest ratio, mean step in Hz).
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if len(frequencies) < 3 or not np.all(np.isfinite(frequencies)):
        raise MeasureError("need the frequencies of three or more codes")
    steps = frequencies[:-1] - frequencies[1:]
    mean = float(np.mean(steps))
    if mean <= 0:
        raise MeasureError(f"the band does not fall with the code (mean step {mean:.4g} Hz)")
    ratios = steps / mean
    return float(ratios.min()), float(ratios.max()), mean
