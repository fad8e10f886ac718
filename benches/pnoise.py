#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/pnoise.py   Leeson phase-noise estimate at 24.125 GHz
# -----------------------------------------------------------------------------
"""Places vco24 within 0.1% of 24.125 GHz by transients and estimates its phase noise.

The figure is a Leeson estimate from .noise, the loaded tank Q and the simulated
amplitude, plus the FM term of the noise on VTUNE, VCOMP and the varactor
diffusions and the tail noise at twice the carrier. Flicker noise is left out.
"""

import concurrent.futures
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import ngspice, tank  # noqa: E402
from benches.tank import CENTRE_V, CODES, GRID, TARGET  # noqa: E402
from meas import noise_factor, phase_noise, report, resonance, search  # noqa: E402

OFFSET = 1e6
# The core's HBTs, their substrate resistors and base resistors, and the whole bias
# block are active; every other noise source is a tank loss.
ACTIVE = ("q.xdut.xcore.", "r.xdut.xcore.xq", "n.xdut.xcore.xrb", "q.xdut.xbias.", "r.xdut.xbias.", "n.xdut.xbias.")
TAIL_PROBE = "ITAILPROBE 0 xdut.tail dc 0 ac 1"

# ---- Frequency deviation
# The tank moves with VTUNE, with VCOMP on the segment gates and with the diffusions
# that the tuning pair and the segment share, each side holding half of them. Four
# noiseless sources outside the macro sum these voltages, weighted by their
# large-signal slopes, so that one .noise run gives the frequency deviation in MHz
# with the shared noise correlated. The diffusion slope is taken against VVAR, which
# sets both diffusions. It is steeper than the two gate slopes together, because the
# diffusions' junctions to the NWell tune the tank as well.
# The slopes against VCOMP and VVAR come from transients with the node held 25 mV
# above its operating point, against the placed transient, because the swing smooths
# each C-V curve by its own amount and the tuning pair's ratio of transient to AC
# slope does not carry over to the segment or the junctions.
COMP = "xdut.vcomp"
DIFFUSION_BIAS = "xdut.vvar"
SIDES = ("xdut.xvar.sp", "xdut.xvar.sn")
DEVIATION = "fm"

# ---- Placement
TOLERANCE = 1e-3 * TARGET
PLACE_RANGE_V = (0.3, 1.2)
PLACE_GRID = [volts for volts in GRID if PLACE_RANGE_V[0] - 1e-9 <= volts <= PLACE_RANGE_V[1] + 1e-9]
KVCO_SPAN_V = 0.025
TRANSIENTS = 10


def deviation_sources(kvco, kvcomp, kdiffusion):
    """Deck lines of v(fm), the tank's frequency deviation in MHz, from slopes in Hz/V."""
    terms = [("vtune", kvco), (COMP, kvcomp), *((side, kdiffusion / 2) for side in SIDES)]
    nodes = [*(f"{DEVIATION}{index}" for index in range(1, len(terms))), DEVIATION]
    return [f"EFM{index + 1} {node} {below} {control} 0 {slope / 1e6:.9g}"
            for index, (node, below, (control, slope)) in enumerate(zip(nodes, ["0", *nodes], terms))]


def bias_noise(body):
    """(VCOMP, VVAR, VCOMP's noise at the offset in V/rtHz) at the placed point."""
    control = ["op", f"print v({COMP})", f"print v({DIFFUSION_BIAS})",
               f"noise v({COMP}) IPROBE lin 1 {OFFSET:.6e} {OFFSET:.6e} 1", "setplot noise1", "print all"]
    return bias_figures(ngspice.run("noise_vcomp", [tank.PROBE, *body], control, solver="sparse"))


def bias_figures(output):
    """(VCOMP, VVAR, VCOMP's noise density) from the log of bias_noise's run."""
    return (ngspice.printed(output, f"v({COMP})"), ngspice.printed(output, f"v({DIFFUSION_BIAS})"),
            tank.noise_density(output, "onoise_spectrum"))


def held_transient(code, vtune, node, volts, name):
    """Transient frequency at one point with a node of the macro held by a source."""
    frequency, _ = tank.transient(code, vtune, name, extra=(f"VHOLD {node} 0 {volts:.6f}",))
    return frequency


