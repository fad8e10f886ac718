#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/steps_post.py   Band steps and loop gain from the AC sweeps
# -----------------------------------------------------------------------------
"""Reads steps.raw: one sweep of the tank port and of the core alone per band code."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.tank import CODES, admittance as tank_admittance, core_admittance_of  # noqa: E402
from meas import rawfile, report, resonance, waveform  # noqa: E402



def figures(folder):
    plots = [vectors for name, vectors in rawfile.read(pathlib.Path(folder) / "steps.raw") if name.lower().startswith("ac")]
    if len(plots) != CODES:
        raise waveform.MeasureError(f"steps.raw holds {len(plots)} sweeps; need {CODES}")
    found = [resonance.resonance(plot["frequency"], tank_admittance(plot)) for plot in plots]
    frequencies = [frequency for frequency, _ in found]
    ratio_min, ratio_max, mean_step = resonance.step_ratios(frequencies)

    centre = CODES // 2
    f0, total = found[centre]
    core = resonance.value_at(plots[centre]["frequency"], core_admittance_of(plots[centre]), f0)
    load = total.real - core.real
    values = {"ratio_min": ratio_min, "ratio_max": ratio_max, "loop_gain": resonance.loop_gain(core, load),
              "step_pct": 100 * mean_step / f0, "r_load_ohm": 1 / load}
    values |= {f"f{code}_ghz": frequency / 1e9 for code, frequency in enumerate(frequencies)}
    return values


if __name__ == "__main__":
    report.emit("steps", figures, report.run_folder())
