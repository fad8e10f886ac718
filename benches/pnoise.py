#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/pnoise.py   Leeson phase-noise estimate at 24.125 GHz
# -----------------------------------------------------------------------------
"""Places vco24 within 0.1% of 24.125 GHz by transients and estimates its phase noise.

The figure is a Leeson estimate from .noise, the loaded tank Q and the simulated
amplitude, plus the FM term of the varactor gate and VTUNE noise and the tail
noise at twice the carrier. Flicker noise is left out.
"""

import concurrent.futures
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import tank  # noqa: E402
from benches.tank import CENTRE_V, CODES, GRID, TARGET  # noqa: E402
from meas import noise_factor, phase_noise, report, resonance, search  # noqa: E402

OFFSET = 1e6
# The core's HBTs, their substrate resistors and base resistors, and the whole bias
# block are active; every other noise source is a tank loss.
ACTIVE = ("q.xdut.xcore.", "r.xdut.xcore.xq", "n.xdut.xcore.xrb", "q.xdut.xbias.", "r.xdut.xbias.", "n.xdut.xbias.")
TAIL_PROBE = "ITAILPROBE 0 xdut.tail dc 0 ac 1"
GATE = "xdut.xvar.sp"

# ---- Placement
TOLERANCE = 1e-3 * TARGET
PLACE_RANGE_V = (0.3, 1.2)
KVCO_SPAN_V = 0.025
TRANSIENTS = 10


def figures():
    temperature = float(os.environ["SIGNOFF_TEMP"])
    codes = [f0 for f0, *_ in tank.resonances([(code, CENTRE_V) for code in range(CODES)], "codes")]
    curves, amplitudes, runs = {}, {}, []

    def curve(code):
        """AC tuning curve of a code, scaled to the transient frequency."""
        if code not in curves:
            found = tank.resonances([(code, volts) for volts in GRID], f"tuning{code}")
            curves[code] = [tank.LARGE_SIGNAL_RATIO * f0 for f0, *_ in found]
        return curves[code]

    def start(code):
        try:
            return search.interpolate_inverse(GRID, curve(code), TARGET)
        except search.MeasureError:
            return PLACE_RANGE_V[1] if max(curve(code)) < TARGET else PLACE_RANGE_V[0]

    def slope(code, vtune):
        return tank.LARGE_SIGNAL_SLOPE * search.slope_at(GRID, curve(code), vtune)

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
        placed = pool.submit(tank.resonances, [(code, vtune)], "placed")
        alone = pool.submit(tank.core_admittance, "core", body)
        gate = pool.submit(tank.noise, "noise_gate", f"v({GATE},vtune)", "IPROBE", OFFSET, [tank.PROBE, *body])
        (f0, total, sweep, admittance), = placed.result()
        tank_run = pool.submit(tank.noise, "noise_tank", "v(xdut.tp,xdut.tn)", "IPROBE", f0, [tank.PROBE, *body])
        tail_run = pool.submit(tank.noise, "noise_tail", "v(xdut.tail)", "ITAILPROBE", 2 * f0, [TAIL_PROBE, *body])
        core_sweep, core = alone.result()
        tank_noise, gate_noise, tail_noise = tank_run.result(), gate.result(), tail_run.result()
    if len(core_sweep) != len(sweep) or abs(core_sweep - sweep).max() > 1.0:
        raise search.MeasureError("the core and tank sweeps have different frequency grids")
    passive = admittance - core.real
    load = resonance.value_at(sweep, passive, f0).real
    q_loaded = resonance.loaded_q(sweep, passive, f0)

    factor = noise_factor.noise_factor(noise_factor.parse_contributions(tank_noise), ACTIVE)
    gate_density = tank.noise_density(gate_noise, "onoise_spectrum")
    tail_current = tank.noise_density(tail_noise, "inoise_spectrum") / math.pi

    leeson = phase_noise.leeson_dbc(factor, amplitude, 1 / load, frequency, q_loaded, OFFSET, temperature)
    fm = phase_noise.fm_dbc(kvco, gate_density, OFFSET)
    tank_current = 4 * phase_noise.BOLTZMANN * (temperature + 273.15) * load
    tail = leeson - 10 * math.log10(factor) + 10 * math.log10(tail_current ** 2 / tank_current)
    print("pnoise: Leeson estimate from .noise at the operating point; flicker noise is left out")
    return {"pn_dbc": phase_noise.sum_dbc(leeson, fm, tail), "leeson_dbc": leeson, "fm_dbc": fm, "tail_dbc": tail,
            "q_loaded": q_loaded, "nf_db": 10 * math.log10(factor), "amp_v": amplitude, "r_load_ohm": 1 / load,
            "kvco_mhz_v": kvco / 1e6, "vtune_v": vtune, "code": code, "freq_ghz": frequency / 1e9,
            "transients": len(runs)}


if __name__ == "__main__":
    report.emit("pnoise", figures)
