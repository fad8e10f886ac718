# -----------------------------------------------------------------------------
# tests/test_model_fit.py   Capacitance, bank and C-V fits of the model
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import steps_post
from meas import model_fit
from meas.waveform import MeasureError

INDUCTANCE = 103e-12
UNIT = 3.5e-15


def bank(fixed, weights):
    return [fixed + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(16)]


def test_capacitance_round_trip():
    c = model_fit.capacitance(24e9, INDUCTANCE)
    assert c == pytest.approx(1 / (INDUCTANCE * (2 * math.pi * 24e9) ** 2))
    assert model_fit.frequency(c, INDUCTANCE) == pytest.approx(24e9)
    with pytest.raises(MeasureError):
        model_fit.capacitance([24e9, 0.0], INDUCTANCE)


def test_bank_fit_known_weights():
    weights = [UNIT, 2 * UNIT, 3 * UNIT, 8 * UNIT]
    fixed, found, residual = model_fit.bank_fit(bank(300e-15, weights))
    assert fixed == pytest.approx(300e-15)
    assert found == pytest.approx(weights)
    assert residual < 1e-20
    errors = model_fit.weight_errors(found)
    assert errors == pytest.approx([0.0, 0.0, -0.25, 0.0], abs=1e-9)


def test_bank_fit_on_a_subset_of_codes():
    weights = [UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT]
    codes = [0, 1, 2, 4, 8, 15]
    full = bank(300e-15, weights)
    fixed, found, _ = model_fit.bank_fit([full[code] for code in codes], codes)
    assert fixed == pytest.approx(300e-15)
    assert found == pytest.approx(weights)
    with pytest.raises(MeasureError):
        model_fit.bank_fit([full[code] for code in (0, 1, 3, 15)], [0, 1, 3, 15])


def test_bank_fit_rejects_short_or_garbled():
    with pytest.raises(MeasureError):
        model_fit.bank_fit([1e-13] * 15)
    with pytest.raises(MeasureError):
        model_fit.bank_fit([1e-13] * 15 + [float("nan")])
    with pytest.raises(MeasureError):
        model_fit.weight_errors([0.0, 1.0, 2.0, 4.0])


def test_bank_weight_errors_from_frequencies():
    weights = [UNIT, 2 * UNIT, 4 * UNIT, 7 * UNIT]
    frequencies = [model_fit.frequency(c, INDUCTANCE) for c in bank(300e-15, weights)]
    errors = model_fit.bank_weight_errors(frequencies)
    assert errors == pytest.approx([0.0, 0.0, 0.0, -0.125], abs=1e-9)


def test_tanh_fit_known_curve():
    voltages = np.linspace(0.0, 1.5, 16)
    truth = (120e-15, -40e-15, 0.8, 0.3)
    fit = model_fit.tanh_fit(voltages, model_fit.tanh_curve(voltages, *truth))
    assert fit[0] == pytest.approx(truth[0], rel=1e-3)
    assert fit[1] == pytest.approx(truth[1], rel=1e-2)
    assert fit[2] == pytest.approx(truth[2], abs=5e-3)
    assert fit[3] == pytest.approx(truth[3], rel=1e-2)
    with pytest.raises(MeasureError):
        model_fit.tanh_fit(voltages[:4], voltages[:4])


def test_large_signal_ratio_known():
    capacitance = model_fit.capacitance(23.5e9, INDUCTANCE)
    assert model_fit.large_signal_ratio(24.2e9, capacitance, INDUCTANCE) == pytest.approx(24.2 / 23.5, rel=1e-9)
    # twice the capacitance is sqrt(2) lower in frequency, so the ratio is sqrt(2) higher
    assert model_fit.large_signal_ratio(24.2e9, 2 * capacitance, INDUCTANCE) == pytest.approx(math.sqrt(2) * 24.2 / 23.5)


