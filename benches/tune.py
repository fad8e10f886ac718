#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/tune.py   Band code search, then the tuning voltage
# -----------------------------------------------------------------------------
"""Finds the band code for 24.125 GHz at 0.75 V, then the tuning voltage.

The code search is the tester's binary search with the nearer neighbour kept.
Its frequencies are AC resonances scaled by the ratio of transient to AC
frequency at the first code tried, and the chosen code is confirmed by a
transient. The tuning voltage is then found by transient frequency.

A part is trimmed once, at 27 C. The code found at 27 C is then held at -40 C
and 125 C, where the tuning range from 0.3 to 1.2 V must still span 24.00 to
24.25 GHz. Those ends are transient frequencies with the divider on.

The final transient, the one at the tuning voltage found, also gives the core's
headroom at the corner's own code: peak forward Vbc of the pair and its margin to
Vbe(T) - 0.45 V (Vbe(T) the pair's mean Vbe in the window), the smallest Vce of the
pair while it conducts and the smallest Vce of the tail devices (meas.core_stress).
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import tank  # noqa: E402
from benches.tank import CENTRE_V, CODES, GRID, RANGE_V, TARGET  # noqa: E402
from meas import report, search  # noqa: E402

TOLERANCE = 5e6
TRANSIENTS = 8
TRIM_TEMPERATURE = 27
HOLD_TEMPERATURES = (-40, 125)
HOLD_RANGE_V = (0.3, 1.2)
BAND_EDGES = (24.00e9, 24.25e9)
STRESS_FIGURES = ("core_vbc_peak_v", "core_vce_min_v", "tail_vce_min_v", "core_vbc_margin_v", "core_vbe_v", "tail_v",
                  "core_vbc_margin_rest_v")


def trim(temperature, transients, stresses=None):
    """(code, AC-to-transient ratio, transient function) of the tester's search at one
    temperature, None being the corner's. With a dict as stresses, every transient also
    records its core-stress figures there under (code, vtune)."""
    found = tank.resonances([(code, CENTRE_V) for code in range(CODES)], f"codes{suffix(temperature)}", temperature=temperature)
    ac = {code: found[code][0] for code in range(CODES)}

    def tran(code, vtune):
        transients.append((code, vtune))
        if len(transients) > TRANSIENTS:
            raise search.MeasureError(f"more than {TRANSIENTS} transients")
        stress = None if stresses is None else stresses.setdefault((code, vtune), {})
        return tank.transient(code, vtune, f"tran{len(transients)}", temperature, stress=stress)[0]

    first, _ = search.band_code(lambda code: ac[code], TARGET, CODES)
    scale = tran(first, CENTRE_V) / ac[first]
    code, _ = search.band_code(lambda one: scale * ac[one], TARGET, CODES)
    return code, scale, tran


def suffix(temperature):
    return "" if temperature is None else f"_{temperature:+d}c".replace("+", "p").replace("-", "m")


def figures():
    transients, stresses = [], {}
    code, scale, tran = trim(None, transients, stresses)
    tuning = tank.resonances([(code, voltage) for voltage in GRID], "tuning")
    curve = [scale * f0 for f0, *_ in tuning]
    guess = search.interpolate_inverse(GRID, curve, TARGET)
    vtune, frequency, _ = search.corrected_voltage(lambda voltage: tran(code, voltage),
                                                   lambda voltage: search.slope_at(GRID, curve, voltage),
                                                   TARGET, guess, TOLERANCE, 5, *RANGE_V)
    values = {"vtune_v": vtune, "code": code, "spare_codes": min(code, CODES - 1 - code), "freq_ghz": frequency / 1e9}
    final = stresses[(code, vtune)]
    values |= {name: final[name] for name in STRESS_FIGURES}

    # one trim at 27 C, held over temperature
    corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    trimmed = code if abs(corner_temperature - TRIM_TEMPERATURE) < 0.01 else trim(TRIM_TEMPERATURE, transients)[0]
    margins = []
    for temperature in HOLD_TEMPERATURES:
        low = tank.transient(trimmed, HOLD_RANGE_V[0], f"hold_low{suffix(temperature)}", temperature)[0]
        high = tank.transient(trimmed, HOLD_RANGE_V[1], f"hold_high{suffix(temperature)}", temperature)[0]
        margins += [BAND_EDGES[0] - low, high - BAND_EDGES[1]]
        name = "cold" if temperature < TRIM_TEMPERATURE else "hot"
        values |= {f"f_{name}_low_ghz": low / 1e9, f"f_{name}_high_ghz": high / 1e9}
    values |= {"code_27c": trimmed, "hold_margin_mhz": min(margins) / 1e6, "transients": len(transients) + 4}
    return values


if __name__ == "__main__":
    report.emit("tune", figures)
