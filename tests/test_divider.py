# -----------------------------------------------------------------------------
# tests/test_divider.py   Sweep points and division ratio
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from meas import divider
from meas.waveform import MeasureError

STEP = 0.5e-12


def divided(input_hz, ratio, stop=6e-9, phase=0.3):
    time = np.arange(0, stop + STEP / 2, STEP)
    return time, 0.15 * np.sin(2 * np.pi * input_hz / ratio * time + phase)


def test_sweep_points_span():
    points = divider.sweep_points(22e9, 26e9, 7)
    assert len(points) == 7
    assert points[0] == pytest.approx(20.9e9)
    assert points[-1] == pytest.approx(27.3e9)
    assert np.all(np.diff(points) > 0)


def test_sweep_points_swapped_or_garbled():
    with pytest.raises(MeasureError):
        divider.sweep_points(26e9, 22e9, 7)
    with pytest.raises(MeasureError):
        divider.sweep_points(math.nan, 26e9, 7)
    with pytest.raises(MeasureError):
        divider.sweep_points(22e9, 26e9, 1)


def test_ratio_known():
    time, values = divided(24e9, 16)
    ratios = divider.period_ratios(time, values, 24e9, 2e-9, 6e-9)
    assert len(ratios) >= 4
    assert ratios == pytest.approx(16, abs=1e-3)
    time, values = divided(24e9, 8)
    assert divider.period_ratios(time, values, 24e9, 2e-9, 6e-9) == pytest.approx(8, abs=1e-3)


def test_ratio_catches_one_missed_cycle():
    time, values = divided(24e9, 16)
    period = 16 / 24e9
    late = time > 3.75 * period
    values = values.copy()
    values[late] = 0.15 * np.sin(2 * np.pi * 24e9 / 16 * (time[late] - 1 / 24e9) + 0.3)
    ratios = divider.period_ratios(time, values, 24e9, 1e-9, 6e-9)
    assert ratios.max() == pytest.approx(17, abs=0.01)
    assert ratios.min() == pytest.approx(16, abs=0.01)


def test_ratio_missing_output_fails():
    time = np.arange(0, 6e-9 + STEP / 2, STEP)
    with pytest.raises(MeasureError):
        divider.period_ratios(time, np.full_like(time, 0.1), 24e9, 2e-9, 6e-9)
    with pytest.raises(MeasureError):
        divider.period_ratios(time, np.full_like(time, math.nan), 24e9, 2e-9, 6e-9)
    with pytest.raises(MeasureError):
        divider.period_ratios(time[:10], time[:10], 24e9, 2e-9, 6e-9)
    time, values = divided(24e9, 16)
    with pytest.raises(MeasureError):
        divider.period_ratios(time, values, 0.0, 2e-9, 6e-9)


def test_extremes_in_both_orders():
    low, high = np.array([16.0, 15.9]), np.array([16.0, 16.1])
    assert divider.extremes([low, high]) == (15.9, 16.1)
    assert divider.extremes([high, low]) == (15.9, 16.1)


def test_extremes_missing_run_fails():
    with pytest.raises(MeasureError):
        divider.extremes([])
    with pytest.raises(MeasureError):
        divider.extremes([np.array([16.0]), np.array([])])
    with pytest.raises(MeasureError):
        divider.extremes([np.array([16.0, math.nan])])


def test_free_running_known_and_silent():
    time, values = divided(28.8e9, 16)
    assert divider.free_running_hz(time, values, 2e-9, 6e-9) == pytest.approx(28.8e9, rel=1e-4)
    time, values = divided(14.4e9, 16)
    assert divider.free_running_hz(time, values, 2e-9, 6e-9) == pytest.approx(14.4e9, rel=1e-4)
    assert divider.free_running_hz(time, np.full_like(time, -0.1), 2e-9, 6e-9) == 0.0
    with pytest.raises(MeasureError):
        divider.free_running_hz(time, np.full_like(time, math.nan), 2e-9, 6e-9)
