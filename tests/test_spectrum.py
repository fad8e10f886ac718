# -----------------------------------------------------------------------------
# tests/test_spectrum.py   Harmonics, output power and rejection
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from meas import spectrum
from meas.waveform import MeasureError


def test_harmonics_known():
    time = np.arange(0, 2e-9, 0.25e-12)
    values = 0.3 * np.sin(2 * np.pi * 24e9 * time) + 0.01 * np.cos(2 * np.pi * 48e9 * time + 0.3) + 1.2
    fundamental, amplitudes = spectrum.harmonics(time, values, 3)
    assert fundamental == pytest.approx(24e9, rel=1e-4)
    assert amplitudes[0] == pytest.approx(0.3, rel=1e-3)
    assert amplitudes[1] == pytest.approx(0.01, rel=0.02)
    assert amplitudes[2] < 1e-4


def test_power_known():
    assert spectrum.power_dbm(0.316228, 100) == pytest.approx(-3.0103, abs=1e-3)
    assert spectrum.power_dbm(0.632456, 100) == pytest.approx(3.0103, abs=1e-3)


def test_rejection_sign_and_order():
    assert spectrum.rejection_db(1.0, 0.01) == pytest.approx(40.0)
    assert spectrum.rejection_db(0.01, 1.0) == pytest.approx(-40.0)


def test_missing_waveform_fails():
    with pytest.raises(MeasureError):
        spectrum.harmonics(np.arange(4), np.arange(4))
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        spectrum.harmonics(time, np.full_like(time, math.nan))
    with pytest.raises(MeasureError):
        spectrum.power_dbm(0.0, 100)


def test_harmonics_of_distorted_wave():
    time = np.arange(0, 2e-9, 0.25e-12)
    phase = 2 * np.pi * 24.2e9 * time
    values = np.sin(phase) - 0.6 * np.sin(3 * phase)
    fundamental, amplitudes = spectrum.harmonics(time, values, 3)
    assert fundamental == pytest.approx(24.2e9, rel=1e-4)
    assert amplitudes[0] == pytest.approx(1.0, rel=1e-2)
    assert amplitudes[2] == pytest.approx(0.6, rel=1e-2)
