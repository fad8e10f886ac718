# -----------------------------------------------------------------------------
# benches/cv_post.py   Tuning on each side of 0.75 V in local band steps
# -----------------------------------------------------------------------------
"""Tuning figures of benches/cv.py: codes 7 and 9 at 0.75 V, then code 8 at 0.3, 0.75 and
1.2 V."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meas import waveform  # noqa: E402


def figures(resonances):
    """Figures from the five resonant frequencies in the order of benches/cv.py."""
    if len(resonances) != 5:
        raise waveform.MeasureError(f"cv gave {len(resonances)} resonances; need 5")
    below, above, low, centre, high = resonances
    step = (below - above) / 2
    if step <= 0:
        raise waveform.MeasureError("code 9 does not lie below code 7")
    return {"tune_low_steps": (centre - low) / step, "tune_high_steps": (high - centre) / step,
            "kvco_mean_mhz_v": (high - low) / 0.9 / 1e6, "local_step_pct": 100 * step / centre}

