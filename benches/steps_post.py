# -----------------------------------------------------------------------------
# benches/steps_post.py   Band steps and loop gain from the AC sweeps
# -----------------------------------------------------------------------------
"""Figures of the AC sweeps of benches/steps.py: one sweep of the tank port per
band code with the core on, then the centre code with the core off (VB shorted to VSS). The loop gain is
taken on the macro's own core as 1 - Re(Y_on)/Re(Y_off) at the core-on resonance."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.tank import CODES, admittance as tank_admittance  # noqa: E402
from meas import model_fit, resonance, waveform  # noqa: E402

CENTRE = CODES // 2


def figures_of(plots):
    """Figures from CODES sweeps with the core on, one per code, then the centre code with the core off."""
    if len(plots) != CODES + 1:
        raise waveform.MeasureError(f"the steps runs hold {len(plots)} sweeps; need {CODES + 1}")
    found = [resonance.resonance(plot["frequency"], tank_admittance(plot)) for plot in plots[:CODES]]
    frequencies = [frequency for frequency, _ in found]
    ratio_min, ratio_max, mean_step = resonance.step_ratios(frequencies)

    f0, total = found[CENTRE]
    off = plots[CODES]
    if len(off["frequency"]) != len(plots[CENTRE]["frequency"]) or abs(off["frequency"] - plots[CENTRE]["frequency"]).max() > 1.0:
        raise waveform.MeasureError("the core-on and core-off sweeps have different frequency grids")
    passive = resonance.value_at(off["frequency"], tank_admittance(off), f0)
    gain = resonance.loop_gain_on_off(total, passive)
    values = {"ratio_min": ratio_min, "ratio_max": ratio_max, "loop_gain": gain,
              "step_pct": 100 * mean_step / f0, "r_load_ohm": 1 / passive.real}
    values |= {f"f{code}_ghz": frequency / 1e9 for code, frequency in enumerate(frequencies)}

    # bank bit weights against bit 0, from the same resonances
    errors = model_fit.bank_weight_errors(frequencies)
    values |= {f"bit{bit}_err_pct": 100 * error for bit, error in enumerate(errors)}
    values["bit_weight_err_pct"] = 100 * max(abs(error) for error in errors)
    return values

