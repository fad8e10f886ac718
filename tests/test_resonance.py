# -----------------------------------------------------------------------------
# tests/test_resonance.py   Resonance, loaded Q, loop gain and band steps
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from meas import resonance
from meas.waveform import MeasureError


def tank(frequency, inductance=130e-12, capacitance=335e-15, conductance=1 / 150):
    omega = 2 * math.pi * np.asarray(frequency)
    return conductance + 1j * (omega * capacitance - 1 / (omega * inductance))


def test_resonance_known():
    frequency = np.linspace(20e9, 28e9, 801)
    found, value = resonance.resonance(frequency, tank(frequency))
    expected = 1 / (2 * math.pi * math.sqrt(130e-12 * 335e-15))
    assert found == pytest.approx(expected, rel=1e-4)
    assert value.real == pytest.approx(1 / 150, rel=1e-6)


def test_loaded_q_known():
    frequency = np.linspace(20e9, 28e9, 801)
    f0 = 1 / (2 * math.pi * math.sqrt(130e-12 * 335e-15))
    expected = 150 * math.sqrt(335e-15 / 130e-12)
    assert resonance.loaded_q(frequency, tank(frequency), f0) == pytest.approx(expected, rel=1e-3)


def test_no_or_two_resonances_fail():
    frequency = np.linspace(30e9, 40e9, 11)
    with pytest.raises(MeasureError):
        resonance.resonance(frequency, tank(frequency))
    two = np.concatenate([tank(np.linspace(20e9, 28e9, 50)), tank(np.linspace(20e9, 28e9, 50))])
    with pytest.raises(MeasureError):
        resonance.resonance(np.linspace(1e9, 2e9, 100), two)


def test_loop_gain_sign():
    assert resonance.loop_gain(-0.02 + 0.001j, 0.005) == pytest.approx(4.0)
    assert resonance.loop_gain(0.02, 0.005) == pytest.approx(-4.0)
    with pytest.raises(MeasureError):
        resonance.loop_gain(-0.02, 0.0)


def test_step_ratios_known():
    frequencies = 25e9 - 0.25e9 * np.arange(16)
    frequencies[8:] -= 0.25e9
    low, high, mean = resonance.step_ratios(frequencies)
    assert mean == pytest.approx(4.0e9 / 15)
    assert low == pytest.approx(0.25e9 / mean)
    assert high == pytest.approx(0.5e9 / mean)


def test_step_ratios_order_and_monotonic():
    falling = np.array([10.0, 9.0, 7.0, 6.5, 5.0])
    low, high, _ = resonance.step_ratios(falling)
    reordered = np.array([10.0, 8.5, 8.0, 6.0, 5.0])
    low2, high2, _ = resonance.step_ratios(reordered)
    assert (low, high) == pytest.approx((0.4, 1.6))
    assert (low2, high2) == pytest.approx((0.4, 1.6))
    bent = np.array([10.0, 9.0, 9.5, 7.0, 6.0])
    assert resonance.step_ratios(bent)[0] < 0


def test_garbled_sweep_fails():
    frequency = np.linspace(20e9, 28e9, 11)
    values = tank(frequency)
    values[3] = complex(math.nan, 0)
    with pytest.raises(MeasureError):
        resonance.resonance(frequency, values)
    with pytest.raises(MeasureError):
        resonance.step_ratios([1.0, 2.0, 3.0])
