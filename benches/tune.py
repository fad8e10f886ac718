#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/tune.py   Band code search, then the tuning voltage
# -----------------------------------------------------------------------------
"""Finds the band code for 24.125 GHz at 0.75 V, then the tuning voltage.

The code search is the tester's binary search with the nearer neighbour kept.
Its frequencies are AC resonances scaled by the ratio of transient to AC
frequency at the first code tried, and the chosen code is confirmed by a
transient. The tuning voltage is then found by transient frequency.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import tank  # noqa: E402
from meas import report, search  # noqa: E402

TARGET = 24.125e9
CENTRE_V = 0.75
RANGE_V = (0.0, 1.5)
TOLERANCE = 2e6
TRANSIENTS = 5
CODES = 16


def figures():
    found = tank.resonances([(code, CENTRE_V) for code in range(CODES)], "codes")
    ac = {code: found[code][0] for code in range(CODES)}
    transients = []

    def tran(code, vtune):
        transients.append((code, vtune))
        if len(transients) > TRANSIENTS:
            raise search.MeasureError(f"more than {TRANSIENTS} transients")
        return tank.transient(code, vtune, f"tran{len(transients)}")[0]

    first, _ = search.band_code(lambda code: ac[code], TARGET, CODES)
    scale = tran(first, CENTRE_V) / ac[first]
    code, _ = search.band_code(lambda one: scale * ac[one], TARGET, CODES)

    grid = [RANGE_V[0] + step * 0.1 for step in range(16)]
    tuning = tank.resonances([(code, voltage) for voltage in grid], "tuning")
    curve = [scale * f0 for f0, *_ in tuning]
    guess = search.interpolate_inverse(grid, curve, TARGET)
    vtune, frequency, _ = search.corrected_voltage(lambda voltage: tran(code, voltage),
                                                   lambda voltage: search.slope_at(grid, curve, voltage),
                                                   TARGET, guess, TOLERANCE, TRANSIENTS - len(transients), *RANGE_V)
    return {"vtune_v": vtune, "code": code, "freq_ghz": frequency / 1e9, "transients": len(transients)}


if __name__ == "__main__":
    report.emit("tune", figures)