def test_large_signal_ratio_rejects_garbled():
    capacitance = model_fit.capacitance(23.5e9, INDUCTANCE)
    for arguments in ((float("nan"), capacitance, INDUCTANCE), (0.0, capacitance, INDUCTANCE), (-24.2e9, capacitance, INDUCTANCE),
                      (24.2e9, 0.0, INDUCTANCE), (24.2e9, float("inf"), INDUCTANCE), (24.2e9, capacitance, -INDUCTANCE)):
        with pytest.raises(MeasureError):
            model_fit.large_signal_ratio(*arguments)


def test_ratio_line_ends_and_order():
    assert model_fit.ratio_line(1.03, 1.04, 0) == pytest.approx(1.03)
    assert model_fit.ratio_line(1.03, 1.04, 15) == pytest.approx(1.04)
    assert model_fit.ratio_line(1.04, 1.03, 15) == pytest.approx(1.03)


def test_lagrange_through_points():
    points = [(-40.0, 1.0), (27.0, 2.0), (125.0, 5.0)]
    for x, y in points:
        assert model_fit.lagrange(points, x) == pytest.approx(y)
    with pytest.raises(MeasureError):
        model_fit.lagrange([(1.0, 1.0), (1.0, 2.0), (3.0, 1.0)], 2.0)


def test_steps_bit_weights_catch_a_short_bit():
    from tests.test_steps_post import plots
    good = steps_post.figures_of(plots(load=1 / 180, core=-3 / 180, capacitances=bank(300e-15, [UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT])))
    short = steps_post.figures_of(plots(load=1 / 180, core=-3 / 180, capacitances=bank(300e-15, [UNIT, 2 * UNIT, 3 * UNIT, 8 * UNIT])))
    assert good["bit_weight_err_pct"] < 1.0
    assert short["bit2_err_pct"] == pytest.approx(-25.0, abs=1.0)
    assert short["bit_weight_err_pct"] == pytest.approx(25.0, abs=1.0)


def test_tanh_slope_known():
    assert model_fit.tanh_slope(-10e-15, 0.75, 0.2, 0.75) == pytest.approx(-50e-15)
    assert model_fit.tanh_slope(-10e-15, 0.75, 0.2, 0.95) == pytest.approx(-50e-15 / math.cosh(1.0) ** 2)


# ---- Large-signal C-V from five transients: the AC step swept by the swing
AC_WIDTH = 0.1
LARGE_SIGNAL = (415e-15, -12e-15, 0.74, 0.25)          # offset, swing, centre, peak
FIT_V = [0.3, 0.5, 0.75, 1.0, 1.2]


def swept_curve(voltages, offset, swing, centre, peak, width=AC_WIDTH):
    return offset + swing * model_fit.swept_tanh(voltages, centre, width, peak)


def transient_frequencies(voltages, ratio, truth=LARGE_SIGNAL):
    return [ratio * model_fit.frequency(c, INDUCTANCE) for c in swept_curve(voltages, *truth)]


def test_sweep_weights_are_a_semicircle():
    x, weight = model_fit.sweep_nodes()
    assert weight.sum() == pytest.approx(1.0, rel=1e-12)
    assert weight @ x == pytest.approx(0.0, abs=1e-12)
    # mean of x^2 over the semicircle 2/pi sqrt(1 - x^2) is 1/4 (1/2 for a uniform phase)
    assert weight @ x ** 2 == pytest.approx(0.25, rel=1e-9)


def dense_sweep(voltage, centre, width, peak, steps=200001):
    """The same mean by the trapezoidal rule over the phase, for a known answer."""
    phase = np.linspace(0.0, math.pi, steps)
    values = np.tanh((voltage + peak * np.cos(phase) - centre) / width) * 2 / math.pi * np.sin(phase) ** 2
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(phase)))


