#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/iq_chain.py   Quadrature chain alone in AC, for mismatch
# -----------------------------------------------------------------------------
"""The iq chain (iq_in, iq_ppf and two iq_out) with its bias, driven by a source of the
tank's loaded impedance at resonance, in AC at 24.00, 24.125 and 24.25 GHz.

The bias block runs with EN, DIVEN and IQEN high and ITRIM 4, and the core on its
TAIL with TP and TN held at VCC, as in core_alone.inc. The phase error is the worst
over the three frequencies. The drivers do not limit in AC, so their gain mismatch
reaches the amplitude error in full, and the image rejection is the lower bound of
the limited outputs'.
"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import ngspice  # noqa: E402
from meas import iq, rawfile, report, waveform  # noqa: E402

# the tank's loaded differential resistance at resonance: steps.r_load_ohm at tt, code 8,
# with the iq chain on the tank (signoff sim signoff/vco24.toml steps --corner tt)
R_TANK_OHM = 184.8
SWEEP = "ac lin 3 24.0e9 24.25e9"
CENTRE_HZ = 24.125e9
OUTPUTS = "v(outip) v(outin) v(outqp) v(outqn)"

DECK = f"""
VCC      vcc      0  {{vdd}}
VDDO     vddo     0  {{vddo}}
VDRIVE   vdrive   0  {{vdd}}
IREF     0        iref  100u
XBEN     en       vdrive    vdrive 0  sg13g2_buf_1
XBDIV    diven    vdrive    vdrive 0  sg13g2_buf_1
XBIQ     iqen     vdrive    vdrive 0  sg13g2_buf_1
XBT0     itrim0   0         vdrive 0  sg13g2_buf_1
XBT1     itrim1   0         vdrive 0  sg13g2_buf_1
XBT2     itrim2   vdrive    vdrive 0  sg13g2_buf_1
VTUNE    vtune    0  0.75
XBIAS    iref en diven iqen itrim0 itrim1 itrim2 tail vb vvar vcomp nbuf npair ncas ndivin ndiv niqin niq
+        vcc vddo 0  bias
XCORE    vcc vcc tail vb 0  vco_core

* tank source, centred on VCC as the coil's centre tap holds the tank
VTANK    tank_cm  0        {{vdd}}
VTANKP   source_p tank_cm  dc 0 ac 0.5
VTANKN   source_n tank_cm  dc 0 ac 0.5 180
RTANKP   source_p tp       {R_TANK_OHM / 2:g}
RTANKN   source_n tn       {R_TANK_OHM / 2:g}

* chain, with the wire estimates of vco24.sp
XIQIN    tp       tn       iqinp    iqinn    niqin    vcc  vddo  0  iq_in
XIQPPF   iqinp    iqinn    ip       in       qp       qn   0        iq_ppf
XIQOUTI  ip       in       outip    outin    niq      vcc  vddo  0  iq_out
XIQOUTQ  qp       qn       outqp    outqn    niq      vcc  vddo  0  iq_out
CWIQP    iqinp    0  6f
CWIQN    iqinn    0  6f
CWIP     ip       0  4f
CWIN     in       0  4f
CWQP     qp       0  4f
CWQN     qn       0  4f
ROUTI    outip    outin  100
ROUTQ    outqp    outqn  100
.save {OUTPUTS}
"""


def figures_of(plot):
    """Worst phase error, image rejection and amplitude error over the sweep, those at its
    centre, and the I gain there from the 1 V differential source."""
    frequency = rawfile.vector(plot, "frequency")
    if len(frequency) != 3 or abs(frequency[1] - CENTRE_HZ) > 1.0:
        raise waveform.MeasureError(f"the sweep holds {len(frequency)} points, not 24.00, 24.125 and 24.25 GHz")
    in_phase = rawfile.vector(plot, "v(outip)") - rawfile.vector(plot, "v(outin)")
    quadrature = rawfile.vector(plot, "v(outqp)") - rawfile.vector(plot, "v(outqn)")
    found = [iq.pair(one, other) for one, other in zip(in_phase, quadrature)]
    return {"phase_err_deg": max(abs(point["phase_err_deg"]) for point in found),
            "image_rej_db": min(point["image_rej_db"] for point in found),
            "amp_err_db": max(abs(point["amp_err_db"]) for point in found),
            "phase_err_centre_deg": found[1]["phase_err_deg"], "amp_err_centre_db": found[1]["amp_err_db"],
            "image_rej_centre_db": found[1]["image_rej_db"], "gain_i_db": 20 * math.log10(found[1]["amp_i_v"])}


def figures():
    name = "iq_chain"
    control = [SWEEP, "set filetype=binary", f"write {name}.raw {OUTPUTS}"]
    ngspice.run(name, [DECK], control, fixture=False)
    return figures_of(rawfile.last(ngspice.folder() / f"{name}.raw", "ac"))


if __name__ == "__main__":
    report.emit("iq_chain", figures)
