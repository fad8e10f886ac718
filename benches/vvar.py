#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/vvar.py   VVAR settling and the DIVEN pull
# -----------------------------------------------------------------------------
"""Settling time of VVAR and VCOMP after EN, and the tank pull of DIVEN at the settled point.

The settling run is the bias block with its varactor and core loads over
microseconds. Its band is 1 MHz of tank frequency. Each node's distance from its
final value is converted to frequency with the AC slope of the centre code's
resonance against that node, which is steeper than the large-signal one and so
gives the longer time, and the two errors add. The pull comes from two
transients of the whole circuit that start from the operating point, where VVAR
and VCOMP have settled.
"""

import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import ngspice, tank  # noqa: E402
from benches.tank import CENTRE_V  # noqa: E402
from meas import rawfile, report, waveform  # noqa: E402

BAND_HZ = 1e6
CODE = 8
SLOPE_STEP_V = 0.05
ENABLE_US = 1.0
STOP_US = 120.0
STEP_NS = 20.0

# bias block, varactor and core, with TP and TN held at VCC
SETTLING_DECK = """
.param en_level=0
VCC      vcc      0  {vdd}
VDDO     vddo     0  {vddo}
VDRIVE   vdrive   0  {vdd}
IREF     0        iref  100u
VENIN    en_in    0  pwl(0 {vdd*en_level} %(enable)s {vdd*en_level} %(edge)s {vdd})
XBEN     en       en_in     vdrive 0  sg13g2_buf_1
XBDIV    diven    vdrive    vdrive 0  sg13g2_buf_1
XBIQ     iqen     0         vdrive 0  sg13g2_buf_1
XBT0     itrim0   0         vdrive 0  sg13g2_buf_1
XBT1     itrim1   0         vdrive 0  sg13g2_buf_1
XBT2     itrim2   vdrive    vdrive 0  sg13g2_buf_1
VTUNE    vtune_src 0  0.75
RLOOP    vtune_src vtune  1k
XBIAS    iref en diven iqen itrim0 itrim1 itrim2 tail vb vvar vcomp nbuf npair ncas ndivin ndiv niqin niq vcc vddo 0  bias
XCORE    vcc vcc tail vb 0  vco_core
XVAR     vcc vcc vtune vvar vcomp vcc 0  varactor
"""
SETTLING = SETTLING_DECK % {"enable": f"{ENABLE_US}u", "edge": f"{ENABLE_US + 1e-4}u"}


def slope():
    """AC tuning slope at the centre code and 0.75 V, in Hz/V."""
    points = [(CODE, CENTRE_V - SLOPE_STEP_V / 2), (CODE, CENTRE_V + SLOPE_STEP_V / 2)]
    (low, *_), (high, *_) = tank.resonances(points, "slope")
    if not high > low:
        raise waveform.MeasureError("the resonance does not rise with VTUNE")
    return (high - low) / SLOPE_STEP_V


def settling(tolerance_v):
    """(settle time in s, settled VVAR, VVAR at EN's rising edge) from that edge, VVAR alone."""
    time, enable, found = settling_run(("vvar",))
    vvar, final = found["vvar"]
    start = float(np.interp(enable, time, vvar))
    return waveform.settle_into(time, vvar, enable, final, tolerance_v), final, start


def settling_run(nodes):
    """(time, EN's rising edge, {node: (waveform, settled value)}) of the settling deck."""
    name = "settle"
    control = ["set num_threads=1", "alterparam en_level=1", "reset", "op"]
    control += [line for node in nodes for line in (f"let {node}_final = v({node})", f"echo {node}_final = $&{node}_final")]
    control += ["alterparam en_level=0", "reset", f"tran {STEP_NS}n {STOP_US}u 0 {STEP_NS}n", "set filetype=binary",
                f"write {name}.raw v(en) " + " ".join(f"v({node})" for node in nodes)]
    output = ngspice.run(name, [SETTLING], control, fixture=False)
    plot = rawfile.last(ngspice.folder() / f"{name}.raw", "transient")
    time = rawfile.vector(plot, "time")
    enable = waveform.edge_time(time, rawfile.vector(plot, "v(en)"), ngspice.supply_vdd() / 2)
    found = {node: (rawfile.vector(plot, f"v({node})"), ngspice.printed(output, f"{node}_final")) for node in nodes}
    return time, enable, found


def node_slope(node, volts):
    """AC slope of the centre code's resonance against one bias node of the macro, held
    by a source at volts less and more half a slope step, in Hz/V."""
    found = []
    for end, level in (("low", volts - SLOPE_STEP_V / 2), ("high", volts + SLOPE_STEP_V / 2)):
        (f0, *_), = tank.resonances([(CODE, CENTRE_V)], f"slope_{node}_{end}", (f"VHOLD xdut.{node} 0 {level:.6f}",))
        found.append(f0)
    return (found[1] - found[0]) / SLOPE_STEP_V


def figures():
    # the two DIVEN transients do not depend on the rest, so they run beside it
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        on = pool.submit(tank.transient, CODE, CENTRE_V, "divider_on", parameters=[("diven_on", 1)])
        off = pool.submit(tank.transient, CODE, CENTRE_V, "divider_off", parameters=[("diven_on", 0)])
        kvco = slope()
        time, enable, found = settling_run(("vvar", "vcomp"))
        (vvar, vvar_final), (vcomp, vcomp_final) = found["vvar"], found["vcomp"]
        # VVAR raises every diffusion, so it lowers the tank; VCOMP depletes the segment and raises it
        slope_vvar, slope_vcomp = node_slope("vvar", vvar_final), node_slope("vcomp", vcomp_final)
        if not slope_vvar < 0:
            raise waveform.MeasureError("the resonance does not fall as VVAR rises")
        if not slope_vcomp > 0:
            raise waveform.MeasureError("the resonance does not rise with VCOMP")
        settle = waveform.settle_together(time, [vvar, vcomp], [vvar_final, vcomp_final], [slope_vvar, slope_vcomp],
                                          enable, BAND_HZ)
        (high, *_), (low, *_) = tank.resonances([(CODE - 1, CENTRE_V), (CODE + 1, CENTRE_V)], "step")
        step = (high - low) / 2
        on, off = on.result()[0], off.result()[0]
    return {"settle_us": settle * 1e6, "vvar_v": vvar_final, "vcomp_v": vcomp_final, "kvco_ac_mhz_v": kvco / 1e6,
            "kvvar_ac_mhz_v": slope_vvar / 1e6, "kvcomp_ac_mhz_v": slope_vcomp / 1e6,
            "tolerance_mv": BAND_HZ / abs(slope_vvar) * 1e3, "tolerance_vcomp_mv": BAND_HZ / slope_vcomp * 1e3,
            "pull_mhz": (off - on) / 1e6, "pull_steps": abs(off - on) / step, "step_mhz": step / 1e6,
            "f_divider_on_ghz": on / 1e9, "f_divider_off_ghz": off / 1e9}


if __name__ == "__main__":
    report.emit("vvar", figures)
