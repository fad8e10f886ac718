#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/iq.py   Quadrature outputs at 24.125 GHz, whole circuit
# -----------------------------------------------------------------------------
"""Places vco24 at 24.125 GHz with EN, DIVEN and IQEN high and measures the I and Q outputs.

The placement is tune's: the tester's code search on AC resonances scaled to the
transient frequency, taken again at each code that a transient lands on, then the
tuning voltage by transient frequency within 5 MHz. Every transient has IQEN high
and saves the four outputs, and the last one, at the placed point, gives the I/Q
figures (meas.iq). The IQEN pull is the tank resonance at the placed point with
IQEN low and high (AC), in local band steps, the mean of the resonance steps to the
neighbouring codes at 0.75 V.
"""

import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import ngspice, tank  # noqa: E402
from benches.tank import CENTRE_V, CODES, RANGE_V, TARGET  # noqa: E402
from meas import iq, rawfile, report, search, spectrum, waveform  # noqa: E402

TOLERANCE = 5e6
TRANSIENTS = 8
REFINEMENTS = 3
VOLTAGE_STEPS = 5
STOP_NS = 2.0
WINDOW_NS = (1.0, 2.0)
LOAD_OHM = 100.0
# The resonances of every code at every corner lie inside 20 to 27 GHz, where a third of
# the tank bench's sweep keeps its 0.2 GHz grid; each AC sweep of the whole circuit
# with the iq chain takes about 14 s at tt.
SWEEP = "ac lin 36 20e9 27e9"
SLOPE_V = (0.7, 0.8)
IQ_ON = ("iqen_start", 1), ("iqen_end", 1)
IQ_ON_DECK = ".param iqen_start=1 iqen_end=1"
OUTPUTS = ("outip", "outin", "outqp", "outqn")
NODES = " ".join(f"v({node})" for node in ("xdut.tp", "xdut.tn", *OUTPUTS))


def transient(code, vtune, name, currents=None):
    """(tank frequency, plot) of one whole-circuit run with IQEN high, from a kick of the
    tank at its operating point, as tank.transient runs it. With a dict as currents, it is
    filled with the mean rail currents in the window."""
    vectors = NODES + (" i(vcc) i(vddo)" if currents is not None else "")
    settings = [f"alterparam band={code}", f"alterparam vtune={vtune:.6f}", f"alterparam itrim={tank.ITRIM_OF_CODE[code]}",
                *(f"alterparam {key}={value}" for key, value in IQ_ON), "reset"]
    control = [*settings, f"tran 0.5p {STOP_NS}n 0 0.5p", "set filetype=binary", f"write {name}.raw {vectors}"]
    ngspice.run(name, [tank.KICK, f".save {vectors}"], control, operating_point=[*settings, "tran 0.5p 0.5p"])
    plot = rawfile.last(ngspice.folder() / f"{name}.raw", "transient")
    time = rawfile.vector(plot, "time")
    swing = rawfile.vector(plot, "v(xdut.tp)") - rawfile.vector(plot, "v(xdut.tn)")
    start, stop = (edge * 1e-9 for edge in WINDOW_NS)
    fundamental, amplitudes = spectrum.harmonics(time, swing, 1, start, stop)
    if amplitudes[0] < 0.05:
        raise waveform.MeasureError(f"the tank does not oscillate at code {code}, {vtune:.3f} V ({amplitudes[0]:.3g} V)")
    if currents is not None:
        currents |= {"icc_ma": -1e3 * waveform.mean_in(time, rawfile.vector(plot, "i(vcc)"), start, stop),
                     "iddo_ma": -1e3 * waveform.mean_in(time, rawfile.vector(plot, "i(vddo)"), start, stop)}
    return fundamental, plot