def test_swept_tanh_known():
    voltages = np.array([0.3, 0.74, 0.9])
    # no swing leaves the AC tanh
    assert model_fit.swept_tanh(voltages, 0.74, AC_WIDTH, 0.0) == pytest.approx(np.tanh((voltages - 0.74) / AC_WIDTH))
    for voltage in (0.5, 0.7, 0.74, 0.8, 1.0):
        assert model_fit.swept_tanh(voltage, 0.74, 0.05, 0.35) == pytest.approx(dense_sweep(voltage, 0.74, 0.05, 0.35),
                                                                                abs=1e-6)
    # a step of 2 much narrower than the swing: slope near 4/(pi peak) at the centre, flat beyond the peak
    assert model_fit.swept_slope(1.0, 0.74, 0.02, 0.25, 0.74) == pytest.approx(4 / (math.pi * 0.25), rel=0.02)
    assert model_fit.swept_tanh(1.2, 0.74, 0.05, 0.25) == pytest.approx(1.0, abs=1e-3)


def test_swept_slope_against_a_difference():
    swing, centre, peak = -12e-15, 0.74, 0.25
    for voltage in (0.6, 0.75, 0.95):
        difference = swing * (model_fit.swept_tanh(voltage + 1e-5, centre, AC_WIDTH, peak)
                              - model_fit.swept_tanh(voltage - 1e-5, centre, AC_WIDTH, peak)) / 2e-5
        assert model_fit.swept_slope(swing, centre, AC_WIDTH, peak, voltage) == pytest.approx(difference, rel=1e-6)
    # a larger swing spreads the step and lowers the slope at its centre
    assert abs(model_fit.swept_slope(swing, centre, AC_WIDTH, 2 * peak, centre)) < 0.6 * abs(
        model_fit.swept_slope(swing, centre, AC_WIDTH, peak, centre))


def test_swept_fit_known_curve():
    ratio = 1.03
    offset, swing, centre, peak = model_fit.swept_fit(FIT_V, transient_frequencies(FIT_V, ratio), ratio, INDUCTANCE,
                                                      AC_WIDTH)
    assert offset == pytest.approx(LARGE_SIGNAL[0], rel=1e-4)
    assert swing == pytest.approx(LARGE_SIGNAL[1], rel=1e-2)
    assert centre == pytest.approx(LARGE_SIGNAL[2], abs=5e-3)
    assert peak == pytest.approx(LARGE_SIGNAL[3], rel=2e-2)


def test_swept_fit_in_any_order():
    ratio = 1.03
    frequencies = transient_frequencies(FIT_V, ratio)
    forward = model_fit.swept_fit(FIT_V, frequencies, ratio, INDUCTANCE, AC_WIDTH)
    backward = model_fit.swept_fit(FIT_V[::-1], frequencies[::-1], ratio, INDUCTANCE, AC_WIDTH)
    assert backward == pytest.approx(forward, rel=1e-6)


def test_swept_fit_takes_the_ratio_out():
    # a ratio left out reads the whole C-V about 6% low
    truth = model_fit.swept_fit(FIT_V, transient_frequencies(FIT_V, 1.03), 1.03, INDUCTANCE, AC_WIDTH)
    ignored = model_fit.swept_fit(FIT_V, transient_frequencies(FIT_V, 1.03), 1.0, INDUCTANCE, AC_WIDTH)
    assert ignored[0] == pytest.approx(truth[0] / 1.03 ** 2, rel=1e-4)


def test_swept_fit_rejects_garbled():
    good = transient_frequencies(FIT_V, 1.03)
    with pytest.raises(MeasureError):
        model_fit.swept_fit(FIT_V[:4], good[:4], 1.03, INDUCTANCE, AC_WIDTH)
    with pytest.raises(MeasureError):
        model_fit.swept_fit(FIT_V, good[:4] + [float("nan")], 1.03, INDUCTANCE, AC_WIDTH)
    with pytest.raises(MeasureError):
        model_fit.swept_fit(FIT_V, good[::-1], 1.03, INDUCTANCE, AC_WIDTH)
    with pytest.raises(MeasureError):
        model_fit.swept_fit(FIT_V, good, 0.0, INDUCTANCE, AC_WIDTH)
    with pytest.raises(MeasureError):
        model_fit.swept_fit(FIT_V, good, 1.03, INDUCTANCE, 0.0)
    with pytest.raises(MeasureError):
        model_fit.swept_fit(FIT_V, good[:4], 1.03, INDUCTANCE, AC_WIDTH)


