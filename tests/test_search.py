# -----------------------------------------------------------------------------
# tests/test_search.py   Band code and tuning voltage searches
# -----------------------------------------------------------------------------
import pytest

from meas import search
from meas.waveform import MeasureError


def band(code, base=25.0e9, step=0.24e9):
    return base - step * code


@pytest.mark.parametrize("target, expected", [(25.0e9, 0), (23.25e9, 7), (23.1e9, 8), (21.4e9, 15), (26e9, 0), (20e9, 15)])
def test_band_code_known(target, expected):
    code, seen = search.band_code(band, target)
    assert code == expected
    assert len(seen) <= 6


def test_band_code_picks_nearer_either_side():
    # 23.17 lies nearer to code 8 (23.08) than to code 7 (23.32), and 23.25 nearer to 7
    assert search.band_code(band, 23.17e9)[0] == 8
    assert search.band_code(band, 23.25e9)[0] == 7


def test_band_code_missing_measure_fails():
    with pytest.raises(MeasureError):
        search.band_code(lambda code: None, 24e9)


def test_corrected_voltage_known():
    def true(voltage):
        return 23.9e9 + 0.4e9 * voltage + 0.1e9 * voltage ** 2

    voltage, found, points = search.corrected_voltage(true, lambda v: 0.5e9, 24.125e9, 0.75, 1e6, steps=4)
    assert true(voltage) == pytest.approx(24.125e9, abs=1e6)
    assert voltage == pytest.approx(0.5, abs=0.01)
    assert len(points) <= 4


def test_corrected_voltage_unreachable_fails():
    with pytest.raises(MeasureError):
        search.corrected_voltage(lambda v: 25e9 + 1e8 * v, lambda v: 1e8, 24.125e9, 0.75, 1e6, steps=3)
    with pytest.raises(MeasureError):
        search.corrected_voltage(lambda v: 24e9 - 1e8 * v, lambda v: -1e8, 24.125e9, 0.75, 1e6, steps=3)


def test_interpolate_inverse_and_slope():
    voltages = [0.0, 0.5, 1.0, 1.5]
    frequencies = [23.9e9, 24.0e9, 24.2e9, 24.3e9]
    assert search.interpolate_inverse(voltages, frequencies, 24.1e9) == pytest.approx(0.75)
    assert search.slope_at(voltages, frequencies, 0.75) == pytest.approx(0.4e9)
    assert search.slope_at(voltages, frequencies, 0.25) == pytest.approx(0.2e9)
    with pytest.raises(MeasureError):
        search.interpolate_inverse(voltages, frequencies, 24.4e9)
    with pytest.raises(MeasureError):
        search.slope_at(voltages, frequencies, 2.0)


def test_corrected_voltage_wrong_model_slope():
    # the model slope is 2.5 times too steep, as the AC slope of the varactor is
    def true(voltage):
        return 24.0e9 + 0.2e9 * voltage

    voltage, found, points = search.corrected_voltage(true, lambda v: 0.5e9, 24.125e9, 0.3, 1e6, steps=4)
    assert voltage == pytest.approx(0.625, abs=0.005)
    assert len(points) <= 3
