# -----------------------------------------------------------------------------
# meas/report.py   Figure printing for the bench scripts
# -----------------------------------------------------------------------------
"""Prints a bench's figures as 'name = value' lines, or fails with one line."""

import math
import os
import sys

from . import rawfile, waveform

FAILURES = (waveform.MeasureError, rawfile.RawError, ValueError, OSError)


def run_folder():
    return os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ".")


def emit(bench, compute, *arguments):
    """Call compute, print its figures, and exit non-zero on any failure or non-finite figure."""
    try:
        values = compute(*arguments)
        bad = [name for name, value in values.items() if not math.isfinite(value)]
        if bad:
            raise waveform.MeasureError(f"figures that are not finite: {', '.join(bad)}")
    except FAILURES as error:
        sys.exit(f"{bench}: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return values