# ---- Figures of the model against the transistors
def test_worst_error_picks_the_larger_in_both_orders():
    transistors = {0.45: 24.0e9, 0.9: 24.2e9}
    high_first = {0.45: 24.0e9 * 1.003, 0.9: 24.2e9 * (1 - 0.001)}
    low_first = {0.45: 24.0e9 * (1 - 0.001), 0.9: 24.2e9 * 1.003}
    assert model_fit.worst_error(high_first, transistors) == pytest.approx((0.3, 0.45))
    assert model_fit.worst_error(low_first, transistors) == pytest.approx((0.3, 0.9))


def test_worst_error_rejects_missing_or_garbled():
    with pytest.raises(MeasureError):
        model_fit.worst_error({0.45: 24e9}, {0.45: 24e9, 0.9: 24.2e9})
    with pytest.raises(MeasureError):
        model_fit.worst_error({0.45: float("nan")}, {0.45: 24e9})
    with pytest.raises(MeasureError):
        model_fit.worst_error({}, {})


def test_slope_error_known():
    transistors = {0.725: 24.0e9, 0.775: 24.0e9 + 62e6}
    model = {0.725: 24.0e9, 0.775: 24.0e9 + 93e6}
    error, model_slope, transistor_slope = model_fit.slope_error(model, transistors)
    assert transistor_slope == pytest.approx(1.24e9)
    assert model_slope == pytest.approx(1.86e9)
    assert error == pytest.approx(0.5)
    # a model slope half the transistors' is 50% off too, not -50%
    half = {0.725: 24.0e9, 0.775: 24.0e9 + 31e6}
    assert model_fit.slope_error(half, transistors)[0] == pytest.approx(0.5)


def test_slope_error_rejects_garbled():
    rising = {0.725: 24.0e9, 0.775: 24.06e9}
    with pytest.raises(MeasureError):
        model_fit.slope_error(rising, {0.725: 24.06e9, 0.775: 24.0e9})
    with pytest.raises(MeasureError):
        model_fit.slope_error(rising, {0.725: 24.0e9, 0.8: 24.06e9})
    with pytest.raises(MeasureError):
        model_fit.slope_error({0.725: 24.0e9}, {0.725: 24.0e9})
    with pytest.raises(MeasureError):
        model_fit.slope_error(rising, {0.725: 24.0e9, 0.775: float("nan")})


BAND = (24.00e9, 24.25e9)


def test_hold_margin_known_and_sign():
    held = {-40.0: (23.93e9, 24.47e9), 125.0: (23.743e9, 24.2598e9)}
    margin, temperature, end = model_fit.hold_margin(held, BAND)
    assert margin == pytest.approx(9.8e6)
    assert (temperature, end) == (125.0, "high")
    missed = {-40.0: (24.0095e9, 24.565e9), 125.0: (23.76e9, 24.279e9)}
    margin, temperature, end = model_fit.hold_margin(missed, BAND)
    assert margin == pytest.approx(-9.5e6)
    assert (temperature, end) == (-40.0, "low")


def test_hold_margin_picks_the_worse_temperature_in_both_orders():
    cold_worse = {-40.0: (23.99e9, 24.26e9), 125.0: (23.97e9, 24.28e9)}
    hot_worse = {-40.0: (23.97e9, 24.28e9), 125.0: (23.99e9, 24.26e9)}
    assert model_fit.hold_margin(cold_worse, BAND)[:2] == pytest.approx((10e6, -40.0))
    assert model_fit.hold_margin(hot_worse, BAND)[:2] == pytest.approx((10e6, 125.0))


def test_hold_margin_rejects_garbled():
    with pytest.raises(MeasureError):
        model_fit.hold_margin({}, BAND)
    with pytest.raises(MeasureError):
        model_fit.hold_margin({-40.0: (24.3e9, 23.9e9)}, BAND)
    with pytest.raises(MeasureError):
        model_fit.hold_margin({-40.0: (float("nan"), 24.3e9)}, BAND)
    with pytest.raises(MeasureError):
        model_fit.hold_margin({-40.0: (23.9e9, 24.3e9)}, BAND[::-1])
