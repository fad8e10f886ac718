# -----------------------------------------------------------------------------
# tests/test_steps_post.py   Loop gain of the steps bench from core-on and core-off sweeps
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import steps_post
from benches.tank import CODES
from meas import resonance
from meas.waveform import MeasureError

FREQUENCY = np.linspace(15e9, 35e9, 1001)


def port_plot(conductance, capacitance, inductance=130e-12):
    """An AC plot whose tank-port admittance (1 A in, 1/Y out) is G + jwC + 1/(jwL)."""
    omega = 2 * math.pi * FREQUENCY
    admittance = conductance + 1j * (omega * capacitance - 1 / (omega * inductance))
    return {"frequency": FREQUENCY, "v(xdut.tp)": 0.5 / admittance, "v(xdut.tn)": -0.5 / admittance}


def plots(load, core, capacitances=None):
    capacitances = capacitances or [300e-15 + 10e-15 * code for code in range(CODES)]
    on = [port_plot(load + core, capacitance) for capacitance in capacitances]
    return on + [port_plot(load, capacitances[CODES // 2])]


def test_loop_gain_on_off_known():
    assert resonance.loop_gain_on_off(-0.012 + 0.01j, 0.006 + 0.01j) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        resonance.loop_gain_on_off(-0.01, 0.0)


def test_steps_loop_gain_from_own_core():
    values = steps_post.figures_of(plots(load=1 / 180, core=-3 / 180))
    assert values["loop_gain"] == pytest.approx(3.0, rel=1e-6)
    assert values["r_load_ohm"] == pytest.approx(180, rel=1e-6)


def test_steps_loop_gain_ignores_a_second_core():
    """The old figure subtracted a separate core copy; a copy 10% stronger than the
    macro's core moved the gain from 3 to 6.5. The figure must follow the macro's core."""
    for core in (-2.7 / 180, -3.0 / 180, -3.3 / 180):
        values = steps_post.figures_of(plots(load=1 / 180, core=core))
        assert values["loop_gain"] == pytest.approx(-core * 180, rel=1e-6)
        assert values["r_load_ohm"] == pytest.approx(180, rel=1e-6)


def test_steps_needs_core_off_sweep():
    with pytest.raises(MeasureError):
        steps_post.figures_of(plots(load=1 / 180, core=-3 / 180)[:CODES])


def test_steps_band_ratios():
    values = steps_post.figures_of(plots(load=1 / 180, core=-3 / 180))
    assert 0.5 < values["ratio_min"] <= 1 <= values["ratio_max"] < 1.6
    assert values["f0_ghz"] > values["f15_ghz"]
