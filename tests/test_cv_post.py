# -----------------------------------------------------------------------------
# tests/test_cv_post.py   Tuning on each side of 0.75 V
# -----------------------------------------------------------------------------
import pytest

from benches import cv_post
from meas import waveform


def test_known_tuning():
    # codes 7 and 9 200 MHz apart, so one local step is 100 MHz
    values = cv_post.figures([24.2e9, 24.0e9, 23.95e9, 24.1e9, 24.3e9])
    assert values["tune_low_steps"] == pytest.approx(1.5)
    assert values["tune_high_steps"] == pytest.approx(2.0)
    assert values["kvco_mean_mhz_v"] == pytest.approx(350 / 0.9)
    assert values["local_step_pct"] == pytest.approx(100 * 0.1 / 24.1)


def test_codes_swapped_fail():
    with pytest.raises(waveform.MeasureError):
        cv_post.figures([24.0e9, 24.2e9, 23.95e9, 24.1e9, 24.3e9])


def test_missing_resonance_fails():
    with pytest.raises(waveform.MeasureError):
        cv_post.figures([24.2e9, 24.0e9, 23.95e9, 24.1e9])
