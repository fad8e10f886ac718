#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/steps.py   Tank resonance at every band code, core on and off
# -----------------------------------------------------------------------------
"""One AC sweep of the tank port at each band code with the core on, then, in a run of
its own, the centre code with VB shorted to VSS (benches/steps_post.py)."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import ngspice, steps_post, tank  # noqa: E402
from meas import rawfile, report  # noqa: E402

NODES = "v(xdut.tp) v(xdut.tn)"
# (run name, VB short in ohms, codes), in the order of the sweeps that steps_post reads
RUNS = (("steps", 1e12, range(tank.CODES)), ("steps_off", 1e-3, (steps_post.CENTRE,)))


def sweeps(name, core_off_ohm, codes):
    """The AC plots of one ngspice run over the codes, from the first code's operating point.
    A run that loses an operating point under KLU with nodesets is run again in two
    halves, each from its own first code, down to single codes under Sparse."""
    body = [tank.PROBE, f".param core_off_ohm={core_off_ohm:g}", "RCOREOFF xdut.vb 0 {core_off_ohm}", f".save {NODES}"]
    control = ["set filetype=binary", "set appendwrite"]
    for code in codes:
        control += [*tank.set_point(code), tank.SWEEP, f"write {name}.raw {NODES}"]
    start = [f"alterparam band={codes[0]}", f"alterparam itrim={tank.ITRIM_OF_CODE[codes[0]]}", "reset", "tran 0.5p 0.5p"]
    try:
        ngspice.run(name, body, control, operating_point=start, appended=[f"{name}.raw"], split=len(codes) > 1)
    except ngspice.OperatingPointLost:
        half = len(codes) // 2
        return sweeps(f"{name}a", core_off_ohm, codes[:half]) + sweeps(f"{name}b", core_off_ohm, codes[half:])
    return [vectors for title, vectors in rawfile.read(ngspice.folder() / f"{name}.raw") if title.lower().startswith("ac")]


def figures():
    # The core-off sweep shorts VB to VSS, so the loop gain comes from the macro's own
    # core. A separate copy of the core would draw mismatch of its own. Under mismatch
    # at ff_cold, nodesets taken at the first code of a run lose the operating point at
    # a later code in about half the samples, at no fixed code.
    plots = []
    for name, core_off_ohm, codes in RUNS:
        plots += sweeps(name, core_off_ohm, list(codes))
    return steps_post.figures_of(plots)

if __name__ == "__main__":
    report.emit("steps", figures)
