#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/tune.py   Band code search, then the tuning voltage
# -----------------------------------------------------------------------------
"""Finds the band code for 24.125 GHz at 0.75 V, then the tuning voltage.

The code search is the tester's binary search with the nearer neighbour kept.
Its frequencies are transient frequencies where a code has been run, and AC
resonances scaled by the ratio of transient to AC frequency at the last code run
elsewhere. The tuning voltage is then found by transient frequency.

A part is trimmed once, at 27 C. The code found at 27 C is then held at -40 C
and 125 C, where the tuning range from 0.3 to 1.2 V must still span 24.00 to
24.25 GHz. Those ends are transient frequencies with the divider on.

The large-signal tuning slope at the corner's own code and temperature is taken at
0.4, 0.75 and 1.1 V, each from two transients 50 mV apart centred on the voltage.

The final transient, the one at the tuning voltage found, also gives the core's
headroom at the corner's own code: peak forward Vbc of the pair and its margin to
Vbe(T) - 0.45 V (Vbe(T) the pair's mean Vbe in the window), the smallest Vce of the
pair while it conducts and the smallest Vce of the tail devices (meas.core_stress).
"""

import concurrent.futures
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import tank  # noqa: E402
from benches.tank import CENTRE_V, CODES, GRID, RANGE_V, TARGET  # noqa: E402
from meas import report, search  # noqa: E402

TOLERANCE = 5e6
TRANSIENTS = 8
REFINEMENTS = 3
TRIM_TEMPERATURE = 27
HOLD_TEMPERATURES = (-40, 125)
HOLD_RANGE_V = (0.3, 1.2)
BAND_EDGES = (24.00e9, 24.25e9)
SLOPE_VOLTAGES = (0.4, 0.75, 1.1)
SLOPE_SPAN_V = 0.05
STRESS_FIGURES = ("core_vbc_peak_v", "core_vce_min_v", "tail_vce_min_v", "core_vbc_margin_v", "core_vbe_v", "tail_v",
                  "core_vbc_margin_rest_v")


def trim(temperature, transients, stresses=None):
    """(code, AC-to-transient ratio, transient function) of the tester's search at one
    temperature, None being the corner's. With a dict as stresses, every transient also
    records its core-stress figures there under (code, vtune)."""
    found = tank.resonances([(code, CENTRE_V) for code in range(CODES)], f"codes{suffix(temperature)}", temperature=temperature)
    ac = {code: found[code][0] for code in range(CODES)}
    done = {}

    def tran(code, vtune):
        if (code, vtune) in done:
            return done[(code, vtune)]
        transients.append((code, vtune))
        if len(transients) > TRANSIENTS:
            raise search.MeasureError(f"more than {TRANSIENTS} transients")
        stress = None if stresses is None else stresses.setdefault((code, vtune), {})
        done[(code, vtune)] = tank.transient(code, vtune, f"tran{len(transients)}{suffix(temperature)}", temperature,
                                             stress=stress)[0]
        return done[(code, vtune)]

    # The transient-to-AC ratio drifts by about 0.4% over five codes, so it is taken
    # again at each code the search lands on, until it lands on one already run.
    code, _ = search.band_code(lambda one: tank.LARGE_SIGNAL_RATIO * ac[one], TARGET, CODES)
    for _ in range(REFINEMENTS):
        scale = tran(code, CENTRE_V) / ac[code]
        code, _ = search.band_code(lambda one: done.get((one, CENTRE_V), scale * ac[one]), TARGET, CODES)
        if (code, CENTRE_V) in done:
            return code, done[(code, CENTRE_V)] / ac[code], tran
    raise search.MeasureError(f"the code search did not settle in {REFINEMENTS} transients")


def suffix(temperature):
    return "" if temperature is None else f"_{temperature:+d}c".replace("+", "p").replace("-", "m")


def figures():
    transients, transients_27c, stresses = [], [], {}
    corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        # a part is trimmed once, at 27 C; away from 27 C that search runs beside the corner's own
        at_27c = None if abs(corner_temperature - TRIM_TEMPERATURE) < 0.01 else pool.submit(trim, TRIM_TEMPERATURE, transients_27c)
        values = corner(transients, stresses)
        trimmed = values["code"] if at_27c is None else at_27c.result()[0]
    ends = hold(trimmed, values["code"])
    values |= {"code_27c": trimmed, "transients": len(transients) + len(transients_27c) + ends.pop("transients")}
    return values | ends


def corner(transients, stresses):
    """Band code and tuning voltage for 24.125 GHz at the corner's own temperature."""
    code, scale, tran = trim(None, transients, stresses)
    tuning = tank.resonances([(code, voltage) for voltage in GRID], "tuning")
    curve = [scale * f0 for f0, *_ in tuning]

    # The search starts from the code's own 0.75 V transient. Its first step takes the
    # AC slope scaled to the large-signal one.
    def slope(voltage):
        return tank.LARGE_SIGNAL_SLOPE * search.slope_at(GRID, curve, voltage)

    vtune, frequency, _ = search.corrected_voltage(lambda voltage: tran(code, voltage), slope, TARGET, CENTRE_V,
                                                   TOLERANCE, 5, *RANGE_V)
    values = {"vtune_v": vtune, "code": code, "spare_codes": min(code, CODES - 1 - code), "freq_ghz": frequency / 1e9}
    final = stresses[(code, vtune)]
    return values | {name: final[name] for name in STRESS_FIGURES}


def hold(trimmed, code):
    """Tuning range ends at the code trimmed at 27 C, at each end of the temperature range,
    and the tuning slopes at the corner's own code and temperature.

    The transients are independent, so they run side by side, one thread each.
    """
    ends = {(temperature, voltage): (trimmed, voltage, f"hold_{end}{suffix(temperature)}", temperature)
            for temperature in HOLD_TEMPERATURES for voltage, end in zip(HOLD_RANGE_V, ("low", "high"))}
    slopes = {(centre, side): (code, centre + side * SLOPE_SPAN_V / 2, f"slope_{label(centre)}_{end}")
              for centre in SLOPE_VOLTAGES for side, end in ((-1, "low"), (1, "high"))}
    with concurrent.futures.ThreadPoolExecutor(len(ends) + len(slopes)) as pool:
        found = [{key: pool.submit(tank.transient, *arguments) for key, arguments in runs.items()} for runs in (ends, slopes)]
        frequency, sloped = ({key: future.result()[0] for key, future in runs.items()} for runs in found)

    # band ends after the 27 C trim
    values, margins = {}, []
    for temperature in HOLD_TEMPERATURES:
        low, high = (frequency[(temperature, voltage)] for voltage in HOLD_RANGE_V)
        margins += [BAND_EDGES[0] - low, high - BAND_EDGES[1]]
        name = "cold" if temperature < TRIM_TEMPERATURE else "hot"
        values |= {f"f_{name}_low_ghz": low / 1e9, f"f_{name}_high_ghz": high / 1e9}

    # large-signal tuning slopes
    for centre in SLOPE_VOLTAGES:
        low, high = ((slopes[(centre, side)][1], sloped[(centre, side)]) for side in (-1, 1))
        values[f"slope_{label(centre)}_mhz_v"] = search.secant_slope(low, high) / 1e6
    return values | {"hold_margin_mhz": min(margins) / 1e6, "transients": len(ends) + len(slopes)}


def label(voltage):
    """Voltage as it appears in a name, 0v75 for 0.75 V."""
    return f"{voltage:g}".replace(".", "v")


if __name__ == "__main__":
    report.emit("tune", figures)
