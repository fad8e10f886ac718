#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/ppf_phase_post.py   I/Q phase error of the polyphase filter
# -----------------------------------------------------------------------------
"""Reads the differential I and Q phasors that ppf_phase.sp printed (i_re, i_im,
q_re, q_im) from run.log and prints the phase error against Q lagging I by 90
degrees, its magnitude, and the Q over I amplitude ratio.
"""

import cmath
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meas import report, waveform  # noqa: E402

PARTS = ("i_re", "i_im", "q_re", "q_im")
LINE = re.compile(r"^(i_re|i_im|q_re|q_im)\s*=\s*(\S+)\s*$", re.M)


def phasors(text):
    """(I, Q) as complex numbers from the log; the last value printed for a part wins."""
    found = {}
    for name, number in LINE.findall(text):
        found[name] = float(number)
    missing = [name for name in PARTS if name not in found]
    if missing:
        raise waveform.MeasureError(f"no {', '.join(missing)} in the log")
    return complex(found["i_re"], found["i_im"]), complex(found["q_re"], found["q_im"])


def figures_of(i, q):
    if not (abs(i) > 0 and abs(q) > 0):
        raise waveform.MeasureError(f"an output pair is silent: I = {i}, Q = {q}")
    lag = -math.degrees(cmath.phase(q / i))
    skew = (lag - 90 + 180) % 360 - 180
    return {"phase_skew_deg": skew, "phase_err_deg": abs(skew),
            "amp_ratio_db": 20 * math.log10(abs(q) / abs(i))}


def figures(folder):
    return figures_of(*phasors((pathlib.Path(folder) / "run.log").read_text(errors="replace")))


if __name__ == "__main__":
    report.emit("ppf_phase", figures, report.run_folder())
