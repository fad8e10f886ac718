# -----------------------------------------------------------------------------
# benches/cv_post.py   Tuning on each side of 0.75 V in local band steps
# -----------------------------------------------------------------------------
"""Tuning figures from cv.raw (benches/cv.py): codes 7 and 9 at 0.75 V, then code 8 at 0.3,
0.75 and 1.2 V."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.tank import admittance  # noqa: E402
from meas import rawfile, resonance, waveform  # noqa: E402


def figures(folder):
    plots = [vectors for name, vectors in rawfile.read(pathlib.Path(folder) / "cv.raw") if name.lower().startswith("ac")]
    if len(plots) != 5:
        raise waveform.MeasureError(f"cv.raw holds {len(plots)} sweeps; need 5")
    below, above, low, centre, high = (resonance.resonance(plot["frequency"], admittance(plot))[0] for plot in plots)
    step = (below - above) / 2
    if step <= 0:
        raise waveform.MeasureError("code 9 does not lie below code 7")
    return {"tune_low_steps": (centre - low) / step, "tune_high_steps": (high - centre) / step,
            "kvco_mean_mhz_v": (high - low) / 0.9 / 1e6, "local_step_pct": 100 * step / centre}

