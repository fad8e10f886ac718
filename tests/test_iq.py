# -----------------------------------------------------------------------------
# tests/test_iq.py   Quadrature phase, amplitude and image rejection
# -----------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from meas import iq
from meas.waveform import MeasureError

HERTZ = 24.125e9
WINDOW = (1.0e-9, 2.0e-9)


def run(lag_deg, amp_i=0.4, amp_q=0.4, shape=None):
    """I and Q of a known lag on an uneven time grid, offset from zero as a CML output is."""
    steps = np.tile([0.3e-12, 0.5e-12, 0.2e-12], 8000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 2.2e-9]
    phase = 2 * math.pi * HERTZ * time + 0.7
    wave = shape or np.cos
    return time, 0.05 + amp_i * wave(phase), -0.02 + amp_q * wave(phase - math.radians(lag_deg))


# ---- known phase
@pytest.mark.parametrize("lag, error", [(87.0, -3.0), (93.0, 3.0), (90.0, 0.0)])
def test_q_behind_i(lag, error):
    found = iq.quadrature(*run(lag), *WINDOW)
    assert found["frequency_hz"] == pytest.approx(HERTZ, rel=1e-5)
    assert found["lag_deg"] == pytest.approx(lag, abs=0.02)
    assert found["phase_err_deg"] == pytest.approx(error, abs=0.02)
    assert found["amp_i_v"] == pytest.approx(0.4, rel=1e-3)
    assert found["amp_q_v"] == pytest.approx(0.4, rel=1e-3)


def test_q_leading_is_a_large_error():
    # the filter's rotation reversed: Q 87 degrees ahead of I
    found = iq.quadrature(*run(-87.0), *WINDOW)
    assert found["lag_deg"] == pytest.approx(-87.0, abs=0.02)
    assert found["phase_err_deg"] == pytest.approx(-177.0, abs=0.02)
    assert found["image_rej_db"] < -30


def test_swapped_pair():
    time, in_phase, quadrature_phase = run(87.0)
    found = iq.quadrature(time, in_phase, -quadrature_phase, *WINDOW)
    assert found["lag_deg"] == pytest.approx(-93.0, abs=0.02)
    assert found["phase_err_deg"] == pytest.approx(177.0, abs=0.02)
    # I and Q given the other way round
    reversed_order = iq.quadrature(time, quadrature_phase, in_phase, *WINDOW)
    assert reversed_order["lag_deg"] == pytest.approx(-87.0, abs=0.02)


def test_limiting_outputs():
    # a limited, nearly square output keeps the phase of its fundamental
    found = iq.quadrature(*run(92.0, shape=lambda phase: np.tanh(4 * np.cos(phase))), *WINDOW)
    assert found["phase_err_deg"] == pytest.approx(2.0, abs=0.05)
    assert found["amp_q_v"] == pytest.approx(found["amp_i_v"], rel=1e-3)


# ---- amplitude in both orders
def test_unequal_amplitudes_both_orders():
    low_q = iq.quadrature(*run(90.0, amp_i=0.4, amp_q=0.36), *WINDOW)
    low_i = iq.quadrature(*run(90.0, amp_i=0.36, amp_q=0.4), *WINDOW)
    assert low_q["amp_err_db"] == pytest.approx(20 * math.log10(0.9), abs=0.005)
    assert low_i["amp_err_db"] == pytest.approx(-20 * math.log10(0.9), abs=0.005)
    assert low_q["amp_q_v"] == pytest.approx(0.36, rel=1e-3)
    assert low_i["amp_i_v"] == pytest.approx(0.36, rel=1e-3)
    # the image does not care which channel is the larger
    assert low_q["image_rej_db"] == pytest.approx(low_i["image_rej_db"], abs=0.01)
    assert low_q["image_rej_db"] == pytest.approx(25.57, abs=0.02)


# ---- known image rejection
def test_image_rejection_known():
    # equal amplitudes: cot^2(e / 2); no phase error: ((1 + a) / (1 - a))^2
    assert iq.image_rejection_db(1.0, 3.0) == pytest.approx(20 * math.log10(1 / math.tan(math.radians(1.5))), abs=1e-9)
    assert iq.image_rejection_db(1.0, 3.0) == pytest.approx(31.64, abs=0.01)
    ratio = 10 ** (0.3 / 20)
    assert iq.image_rejection_db(ratio, 0.0) == pytest.approx(35.26, abs=0.01)
    assert iq.image_rejection_db(1 / ratio, 0.0) == pytest.approx(35.26, abs=0.01)
    assert iq.image_rejection_db(1.0, -3.0) == pytest.approx(iq.image_rejection_db(1.0, 3.0))
    assert iq.image_rejection_db(ratio, 3.0) < iq.image_rejection_db(1.0, 3.0)
    assert iq.image_rejection_db(1.0, 0.0) == pytest.approx(200.0)
    assert iq.image_rejection_db(1.0, 180.0) == pytest.approx(-200.0)


