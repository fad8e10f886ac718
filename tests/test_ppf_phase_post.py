# -----------------------------------------------------------------------------
# tests/test_ppf_phase_post.py   Polyphase filter phase figures
# -----------------------------------------------------------------------------
import cmath
import math

import pytest

from benches import ppf_phase_post
from meas.waveform import MeasureError


def log(i, q):
    return (f"i_re = {i.real:.9e}\ni_im = {i.imag:.9e}\n"
            f"q_re = {q.real:.9e}\nq_im = {q.imag:.9e}\n")


def rotated(i, lag_deg, ratio=1.0):
    return i * ratio * cmath.exp(-1j * math.radians(lag_deg))


def test_quadrature_reads_zero():
    i = 0.31 - 0.12j
    values = ppf_phase_post.figures_of(*ppf_phase_post.phasors(log(i, rotated(i, 90))))
    assert values["phase_err_deg"] == pytest.approx(0, abs=1e-6)
    assert values["amp_ratio_db"] == pytest.approx(0, abs=1e-6)


def test_skew_has_the_sign_of_the_extra_lag():
    i = 0.2 + 0.3j
    late = ppf_phase_post.figures_of(i, rotated(i, 92.5, ratio=0.5))
    early = ppf_phase_post.figures_of(i, rotated(i, 88.5, ratio=2.0))
    assert late["phase_skew_deg"] == pytest.approx(2.5)
    assert early["phase_skew_deg"] == pytest.approx(-1.5)
    assert late["phase_err_deg"] == pytest.approx(2.5)
    assert early["phase_err_deg"] == pytest.approx(1.5)
    assert late["amp_ratio_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert early["amp_ratio_db"] == pytest.approx(6.0206, abs=1e-3)


def test_reversed_rotation_and_swapped_pairs():
    i = -0.4 + 0.05j
    assert ppf_phase_post.figures_of(i, rotated(i, -90))["phase_err_deg"] == pytest.approx(180)
    # I and Q exchanged: Q leads I, which is the same error
    assert ppf_phase_post.figures_of(rotated(i, 90), i)["phase_err_deg"] == pytest.approx(180)
    # one pair inverted: Q lags I by 270 degrees, and so leads it by 90
    assert ppf_phase_post.figures_of(i, -rotated(i, 90))["phase_err_deg"] == pytest.approx(180)


def test_wrap_near_the_reversal():
    i = 1.0 + 0.0j
    assert ppf_phase_post.figures_of(i, rotated(i, 271))["phase_skew_deg"] == pytest.approx(-179)
    assert ppf_phase_post.figures_of(i, rotated(i, -91))["phase_skew_deg"] == pytest.approx(179)


def test_last_value_wins_missing_garbled_or_silent_fails():
    i = 0.5 + 0.0j
    text = log(i, rotated(i, 90)) + "q_im = 0.5\n"
    assert ppf_phase_post.phasors(text)[1].imag == 0.5
    with pytest.raises(MeasureError):
        ppf_phase_post.phasors("i_re = 0.5\ni_im = 0\nq_re = 0\n")
    with pytest.raises(ValueError):
        ppf_phase_post.phasors("i_re = 0.5\ni_im = 0\nq_re = 0\nq_im = nothing\n")
    with pytest.raises(MeasureError):
        ppf_phase_post.figures_of(i, 0j)
