#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/steps.py   Tank resonance at every band code, core on and off
# -----------------------------------------------------------------------------
"""One AC sweep of the tank port at each band code with the core on, then the centre
code with VB shorted to VSS (benches/steps_post.py)."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import ngspice, steps_post, tank  # noqa: E402
from meas import report  # noqa: E402

NODES = "v(xdut.tp) v(xdut.tn)"


def figures():
    # The core-off sweep shorts VB to VSS, so the loop gain comes from the macro's own
    # core. A separate copy of the core would draw mismatch of its own.
    body = [tank.PROBE, ".param core_off_ohm=1e12", "RCOREOFF xdut.vb 0 {core_off_ohm}", f".save {NODES}"]
    control = ["set filetype=binary", "set appendwrite"]
    for code in range(tank.CODES):
        control += [*tank.set_point(code), tank.SWEEP, f"write steps.raw {NODES}"]
    control += [*tank.set_point(steps_post.CENTRE), "alter rcoreoff = 1e-3", tank.SWEEP, f"write steps.raw {NODES}"]
    start = ["alterparam band=0", f"alterparam itrim={tank.ITRIM_OF_CODE[0]}", "reset", "tran 0.5p 0.5p"]
    ngspice.run("steps", body, control, operating_point=start, appended=["steps.raw"])
    return steps_post.figures(ngspice.folder())


if __name__ == "__main__":
    report.emit("steps", figures)
