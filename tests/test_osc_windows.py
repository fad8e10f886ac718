# -----------------------------------------------------------------------------
# tests/test_osc_windows.py   Worst core headroom over the osc bench's windows
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import osc_post, tank
from meas import rawfile

F0 = 24e9
WINDOWS = ((0.0, 1e-9), (1e-9, 2e-9))


def plot_of(amplitudes, vcc=1.5, vb=1.2, vbe=0.8):
    """Idealised pair over one window per amplitude: collectors +-A about VCC, bases
    +-A/2 about VB, the tail one Vbe below the higher base, tail emitters at 40 mV."""
    time = np.linspace(0, len(amplitudes) * 1e-9, 8001)
    amplitude = np.choose(np.minimum((time // 1e-9).astype(int), len(amplitudes) - 1), amplitudes)
    swing = amplitude * np.sin(2 * math.pi * F0 * time)
    b1, b2 = vb - swing / 2, vb + swing / 2
    plot = {"time": time, "v(xdut.tp)": vcc + swing, "v(xdut.tn)": vcc - swing, "v(xdut.xcore.b1)": b1,
            "v(xdut.xcore.b2)": b2, "v(xdut.tail)": np.maximum(b1, b2) - vbe}
    plot |= {f"v({node})": np.full_like(time, 0.04) for node in tank.TAIL_EMITTERS}
    return plot


@pytest.mark.parametrize("amplitudes", [(0.3, 0.5), (0.5, 0.3)])
def test_worst_window_in_either_order(amplitudes):
    found = osc_post.core_figures(plot_of(amplitudes), WINDOWS)
    # the larger swing: base 1.2 + 0.25 against a collector of 1.5 - 0.5
    assert found["core_vbc_peak_v"] == pytest.approx(1.45 - 1.0, abs=2e-3)
    assert found["core_vbc_margin_v"] == pytest.approx(found["core_vbe_v"] - 0.45 - 0.45, abs=2e-3)
    # the tail trough follows the larger swing too: 1.2 - 0.8 less the emitters' 40 mV
    assert found["tail_vce_min_v"] == pytest.approx(0.4 - 0.04, abs=2e-3)
    # at the collector trough of the larger swing: 1.0 - (1.45 - 0.8)
    assert found["core_vce_min_v"] == pytest.approx(0.35, abs=3e-3)


def test_one_window_gives_its_own_figures():
    first = osc_post.core_figures(plot_of((0.3, 0.5)), WINDOWS[:1])
    assert first["core_vbc_peak_v"] == pytest.approx(1.35 - 1.2, abs=2e-3)


def test_missing_tail_emitter_fails():
    plot = plot_of((0.3, 0.5))
    del plot[f"v({tank.TAIL_EMITTERS[0]})"]
    with pytest.raises(rawfile.RawError):
        osc_post.core_figures(plot, WINDOWS)
