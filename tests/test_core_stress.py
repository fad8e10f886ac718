# -----------------------------------------------------------------------------
# tests/test_core_stress.py   Headroom figures of the core pair and its tail
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from meas import core_stress
from meas.waveform import MeasureError

F0 = 24e9


def waves(vcc=1.5, amplitude=0.45, base_share=0.5, vb=1.2, vbe=0.8, ripple=0.05, degeneration=0.04, stop=1e-9):
    """Idealised pair: collectors swing +-A about VCC, bases +-A/n about VB in antiphase with
    their own collectors, the tail node one Vbe below the higher base with a 2 f0 ripple."""
    time = np.linspace(0, stop, 4001)
    phase = 2 * math.pi * F0 * time
    tp = vcc + amplitude * np.sin(phase)
    tn = vcc - amplitude * np.sin(phase)
    b1 = vb - base_share * amplitude * np.sin(phase)
    b2 = vb + base_share * amplitude * np.sin(phase)
    tail = np.maximum(b1, b2) - vbe - ripple * np.cos(2 * phase)
    emitter = np.full_like(time, degeneration)
    return time, tp, tn, b1, b2, tail, [emitter, emitter + 0.001]


def test_known_figures():
    time, tp, tn, b1, b2, tail, emitters = waves()
    found = core_stress.core_stress(time, tp, tn, b1, b2, tail, emitters, 0.0, time[-1])
    # Q1 peaks when sin = -1: base 1.2 + 0.225, collector 1.5 - 0.45
    assert found["core_vbc_peak_v"] == pytest.approx(1.425 - 1.05, abs=1e-4)
    assert found["tail_vce_min_v"] == pytest.approx(tail.min() - 0.041, abs=1e-9)
    expected_vbe = np.mean(np.concatenate([b1 - tail, b2 - tail]))
    assert found["core_vbe_v"] == pytest.approx(expected_vbe, abs=2e-3)
    assert found["core_vbc_margin_v"] == pytest.approx(found["core_vbe_v"] - 0.45 - found["core_vbc_peak_v"])
    # the smallest Vce while conducting is at the collector trough: 1.05 - (1.425 - 0.8 + 0.05)
    assert found["core_vce_min_v"] == pytest.approx(1.05 - 0.675, abs=2e-3)


def test_lower_tail_raises_margin():
    time, *rest = waves(vb=1.2)
    high = core_stress.core_stress(time, *rest[:5], rest[5], 0.0, time[-1])
    time, *rest = waves(vb=1.1)
    low = core_stress.core_stress(time, *rest[:5], rest[5], 0.0, time[-1])
    assert low["core_vbc_margin_v"] == pytest.approx(high["core_vbc_margin_v"] + 0.1, abs=1e-3)
    assert low["tail_vce_min_v"] == pytest.approx(high["tail_vce_min_v"] - 0.1, abs=1e-3)


def test_window_and_errors():
    time, tp, tn, b1, b2, tail, emitters = waves()
    with pytest.raises(MeasureError):
        core_stress.core_stress(time, tp, tn, b1, b2, tail, emitters, 2e-9, 3e-9)
    with pytest.raises(MeasureError):
        core_stress.core_stress(time, tp, tn, b1, b2, tail, [], 0.0, time[-1])
    bad = tp.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        core_stress.core_stress(time, bad, tn, b1, b2, tail, emitters, 0.0, time[-1])


def test_pair_that_never_conducts_fails():
    time, tp, tn, b1, b2, tail, emitters = waves(vbe=0.8)
    with pytest.raises(MeasureError):
        core_stress.core_stress(time, tp, tn, b1 - 2.0, b2 - 2.0, tail, emitters, 0.0, time[-1])
