#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/itrim_post.py   ITRIM steps of the core tail current
# -----------------------------------------------------------------------------
"""Reads the tail currents that itrim.sp printed (tail_ma_0 .. tail_ma_7) from run.log
and prints the smallest and largest step as a percentage of the code-4 current.

A step that falls (a slice wired to the wrong bit, or one that does nothing) gives a
negative or zero smallest step.
"""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meas import report, waveform  # noqa: E402

CODES = 8
NOMINAL = 4
LINE = re.compile(r"^tail_ma_(\d+)\s*=\s*(\S+)\s*$", re.M)


def currents(text):
    """[tail current in mA for code 0 .. 7] from the log; the last value printed for a code wins."""
    found = {}
    for code, value in LINE.findall(text):
        found[int(code)] = float(value)
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise waveform.MeasureError(f"no tail current for code {', '.join(map(str, missing))}")
    return [found[code] for code in range(CODES)]


def figures_of(tail_ma):
    if len(tail_ma) != CODES:
        raise waveform.MeasureError(f"{len(tail_ma)} tail currents; need {CODES}")
    nominal = tail_ma[NOMINAL]
    if not nominal > 0:
        raise waveform.MeasureError(f"the code-{NOMINAL} tail current is not positive: {nominal}")
    steps = [100 * (high - low) / nominal for low, high in zip(tail_ma[:-1], tail_ma[1:])]
    return {"step_min_pct": min(steps), "step_max_pct": max(steps),
            "range_pct": 100 * (tail_ma[-1] - tail_ma[0]) / nominal}


def figures(folder):
    return figures_of(currents((pathlib.Path(folder) / "run.log").read_text(errors="replace")))


if __name__ == "__main__":
    report.emit("itrim", figures, report.run_folder())