def test_phasors():
    # Q = -j I lags by 90 degrees
    found = iq.pair(0.3 * cmath.exp(0.4j), -0.3j * cmath.exp(0.4j))
    assert found["lag_deg"] == pytest.approx(90.0)
    assert found["phase_err_deg"] == pytest.approx(0.0, abs=1e-9)
    found = iq.pair(0.3, 0.15 * cmath.exp(-1j * math.radians(95.0)))
    assert found["phase_err_deg"] == pytest.approx(5.0)
    assert found["amp_err_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_fundamental_known():
    time = np.linspace(0, 2e-9, 8001)
    phasor = iq.fundamental(time, 1.1 + 0.25 * np.cos(2 * math.pi * HERTZ * (time - 1e-9) + 0.5), HERTZ, 1e-9, 2e-9)
    assert abs(phasor) == pytest.approx(0.25, rel=1e-3)
    assert cmath.phase(phasor) == pytest.approx(0.5, abs=1e-4)


# ---- missing or garbled input
def test_garbled_input_fails():
    time, in_phase, quadrature_phase = run(90.0)
    broken = quadrature_phase.copy()
    broken[100] = math.nan
    with pytest.raises(MeasureError):
        iq.quadrature(time, in_phase, broken, *WINDOW)
    with pytest.raises(MeasureError):
        iq.quadrature(time, in_phase, quadrature_phase[:-5], *WINDOW)
    with pytest.raises(MeasureError):
        iq.quadrature(time, in_phase, np.full_like(time, 0.1), *WINDOW)
    with pytest.raises(MeasureError):
        iq.quadrature(time, in_phase, quadrature_phase, 1.0e-9, 3.0e-9)
    with pytest.raises(MeasureError):
        iq.quadrature(time[:4], in_phase[:4], quadrature_phase[:4], 0, 1e-12)


def test_q_at_another_frequency_fails():
    time, in_phase, _ = run(90.0)
    other = 0.4 * np.cos(2 * math.pi * 1.01 * HERTZ * time)
    with pytest.raises(MeasureError, match="Q at"):
        iq.quadrature(time, in_phase, other, *WINDOW)


def test_bad_figures_fail():
    with pytest.raises(MeasureError):
        iq.image_rejection_db(0.0, 1.0)
    with pytest.raises(MeasureError):
        iq.image_rejection_db(1.0, math.nan)
    with pytest.raises(MeasureError):
        iq.pair(0.0, 0.3j)
    with pytest.raises(MeasureError):
        iq.pair(complex(math.nan, 0), 0.3j)
    with pytest.raises(MeasureError):
        iq.fundamental(np.linspace(0, 1e-9, 100), np.zeros(100), -1.0, 0, 1e-9)


# ---- the benches' readers
def ac_plot(errors_deg, ratio=1.0):
    frequency = np.array([24.0e9, 24.125e9, 24.25e9])
    quadrature = np.array([ratio * 0.2 * cmath.exp(-1j * math.radians(90 + error)) for error in errors_deg])
    return {"frequency": frequency, "v(outip)": np.full(3, 0.1 + 0j), "v(outin)": np.full(3, -0.1 + 0j),
            "v(outqp)": quadrature / 2, "v(outqn)": -quadrature / 2}


def test_chain_takes_the_worst_frequency():
    from benches import iq_chain
    found = iq_chain.figures_of(ac_plot([1.0, -0.5, -2.5]))
    assert found["phase_err_deg"] == pytest.approx(2.5)
    assert found["phase_err_centre_deg"] == pytest.approx(-0.5)
    assert found["image_rej_db"] == pytest.approx(iq.image_rejection_db(1.0, 2.5))
    assert found["gain_i_db"] == pytest.approx(20 * math.log10(0.2))
    low = iq_chain.figures_of(ac_plot([0.0, 0.0, 0.0], ratio=0.9))
    high = iq_chain.figures_of(ac_plot([0.0, 0.0, 0.0], ratio=1 / 0.9))
    assert low["amp_err_centre_db"] == pytest.approx(-high["amp_err_centre_db"])
    assert low["amp_err_db"] == pytest.approx(high["amp_err_db"]) == pytest.approx(-20 * math.log10(0.9))


def test_chain_garbled_plot_fails():
    from benches import iq_chain
    from meas.rawfile import RawError
    plot = ac_plot([0.0, 0.0, 0.0])
    del plot["v(outqn)"]
    with pytest.raises(RawError):
        iq_chain.figures_of(plot)
    plot = ac_plot([0.0, 0.0, 0.0])
    plot["frequency"] = np.array([24.0e9, 24.1e9, 24.25e9])
    with pytest.raises(MeasureError):
        iq_chain.figures_of(plot)


def test_bench_reads_differential_outputs():
    from benches import iq as bench
    time, in_phase, quadrature_phase = run(88.0, amp_i=0.5, amp_q=0.45)
    plot = {"time": time, "v(outip)": 2.2 + in_phase / 2, "v(outin)": 2.2 - in_phase / 2,
            "v(outqp)": 2.2 + quadrature_phase / 2, "v(outqn)": 2.2 - quadrature_phase / 2}
    found = bench.outputs(plot)
    assert found["phase_err_deg"] == pytest.approx(-2.0, abs=0.02)
    assert found["amp_i_v"] == pytest.approx(0.5, rel=1e-3)
    assert found["amp_q_v"] == pytest.approx(0.45, rel=1e-3)
    # QP and QN crossed
    crossed = plot | {"v(outqp)": plot["v(outqn)"], "v(outqn)": plot["v(outqp)"]}
    assert bench.outputs(crossed)["phase_err_deg"] == pytest.approx(178.0, abs=0.02)
