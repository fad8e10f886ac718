#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/cv.py   Varactor tuning on each side of 0.75 V
# -----------------------------------------------------------------------------
"""Codes 7 and 9 at 0.75 V, then code 8 at 0.3, 0.75 and 1.2 V (benches/cv_post.py)."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import cv_post, tank  # noqa: E402
from meas import report  # noqa: E402

POINTS = [(7, 0.75), (9, 0.75), (8, 0.3), (8, 0.75), (8, 1.2)]


def figures():
    return cv_post.figures([f0 for f0, *_ in tank.resonances(POINTS, "cv")])


if __name__ == "__main__":
    report.emit("cv", figures)