def place():
    """(code, vtune, tank frequency, plot of the placed run, transient count, local band
    step in Hz)."""
    found = tank.resonances([(code, CENTRE_V) for code in range(CODES)], "codes", (IQ_ON_DECK,), sweep=SWEEP)
    ac = {code: found[code][0] for code in range(CODES)}
    done = {}

    def tran(code, vtune):
        if (code, vtune) not in done:
            if len(done) >= TRANSIENTS:
                raise search.MeasureError(f"more than {TRANSIENTS} transients")
            done[(code, vtune)] = transient(code, vtune, f"tran{len(done) + 1}")
        return done[(code, vtune)][0]

    # code search on scaled resonances, the scale taken again at each code landed on
    code, _ = search.band_code(lambda one: tank.LARGE_SIGNAL_RATIO * ac[one], TARGET, CODES)
    for _ in range(REFINEMENTS):
        scale = tran(code, CENTRE_V) / ac[code]
        code, _ = search.band_code(lambda one: done[(one, CENTRE_V)][0] if (one, CENTRE_V) in done else scale * ac[one],
                                   TARGET, CODES)
        if (code, CENTRE_V) in done:
            break
    else:
        raise search.MeasureError(f"the code search did not settle in {REFINEMENTS} transients")

    # Tuning voltage. The first step takes the AC slope across 0.7 to 0.8 V, scaled to the
    # large-signal one; later steps take secants of the transients.
    scale = done[(code, CENTRE_V)][0] / ac[code]
    (low, *_), (high, *_) = tank.resonances([(code, volts) for volts in SLOPE_V], "slope", (IQ_ON_DECK,), sweep=SWEEP)
    slope = tank.LARGE_SIGNAL_SLOPE * scale * search.secant_slope((SLOPE_V[0], low), (SLOPE_V[1], high))
    vtune, frequency, _ = search.corrected_voltage(lambda voltage: tran(code, voltage), lambda voltage: slope, TARGET,
                                                   CENTRE_V, TOLERANCE, VOLTAGE_STEPS, *RANGE_V)
    sides = [ac[one] for one in (code - 1, code + 1) if 0 <= one < CODES]
    step = abs(sides[0] - sides[-1]) / (2 if len(sides) == 2 else 1)
    return code, vtune, frequency, done[(code, vtune)][1], len(done), step


def pull(code, vtune):
    """Tank frequency moved by IQEN high at the placed point, in Hz (AC)."""
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        low = pool.submit(tank.resonances, [(code, vtune)], "pull_low", sweep=SWEEP)
        high = pool.submit(tank.resonances, [(code, vtune)], "pull_high", (IQ_ON_DECK,), sweep=SWEEP)
        (off, *_), = low.result()
        (on, *_), = high.result()
    return on - off


def outputs(plot):
    """meas.iq figures of the I and Q outputs of one run."""
    time = rawfile.vector(plot, "time")
    in_phase = rawfile.vector(plot, "v(outip)") - rawfile.vector(plot, "v(outin)")
    quadrature = rawfile.vector(plot, "v(outqp)") - rawfile.vector(plot, "v(outqn)")
    return iq.quadrature(time, in_phase, quadrature, *(edge * 1e-9 for edge in WINDOW_NS))


def figures():
    code, vtune, frequency, plot, transients, step = place()
    found = outputs(plot)
    moved = pull(code, vtune)
    power_i, power_q = (spectrum.power_dbm(found[name], LOAD_OHM) for name in ("amp_i_v", "amp_q_v"))
    return {"iq_phase_err_deg": abs(found["phase_err_deg"]), "iq_phase_lag_deg": found["lag_deg"],
            "iq_amp_err_db": found["amp_err_db"], "iq_image_rej_db": found["image_rej_db"],
            "iq_pout_i_dbm": power_i, "iq_pout_q_dbm": power_q, "iq_pout_dbm": min(power_i, power_q),
            "iq_pull_steps": abs(moved) / step, "iq_pull_mhz": moved / 1e6, "step_mhz": step / 1e6,
            "iq_freq_ghz": found["frequency_hz"] / 1e9, "freq_ghz": frequency / 1e9, "code": code, "vtune_v": vtune,
            "transients": transients}


if __name__ == "__main__":
    report.emit("iq", figures)
