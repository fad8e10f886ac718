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


def test_ratio_line_ends_and_order():
    assert model_fit.ratio_line(1.03, 1.04, 0) == pytest.approx(1.03)
    assert model_fit.ratio_line(1.03, 1.04, 15) == pytest.approx(1.04)
    assert model_fit.ratio_line(1.04, 1.03, 15) == pytest.approx(1.03)


def test_large_signal_scale_known():
    centre, swing, ratio = 400e-15, -20e-15, 1.03
    kept = centre + 0.4 * swing
    measured = ratio * model_fit.frequency(kept, INDUCTANCE)
    assert model_fit.large_signal_scale(measured, centre, swing, ratio, INDUCTANCE) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(MeasureError):
        model_fit.large_signal_scale(measured, centre, 0.0, ratio, INDUCTANCE)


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
