#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/divrange.py   Divide-by-16 over the tank's whole span
# -----------------------------------------------------------------------------
"""Finds the tank's span and amplitude, then drives the divider alone over it.

The whole circuit runs at code 15 (lowest frequency) and code 0 (highest) at
0.75 V. div_in and div16 are then driven with the smaller of the two
amplitudes from 5% below the lower to 5% above the higher frequency, and every
DIVP period must hold exactly 16 input cycles. A last run without input gives
the divider's free-running frequency.
"""

import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import ngspice, tank  # noqa: E402
from benches.tank import CENTRE_V  # noqa: E402
from meas import divider, rawfile, report, waveform  # noqa: E402

FIXTURE = ngspice.ROOT / "benches" / "divider.inc"
LOWEST_CODE, HIGHEST_CODE = 15, 0
POINTS = 7
MARGIN = 0.05
RUN_NS = 6.0
WINDOW_NS = (2.0, 6.0)


def divider_runs(drives):
    """One transient of the divider alone for each (frequency, amplitude); plots in order."""
    control = ["set filetype=binary", "set appendwrite"]
    for frequency, amplitude in drives:
        control += [f"alterparam drive_hz={frequency:.6e}", f"alterparam drive_v={amplitude:.6f}", "reset",
                    f"tran 1p {RUN_NS}n 0 1p", "write divrange.raw v(divp) v(divn)"]
    ngspice.run("divrange", [".save v(divp) v(divn)"], control, fixture=FIXTURE, appended=["divrange.raw"])
    plots = [vectors for title, vectors in rawfile.read(ngspice.folder() / "divrange.raw")
             if title.lower().startswith("transient")]
    if len(plots) != len(drives):
        raise waveform.MeasureError(f"divrange.raw holds {len(plots)} transients for {len(drives)} drives")
    return plots


def output(plot):
    return rawfile.vector(plot, "time"), rawfile.vector(plot, "v(divp)") - rawfile.vector(plot, "v(divn)")


def figures():
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        lowest = pool.submit(tank.transient, LOWEST_CODE, CENTRE_V, "code15")
        highest = pool.submit(tank.transient, HIGHEST_CODE, CENTRE_V, "code0")
        (low, low_amplitude), (high, high_amplitude) = lowest.result(), highest.result()
    amplitude = min(low_amplitude, high_amplitude)
    points = divider.sweep_points(low, high, POINTS, MARGIN)

    plots = divider_runs([(frequency, amplitude) for frequency in points] + [(points[0], 0.0)])
    start, stop = (edge * 1e-9 for edge in WINDOW_NS)
    ratios = [divider.period_ratios(*output(plot), frequency, start, stop) for plot, frequency in zip(plots, points)]
    smallest, largest = divider.extremes(ratios)
    free = divider.free_running_hz(*output(plots[-1]), start, stop)

    return {"span_low_ghz": points[0] / 1e9, "span_high_ghz": points[-1] / 1e9, "amp_v": amplitude,
            "ratio_min": smallest, "ratio_max": largest, "self_ghz": free / 1e9}


if __name__ == "__main__":
    report.emit("divrange", figures)
