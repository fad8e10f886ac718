#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/osc.py   Whole circuit from power-down to divider off
# -----------------------------------------------------------------------------
"""Runs the whole-circuit transient and prints the osc figures (benches/osc_post.py).

EN rises at 1 ns, IQEN rises at 18 ns, DIVEN falls at 24 ns and IQEN falls
again at 30 ns, so that the stress figures cover every state of DIVEN and
IQEN. The core must start from seeded tank noise, never from an imbalance;
the noise's size comes from a .noise run at the enabled operating point, in a
run of its own because KLU has no noise analysis.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import ngspice, osc_post, tank  # noqa: E402
from meas import report  # noqa: E402

F_NOISE = 24.125e9
NOISE_STEP_S = 10e-12
TIMELINE = ".param en_time=1n diven_stop=24n"
STOP_NS = 36
# The fixture's IQEN source gives one edge, so the run sets its own two.
IQEN_EDGES_NS = (18, 30)
SAVES = ["save v(xdut.tp) v(xdut.tn) v(divp) v(divn) v(outp) v(outn) v(en) v(diven) v(iqen)",
         "save v(outip) v(outin) v(outqp) v(outqn)",
         "save v(xdut.tail) i(vcc) i(vddo)",
         f".include {ngspice.ROOT / 'build' / 'probes' / 'osc_save.inc'}"]


def noise_sigma():
    """Standard deviation of the tank's noise current for a source updated every NOISE_STEP_S."""
    output = tank.noise("noise", "v(xdut.tp,xdut.tn)", "INOISE", F_NOISE,
                        [TIMELINE, ".param en_start=1", "INOISE xdut.tp xdut.tn dc 0 ac 1"])
    return tank.noise_density(output, "inoise_spectrum") * (1 / (2 * NOISE_STEP_S)) ** 0.5


def iqen_pulse():
    """Control line that gives the fixture's IQEN source its rising and falling edge."""
    high = ngspice.supply_vdd()
    rise, fall = IQEN_EDGES_NS
    corners = [(0, 0), (rise, 0), (rise + 0.1, high), (fall, high), (fall + 0.1, 0)]
    return "alter @viqin[pwl] = [ " + " ".join(f"{time:g}n {level:g}" for time, level in corners) + " ]"


def main():
    places = {}

    def compute():
        sigma = noise_sigma()
        body = [TIMELINE, ".param en_start=0", f"INOISE xdut.tp xdut.tn dc 0 trrandom(2 {NOISE_STEP_S:.3e} 0 {sigma:.6e} 0)"]
        control = [*SAVES, iqen_pulse(), f"tran 0.5p {STOP_NS}n 0 0.5p", "set filetype=binary", "write osc.raw"]
        ngspice.run("osc", body, control, operating_point=["tran 0.5p 0.5p"])
        values, found = osc_post.figures(report.run_folder(), ngspice.FIXTURE)
        places.update(found)
        return values | {"noise_sigma_ua": sigma * 1e6}

    report.emit("osc", compute)
    for name, place in places.items():
        print(f"worst {name} at {place}")


if __name__ == "__main__":
    main()
