# -----------------------------------------------------------------------------
# tests/test_waveform.py   Crossings, frequency and settling time
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from meas import waveform
from meas.waveform import MeasureError


def sine(frequency, stop, step, amplitude=1.0, phase=0.0):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_known():
    time, values = sine(24.125e9, 2e-9, 0.5e-12)
    assert waveform.frequency(time, values) == pytest.approx(24.125e9, rel=1e-5)


def test_frequency_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 4e-9, 12000))
    values = np.sin(2 * np.pi * 1.5e9 * time)
    assert waveform.frequency(time, values) == pytest.approx(1.5e9, rel=1e-4)


def test_rise_and_fall_differ():
    time, values = sine(1e9, 1.1e-9, 1e-13)
    rise = waveform.crossings(time, values, 0.0, "rise")
    fall = waveform.crossings(time, values, 0.0, "fall")
    assert rise[0] == pytest.approx(1e-9, abs=1e-13)
    assert fall[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_level_sign():
    time, values = sine(1e9, 1e-9, 1e-13)
    above = waveform.edge_time(time, values, 0.5, "rise")
    below = waveform.edge_time(time, values, -0.5, "rise")
    assert above == pytest.approx(np.arcsin(0.5) / (2 * np.pi * 1e9), rel=1e-3)
    assert below > 0.5e-9


def test_too_few_crossings_fails():
    time, values = sine(1e9, 1.5e-9, 1e-12)
    with pytest.raises(MeasureError):
        waveform.frequency(time, values)


def test_garbled_input_fails():
    time, values = sine(1e9, 5e-9, 1e-12)
    values[100] = np.nan
    with pytest.raises(MeasureError):
        waveform.frequency(time, values)
    with pytest.raises(MeasureError):
        waveform.frequency(time[::-1], values)
    with pytest.raises(MeasureError):
        waveform.frequency(time, values[:-1])


def test_window_outside_run_fails():
    time, values = sine(1e9, 5e-9, 1e-12)
    with pytest.raises(MeasureError):
        waveform.frequency(time, values, 1e-9, 6e-9)


def test_settle_time_known():
    time = np.arange(0, 20e-9, 0.5e-12)
    growth = 1 - np.exp(-np.clip(time - 2e-9, 0, None) / 2e-9)
    values = 0.8 * growth * np.sin(2 * np.pi * 24e9 * time)
    t90, final = waveform.settle_time(time, values, 2e-9, 16e-9, 19.9e-9)
    assert final == pytest.approx(0.8, rel=0.02)
    assert t90 == pytest.approx(2e-9 * np.log(10), abs=0.06e-9)


def test_settle_time_bad_input_fails():
    time = np.arange(0, 10e-9, 1e-12)
    values = np.sin(2 * np.pi * 5e9 * time) * np.where(time < 9e-9, 0.1, 1.0)
    with pytest.raises(MeasureError):
        waveform.settle_time(time, np.zeros_like(time), 0.0, 9.0e-9, 9.9e-9)
    with pytest.raises(MeasureError):
        waveform.settle_time(time, values, 0.0, 9.0e-9, 9.9e-9, share=1.5)


def test_settle_time_late_growth():
    time = np.arange(0, 10e-9, 1e-12)
    values = np.sin(2 * np.pi * 5e9 * time) * np.where(time < 6e-9, 0.1, 1.0)
    t90, final = waveform.settle_time(time, values, 1e-9, 8e-9, 9.9e-9)
    assert final == pytest.approx(1.0, rel=0.01)
    assert t90 == pytest.approx(6.2e-9 - 1e-9, abs=0.21e-9)


def test_mean_in_known():
    time = np.linspace(0, 1e-9, 1001)
    values = np.where(time < 0.25e-9, 4.0, 0.0)
    assert waveform.mean_in(time, values, 0, 1e-9) == pytest.approx(1.0, rel=0.01)


def decay(tau, stop, step, start=1e-6, initial=1.5, final=1.15):
    time = np.arange(0, stop, step)
    values = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, values


def test_settle_into_known():
    time, values = decay(6.4e-6, 100e-6, 10e-9)
    expected = 6.4e-6 * np.log(0.35 / 1e-3)
    assert waveform.settle_into(time, values, 1e-6, 1.15, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_settle_into_rising_and_falling_alike():
    time, falling = decay(2e-6, 40e-6, 10e-9, initial=1.5, final=1.15)
    _, rising = decay(2e-6, 40e-6, 10e-9, initial=0.8, final=1.15)
    assert waveform.settle_into(time, falling, 1e-6, 1.15, 1e-3) == pytest.approx(2e-6 * np.log(350), rel=1e-3)
    assert waveform.settle_into(time, rising, 1e-6, 1.15, 1e-3) == pytest.approx(2e-6 * np.log(350), rel=1e-3)


def test_settle_into_tolerance_scales():
    time, values = decay(6.4e-6, 100e-6, 10e-9)
    tight = waveform.settle_into(time, values, 1e-6, 1.15, 0.5e-3)
    loose = waveform.settle_into(time, values, 1e-6, 1.15, 1e-3)
    assert tight - loose == pytest.approx(6.4e-6 * np.log(2), rel=1e-2)


def test_settle_into_not_settled():
    time, values = decay(6.4e-6, 10e-6, 10e-9)
    with pytest.raises(MeasureError):
        waveform.settle_into(time, values, 1e-6, 1.15, 1e-3)


def test_settle_into_garbled():
    time, values = decay(6.4e-6, 100e-6, 10e-9)
    values[100] = np.nan
    with pytest.raises(MeasureError):
        waveform.settle_into(time, values, 1e-6, 1.15, 1e-3)
    with pytest.raises(MeasureError):
        waveform.settle_into(time, values[:-1], 1e-6, 1.15, 1e-3)
    with pytest.raises(MeasureError):
        waveform.settle_into(time, np.nan_to_num(values), 1e-6, 1.15, 0.0)


def distorted(frequency, stop, step):
    """A fundamental with a strong third harmonic that ripples back across zero after each edge."""
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * time
    return time, np.sin(phase) - 0.6 * np.sin(3 * phase)


def test_frequency_of_distorted_wave():
    time, values = distorted(24.2e9, 2e-9, 0.25e-12)
    plain = waveform.crossings(time, values, 0.0, "rise")
    assert len(plain) > 1.4 * 24.2e9 * 2e-9
    assert waveform.frequency(time, values) == pytest.approx(24.2e9, rel=1e-4)


def test_hysteresis_edges_in_both_directions():
    time, values = distorted(1e9, 10e-9, 1e-12)
    rise = waveform.crossings(time, values, 0.0, "rise", hysteresis=0.4)
    fall = waveform.crossings(time, values, 0.0, "fall", hysteresis=0.4)
    assert len(rise) == 10 and len(fall) == 10
    assert np.all(np.diff(rise) == pytest.approx(1e-9, rel=1e-6))
    with pytest.raises(MeasureError):
        waveform.crossings(time, values, 0.0, "rise", hysteresis=-0.1)


def test_settle_together_known():
    time, vvar = decay(2e-6, 40e-6, 10e-9, initial=1.5, final=1.15)
    _, vcomp = decay(2e-6, 40e-6, 10e-9, initial=1.5, final=0.8)
    alone = waveform.settle_together(time, [vvar], [1.15], [-2e9], 1e-6, 1e6)
    assert alone == pytest.approx(2e-6 * np.log(0.35 * 2e9 / 1e6), rel=1e-3)
    both = waveform.settle_together(time, [vvar, vcomp], [1.15, 0.8], [-2e9, 1e9], 1e-6, 1e6)
    assert both == pytest.approx(2e-6 * np.log((0.35 * 2e9 + 0.7 * 1e9) / 1e6), rel=1e-3)


def test_settle_together_errors_add_in_either_order():
    time, slow = decay(6.4e-6, 100e-6, 10e-9, initial=1.5, final=1.15)
    _, fast = decay(4e-6, 100e-6, 10e-9, initial=1.5, final=0.8)
    one = waveform.settle_together(time, [slow, fast], [1.15, 0.8], [1e9, 3e9], 1e-6, 1e6)
    other = waveform.settle_together(time, [fast, slow], [0.8, 1.15], [3e9, 1e9], 1e-6, 1e6)
    assert one == pytest.approx(other, rel=1e-9)
    assert one > waveform.settle_into(time, slow, 1e-6, 1.15, 1e-3)


def test_settle_together_refuses_bad_input():
    time, values = decay(2e-6, 40e-6, 10e-9)
    with pytest.raises(MeasureError):
        waveform.settle_together(time, [values], [1.15, 0.8], [1e9], 1e-6, 1e6)
    with pytest.raises(MeasureError):
        waveform.settle_together(time, [values], [1.15], [0.0], 1e-6, 1e6)
    with pytest.raises(MeasureError):
        waveform.settle_together(time, [values[:-1]], [1.15], [1e9], 1e-6, 1e6)
    with pytest.raises(MeasureError):
        waveform.settle_together(time, [values], [float("nan")], [1e9], 1e-6, 1e6)
