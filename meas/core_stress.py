# -----------------------------------------------------------------------------
# meas/core_stress.py   Headroom of the core pair and of its tail
# -----------------------------------------------------------------------------
"""Forward Vbc, Vce and tail Vce of the cross-coupled pair from sampled waveforms.

The pair is Q1 (collector TP, base B1) and Q2 (collector TN, base B2), both with
their emitters on TAIL. The tail devices run from TAIL to their own emitters.
"""

import numpy as np

from .waveform import MeasureError

VBC_MARGIN = 0.45      # forward Vbc at most Vbe(T) - 0.45 V
CONDUCTING_VBE = 0.7   # a device conducts above this Vbe, or above the pair's mean Vbe if lower,
LEAST_VBE = 0.5        # but never below this one


def core_stress(time, tp, tn, b1, b2, tail, tail_emitters, start, stop):
    """Figures of the pair and its tail inside [start, stop].

    tail_emitters is a list of emitter waveforms of the tail devices. Returns a dict:
    core_vbc_peak_v (largest forward Vbc of Q1 and Q2), core_vce_min_v (smallest Vce
    of either while it conducts), tail_vce_min_v (smallest TAIL minus emitter of any
    tail device), core_vbe_v (the pair's mean Vbe, Vbe(T)), core_vbc_margin_v
    (Vbe(T) - 0.45 - core_vbc_peak_v) and tail_v (the mean tail node).
    """
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (tp, tn, b1, b2, tail)]
    emitters = [np.asarray(wave, dtype=float) for wave in tail_emitters]
    if time.ndim != 1 or len(time) < 2 or any(wave.shape != time.shape for wave in waves + emitters):
        raise MeasureError("time and node waveforms must be equal one-dimensional arrays")
    if not emitters:
        raise MeasureError("no tail emitter waveform")
    if not all(np.all(np.isfinite(wave)) for wave in [time] + waves + emitters):
        raise MeasureError("waveforms hold values that are not finite")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"fewer than 8 samples between {start:.4g} and {stop:.4g} s")
    tp, tn, b1, b2, tail = (wave[inside] for wave in waves)
    emitters = [wave[inside] for wave in emitters]
    weights = np.gradient(time[inside])   # time-weighted means on uneven steps

    vbe = (b1 - tail, b2 - tail)
    vce = (tp - tail, tn - tail)
    vbc = (b1 - tp, b2 - tn)
    mean_vbe = float(sum(np.sum(one * weights) for one in vbe) / (2 * np.sum(weights)))
    threshold = max(LEAST_VBE, min(CONDUCTING_VBE, mean_vbe))
    conducting = [one >= threshold for one in vbe]
    if not any(np.any(mask) for mask in conducting):
        raise MeasureError("neither device of the pair conducts in the window")
    vce_min = min(float(one[mask].min()) for one, mask in zip(vce, conducting) if np.any(mask))
    vbc_peak = max(float(one.max()) for one in vbc)
    tail_vce = min(float((tail - emitter).min()) for emitter in emitters)
    return {
        "core_vbc_peak_v": vbc_peak,
        "core_vce_min_v": vce_min,
        "tail_vce_min_v": tail_vce,
        "core_vbe_v": mean_vbe,
        "core_vbc_margin_v": mean_vbe - VBC_MARGIN - vbc_peak,
        "tail_v": float(np.sum(tail * weights) / np.sum(weights)),
    }
