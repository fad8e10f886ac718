# -----------------------------------------------------------------------------
# tests/test_search.py   Band code and tuning voltage searches
# -----------------------------------------------------------------------------
import bisect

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


# ---- Placement by code and voltage
def bands(code, voltage, centre=25.0e9, step=0.5e9, slope=0.6e9):
    # each code tunes 0.54 GHz over 0.3 to 1.2 V, and adjacent codes lie 0.5 GHz apart
    return centre - step * code + slope * (voltage - 0.75)


def place(measure, code, target=24.125e9, transients=8, model=0.6e9):
    calls = []

    def counted(one, voltage):
        calls.append((one, voltage))
        return measure(one, voltage)

    found = search.placement(counted, target, code, lambda one: 0.75, lambda one, voltage: model, 1e-3 * target,
                             transients)
    assert len(calls) == len(found[4]) <= transients
    return found


def test_placement_start_code_known():
    code, vtune, frequency, slope, points = place(bands, 2)
    assert code == 2
    assert vtune == pytest.approx(0.75 + 0.125 / 0.6, abs=1e-6)
    assert frequency == pytest.approx(24.125e9, abs=1e3)
    assert slope == pytest.approx(0.6e9, rel=1e-6)
    assert [point[0] for point in points] == [2, 2, 2]
    assert points[-1][1] == pytest.approx(vtune + 0.025)


def test_placement_steps_down_from_too_low():
    # code 3 reaches 23.77 GHz at 1.2 V, so the lower code 2 must take over
    code, vtune, frequency, slope, points = place(bands, 3)
    assert (code, points[0][0], points[1][:2]) == (2, 3, (3, 1.2))
    assert vtune == pytest.approx(0.75 + 0.125 / 0.6, abs=1e-6)
    assert abs(frequency - 24.125e9) <= 24.125e6


def test_placement_steps_up_from_too_high():
    # code 1 reaches down to 24.23 GHz at 0.3 V, so the higher code 2 must take over
    code, vtune, frequency, slope, points = place(bands, 1)
    assert (code, points[0][0], points[1][:2]) == (2, 1, (1, 0.3))
    assert vtune == pytest.approx(0.75 + 0.125 / 0.6, abs=1e-6)


def test_placement_local_slope_and_wrong_model():
    # the model slope is 2.5 times too steep, and the curve bends
    def bent(code, voltage):
        return 24.0e9 - 0.5e9 * (code - 2) + 0.2e9 * voltage + 0.8e9 * voltage ** 2

    code, vtune, frequency, slope, points = place(bent, 2, model=2.5 * 1.4e9)
    assert code == 2 and abs(frequency - 24.125e9) <= 24.125e6
    assert slope == pytest.approx(0.2e9 + 0.8e9 * (2 * vtune + 0.025), rel=1e-9)
    assert slope == pytest.approx(0.2e9 + 1.6e9 * vtune, rel=0.05)


def test_placement_local_slope_below_the_high_end():
    def top(code, voltage):
        return 23.0e9 + 1.0e9 * voltage

    code, vtune, frequency, slope, points = search.placement(top, 24.19e9, 0, lambda one: 1.19,
                                                             lambda one, voltage: 1e9, 1e6, 4)
    assert vtune == pytest.approx(1.19) and slope == pytest.approx(1e9)
    assert points[-1][1] == pytest.approx(1.165)


def test_placement_across_the_varactor_step():
    # code 2 at ss_hot, five transients of the pnoise bench joined by straight lines; the
    # secant of the two highest points overshoots below 0.6 V, outside the bracket
    volts = [0.582284, 0.642200, 0.833359, 0.922541, 1.130272]
    ghz = [23.86184, 23.92183, 24.14448, 24.21848, 24.27554]

    def replay(code, voltage):
        index = min(max(bisect.bisect(volts, voltage) - 1, 0), len(volts) - 2)
        rise = (ghz[index + 1] - ghz[index]) / (volts[index + 1] - volts[index])
        return 1e9 * (ghz[index] + rise * (voltage - volts[index]))

    code, vtune, frequency, slope, points = search.placement(replay, 24.125e9, 2, lambda one: 0.6422,
                                                             lambda one, voltage: 0.416e9, 24.125e6, 5)
    assert code == 2 and abs(frequency - 24.125e9) <= 24.125e6
    assert vtune == pytest.approx(0.834, abs=0.005)
    assert slope == pytest.approx(0.8298e9, rel=1e-3)


@pytest.mark.parametrize("target", [26.0e9, 16.0e9])
def test_placement_out_of_reach_fails(target):
    with pytest.raises(MeasureError):
        place(bands, 8, target=target, transients=40)


def test_placement_between_codes_fails():
    # adjacent codes 0.8 GHz apart leave gaps in the band
    with pytest.raises(MeasureError, match="between"):
        place(lambda code, voltage: bands(code, voltage, step=0.8e9), 1, target=24.6e9, transients=40)


def test_placement_count_limit_fails():
    with pytest.raises(MeasureError):
        place(bands, 3, transients=3)
    with pytest.raises(MeasureError, match="slope"):
        place(bands, 2, transients=2)


@pytest.mark.parametrize("bad", [None, 0.0, -24e9, float("nan")])
def test_placement_missing_measure_fails(bad):
    with pytest.raises(MeasureError):
        place(lambda code, voltage: bad, 2)
    with pytest.raises(MeasureError):
        place(lambda code, voltage: bad if voltage > 0.9 else bands(code, voltage), 2)


def test_placement_falling_curve_fails():
    with pytest.raises(MeasureError):
        place(lambda code, voltage: 25.0e9 - 0.5e9 * code - 0.6e9 * (voltage - 0.75), 2, model=-0.6e9)


def test_secant_slope():
    assert search.secant_slope((0.375, 24.0e9), (0.425, 24.05e9)) == pytest.approx(1e9)
    assert search.secant_slope((0.425, 24.05e9), (0.375, 24.0e9)) == pytest.approx(1e9)
    assert search.secant_slope((0.375, 24.05e9), (0.425, 24.0e9)) == pytest.approx(-1e9)
    for first, second in [((0.4, None), (0.45, 24e9)), ((0.4, 24e9), (0.4, 24.1e9)), ((0.4, -1.0), (0.45, 24e9))]:
        with pytest.raises(MeasureError):
            search.secant_slope(first, second)


@pytest.mark.parametrize("offset, count", [(20e6, 2), (-20e6, 2), (30e6, 3), (-30e6, 3)])
def test_placement_tolerance_edge(offset, count):
    # the tolerance is 24.125 MHz: 20 MHz off is placed at once, 30 MHz off takes a step
    start = 0.75 + (0.125e9 + offset) / 0.6e9
    found = search.placement(bands, 24.125e9, 2, lambda one: start, lambda one, voltage: 0.6e9, 24.125e6, 8)
    assert len(found[4]) == count
    assert found[2] == pytest.approx(24.125e9 + (offset if count == 2 else 0), abs=1e3)