def figures():
    temperature = float(os.environ["SIGNOFF_TEMP"])
    codes = [f0 for f0, *_ in tank.resonances([(code, CENTRE_V) for code in range(CODES)], "codes")]
    curves, amplitudes, runs = {}, {}, []

    def curve(code):
        """AC tuning curve of a code, scaled to the transient frequency."""
        if code not in curves:
            found = tank.resonances([(code, volts) for volts in PLACE_GRID], f"tuning{code}")
            curves[code] = [tank.LARGE_SIGNAL_RATIO * f0 for f0, *_ in found]
        return curves[code]

    def start(code):
        try:
            return search.interpolate_inverse(PLACE_GRID, curve(code), TARGET)
        except search.MeasureError:
            return PLACE_RANGE_V[1] if max(curve(code)) < TARGET else PLACE_RANGE_V[0]

    def slope(code, vtune):
        return tank.LARGE_SIGNAL_SLOPE * search.slope_at(PLACE_GRID, curve(code), vtune)

    def measure(code, vtune):
        runs.append((code, vtune))
        frequency, amplitudes[(code, vtune)] = tank.transient(code, vtune, f"tran{len(runs)}")
        return frequency

    # The search starts at the code that the scaled AC resonances give at 0.75 V. Kvco
    # is the secant of the placed transient and one 25 mV away at the same code,
    # because the swing smooths the C-V step and the AC slope overstates it.
    first, _ = search.band_code(lambda one: tank.LARGE_SIGNAL_RATIO * codes[one], TARGET, CODES)
    code, vtune, frequency, kvco, _ = search.placement(measure, TARGET, first, start, slope, TOLERANCE, TRANSIENTS,
                                                       CODES, *PLACE_RANGE_V, KVCO_SPAN_V)
    amplitude = amplitudes[(code, vtune)]

    # the sweeps and noise runs at the placed point are independent, so they run side by side
    body = [f".param band={code} vtune={vtune:.6f} itrim={tank.ITRIM_OF_CODE[code]}"]
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        bias = pool.submit(bias_noise, body)
        placed = pool.submit(tank.resonances, [(code, vtune)], "placed")
        alone = pool.submit(tank.core_admittance, "core", body)
        vcomp, vvar, comp_density = bias.result()
        held = {node: pool.submit(held_transient, code, vtune, node, volts + KVCO_SPAN_V, f"hold_{node.split('.')[-1]}")
                for node, volts in ((COMP, vcomp), (DIFFUSION_BIAS, vvar))}
        (f0, total, sweep, admittance), = placed.result()
        tank_run = pool.submit(tank.noise, "noise_tank", "v(xdut.tp,xdut.tn)", "IPROBE", f0, [tank.PROBE, *body])
        tail_run = pool.submit(tank.noise, "noise_tail", "v(xdut.tail)", "ITAILPROBE", 2 * f0, [TAIL_PROBE, *body])
        kvcomp, kdiffusion = (search.secant_slope((volts, frequency), (volts + KVCO_SPAN_V, held[node].result()))
                              for node, volts in ((COMP, vcomp), (DIFFUSION_BIAS, vvar)))
        if not (kvcomp > 0 and kdiffusion < 0):
            raise search.MeasureError(f"the tank at code {code}, {vtune:.3f} V does not rise with VCOMP "
                                      f"({kvcomp:.4g} Hz/V) and fall with VVAR ({kdiffusion:.4g} Hz/V)")
        deviation = pool.submit(tank.noise, "noise_fm", f"v({DEVIATION})", "IPROBE", OFFSET,
                                [tank.PROBE, *body, *deviation_sources(kvco, kvcomp, kdiffusion)])
        core_sweep, core = alone.result()
        tank_noise, deviation_noise, tail_noise = tank_run.result(), deviation.result(), tail_run.result()
    if len(core_sweep) != len(sweep) or abs(core_sweep - sweep).max() > 1.0:
        raise search.MeasureError("the core and tank sweeps have different frequency grids")
    passive = admittance - core.real
    load = resonance.value_at(sweep, passive, f0).real
    q_loaded = resonance.loaded_q(sweep, passive, f0)

    factor = noise_factor.noise_factor(noise_factor.parse_contributions(tank_noise), ACTIVE)
    deviation_density = 1e6 * tank.noise_density(deviation_noise, "onoise_spectrum")
    tail_current = tank.noise_density(tail_noise, "inoise_spectrum") / math.pi

    leeson = phase_noise.leeson_dbc(factor, amplitude, 1 / load, frequency, q_loaded, OFFSET, temperature)
    fm = phase_noise.deviation_dbc(deviation_density, OFFSET)
    fm_vcomp = phase_noise.fm_dbc(kvcomp, comp_density, OFFSET)
    tank_current = 4 * phase_noise.BOLTZMANN * (temperature + 273.15) * load
    tail = leeson - 10 * math.log10(factor) + 10 * math.log10(tail_current ** 2 / tank_current)
    print("pnoise: Leeson estimate from .noise at the operating point; flicker noise is left out")
    return {"pn_dbc": phase_noise.sum_dbc(leeson, fm, tail), "leeson_dbc": leeson, "fm_dbc": fm, "tail_dbc": tail,
            "fm_vcomp_dbc": fm_vcomp, "kvcomp_mhz_v": kvcomp / 1e6, "kvvar_mhz_v": kdiffusion / 1e6, "vcomp_v": vcomp, "vvar_v": vvar, "vcomp_noise_nv": comp_density * 1e9,
            "q_loaded": q_loaded, "nf_db": 10 * math.log10(factor), "amp_v": amplitude, "r_load_ohm": 1 / load,
            "kvco_mhz_v": kvco / 1e6, "vtune_v": vtune, "code": code, "freq_ghz": frequency / 1e9,
            "transients": len(runs)}


if __name__ == "__main__":
    report.emit("pnoise", figures)
