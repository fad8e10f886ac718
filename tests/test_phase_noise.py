# -----------------------------------------------------------------------------
# tests/test_phase_noise.py   Leeson estimate and its terms
# -----------------------------------------------------------------------------
import math

import pytest

from meas import phase_noise


def test_leeson_known():
    # 2 k T / Ps (f0 / (2 QL df))^2 with F = 1, T = 300 K, 0.8 V peak into 160 Ohm,
    # f0 = 24.125 GHz, QL = 8, 1 MHz: -173.83 dB + 63.57 dB = -110.26 dBc/Hz
    value = phase_noise.leeson_dbc(1.0, 0.8, 160, 24.125e9, 8, 1e6, 300 - 273.15)
    power = 0.8 ** 2 / (2 * 160)
    expected = 10 * math.log10(2 * 1.380649e-23 * 300 / power * (24.125e9 / 16e6) ** 2)
    assert value == pytest.approx(expected, abs=1e-9)
    assert value == pytest.approx(-110.26, abs=0.01)


def test_leeson_scales():
    base = phase_noise.leeson_dbc(1.0, 0.8, 160, 24.125e9, 8, 1e6, 27)
    assert phase_noise.leeson_dbc(2.0, 0.8, 160, 24.125e9, 8, 1e6, 27) - base == pytest.approx(3.0103, abs=1e-3)
    assert phase_noise.leeson_dbc(1.0, 1.6, 160, 24.125e9, 8, 1e6, 27) - base == pytest.approx(-6.0206, abs=1e-3)
    assert phase_noise.leeson_dbc(1.0, 0.8, 160, 24.125e9, 16, 1e6, 27) - base == pytest.approx(-6.0206, abs=1e-3)


def test_fm_known():
    # 1 GHz/V with 10 nV/rtHz at 1 MHz: (1e9 * 1e-8 / 1e6)^2 / 2 = 5e-11, or -103 dBc/Hz
    assert phase_noise.fm_dbc(1e9, 1e-8, 1e6) == pytest.approx(-103.0103, abs=1e-3)
    assert phase_noise.fm_dbc(2e9, 1e-8, 1e6) == pytest.approx(-96.9897, abs=1e-3)


def test_deviation_known():
    # 10 Hz/rtHz of deviation at 1 MHz: (1e1 / 1e6)^2 / 2 = 5e-11, or -103 dBc/Hz
    assert phase_noise.deviation_dbc(10.0, 1e6) == pytest.approx(-103.0103, abs=1e-3)
    assert phase_noise.deviation_dbc(20.0, 1e6) == pytest.approx(-96.9897, abs=1e-3)
    assert phase_noise.deviation_dbc(0.0, 1e6) == -math.inf
    assert phase_noise.fm_dbc(1e9, 1e-8, 1e6) == pytest.approx(phase_noise.deviation_dbc(10.0, 1e6))


def test_sum_order_free():
    assert phase_noise.sum_dbc(-100, -110) == pytest.approx(phase_noise.sum_dbc(-110, -100))
    assert phase_noise.sum_dbc(-100, -100) == pytest.approx(-96.9897, abs=1e-3)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        phase_noise.leeson_dbc(0.5, 0.8, 160, 24e9, 8, 1e6, 27)
    with pytest.raises(ValueError):
        phase_noise.leeson_dbc(1.0, float("nan"), 160, 24e9, 8, 1e6, 27)
    with pytest.raises(ValueError):
        phase_noise.sum_dbc()
    for density in (None, float("nan"), -1.0):
        with pytest.raises(ValueError):
            phase_noise.deviation_dbc(density, 1e6)
    with pytest.raises(ValueError):
        phase_noise.fm_dbc(float("nan"), 1e-8, 1e6)
