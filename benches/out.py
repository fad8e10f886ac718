#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/out.py   Buffer output into 100 Ohm, whole circuit
# -----------------------------------------------------------------------------
"""Runs the whole circuit from a kick of the tank at its operating point and prints the buffer figures
(benches/out_post.py)."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import ngspice, out_post, tank  # noqa: E402
from meas import report  # noqa: E402

STOP_NS = 2.5
NODES = "v(outp) v(outn) v(xdut.tp) v(xdut.tn)"


def figures():
    # the kick near the final swing saves the start-up time
    body = [tank.KICK, f".save {NODES}"]
    control = [f"tran 0.5p {STOP_NS}n 0 0.5p", "set filetype=binary", f"write out.raw {NODES}"]
    ngspice.run("out", body, control, operating_point=["tran 0.5p 0.5p"])
    return out_post.figures(ngspice.folder())


if __name__ == "__main__":
    report.emit("out", figures)
