# -----------------------------------------------------------------------------
# benches/tank.py   Resonance and transient frequency of vco24
# -----------------------------------------------------------------------------
"""AC resonance at the tank port and transient frequency, for the command benches."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import ngspice  # noqa: E402
from meas import core_stress, rawfile, resonance, spectrum, waveform  # noqa: E402

TARGET = 24.125e9
CENTRE_V = 0.75
RANGE_V = (0.0, 1.5)
CODES = 16
GRID = [RANGE_V[0] + step * 0.1 for step in range(16)]
SWEEP = "ac lin 101 15e9 35e9"
PROBE = "IPROBE xdut.tn xdut.tp dc 0 ac 1"
LARGE_SIGNAL_RATIO = 1.033  # transient frequency over AC resonance, tune bench at tt
LARGE_SIGNAL_SLOPE = 0.4    # transient Kvco over AC Kvco, tune bench at tt
TRANSIENT_NS = 2.0
WINDOW_NS = (1.0, 2.0)
STRESS_WINDOW_NS = (1.0, 2.0)   # the last nanosecond, where the amplitude has settled
# The tank starts from its own operating point and a charge of about 0.2 pC pushed
# through it in 7 ps, which rings it up to about 0.9 V differential, near the final
# amplitude. The bias nodes then start where they sit, and the frequency at code 8
# (tt) lies within 0.02% of its value at 7.5 ns from 0.25 ns on and within 0.01%
# from 1 ns on. An .ic imbalance of the tank instead forces a large inductor
# current through the operating point, swings the tank to 4 V at the first peak
# and moves the base bias, so that the frequency drifts down by 0.7% over 8 ns.
KICK = "IKICK xdut.tp xdut.tn pulse(0 40m 0 1p 1p 5p 1)"
# ITRIM that the tester sets with each band code (model/trim_band.sv holds the same
# table). The swing grows towards the low codes, where the fewest bank switches are
# on, and at ITRIM 4 it takes the core's forward Vbc past Vbe(T) - 0.45 V at the slow
# corners' trimmed codes; one ITRIM step (8% of the tail) less every two or three codes
# down keeps the swing, and with it the forward Vbc and the loop gain, near their
# code-8 values.
ITRIM_OF_CODE = (1, 1, 2, 2, 3, 3, 3, 4, 4, 4, 4, 4, 4, 4, 4, 4)
# nodes of the core-stress figures: pair bases, tail node, emitters of the tail devices
CORE_NODES = ("xdut.xcore.b1", "xdut.xcore.b2", "xdut.tail")
# the VB diode, at the pair's density at rest: its Vbe is the pair's Vbe(T) at rest
VB_DIODE = ("xdut.vb", "xdut.xbias.vbd_emitter")
TAIL_EMITTERS = tuple(f"xdut.xbias.tail_e{index}" for index in range(1, 5))


def admittance(plot):
    """Y_diff at the tank port for 1 A injected into TP and drawn out of TN."""
    volts = rawfile.vector(plot, "v(xdut.tp)") - rawfile.vector(plot, "v(xdut.tn)")
    if (abs(volts) == 0).any():
        raise waveform.MeasureError("the tank port has no AC voltage")
    return 1 / volts


def at_temperature(temperature):
    """Body lines that move a run off the corner's temperature; the last .temp wins."""
    return [] if temperature is None else [f".temp {temperature}"]


def set_point(band, vtune=None):
    """Control lines that set the fixture's BAND sources, the ITRIM sources of that code
    (ITRIM_OF_CODE) and VTUNE in place. A reset after alterparam parses the whole deck
    again, about 2 s a point; the resonances come out the same to every printed digit
    (steps at tt, and a mismatch sample)."""
    vdd = ngspice.supply_vdd()
    lines = [f"alter @vb{bit}[dc] = {vdd * (band >> bit & 1):.6f}" for bit in range(4)]
    lines += [f"alter @vt{bit}[dc] = {vdd * (ITRIM_OF_CODE[band] >> bit & 1):.6f}" for bit in range(3)]
    return lines + ([] if vtune is None else [f"alter @vtune[dc] = {vtune:.6f}"])


def resonances(points, name, extra=(), temperature=None, sweep=SWEEP):
    """[(f0, Y at f0, frequency, Y)] for each (band, vtune) point, in one ngspice run."""
    control = ["set filetype=binary", "set appendwrite"]
    for band, vtune in points:
        control += [*set_point(band, vtune), sweep, f"write {name}.raw v(xdut.tp) v(xdut.tn)"]
    first = [f"alterparam band={points[0][0]}", f"alterparam vtune={points[0][1]:.6f}",
             f"alterparam itrim={ITRIM_OF_CODE[points[0][0]]}", "reset", "tran 0.5p 0.5p"]
    ngspice.run(name, [PROBE, ".save v(xdut.tp) v(xdut.tn)", *extra, *at_temperature(temperature)], control,
                operating_point=first, appended=[f"{name}.raw"])
    plots = [vectors for title, vectors in rawfile.read(ngspice.folder() / f"{name}.raw") if title.lower().startswith("ac")]
    if len(plots) != len(points):
        raise waveform.MeasureError(f"{name}.raw holds {len(plots)} sweeps for {len(points)} points")
    found = []
    for plot in plots:
        frequency, values = plot["frequency"], admittance(plot)
        f0, at = resonance.resonance(frequency, values)
        found.append((f0, at, frequency, values))
    return found


def transient(band, vtune, name, temperature=None, parameters=(), stress=None, stop_ns=TRANSIENT_NS, window_ns=WINDOW_NS,
              currents=None, extra=()):
    """(frequency, differential peak amplitude) of the tank after a kick from its operating point.

    parameters are more (name, value) pairs of the fixture, such as DIVEN's level, and
    extra more deck lines, such as a source that holds a node of the macro.
    stop_ns and window_ns set the run's length and the window of its figures. With a
    dict as currents, it is filled with the mean rail currents in that window. With a
    dict as stress, the run also saves the pair's bases, the tail node and the
    tail emitters, and the dict is filled with the core-stress figures of the last
    nanosecond (meas.core_stress).
    """
    nodes = ["xdut.tp", "xdut.tn"] + (list(CORE_NODES + TAIL_EMITTERS + VB_DIODE) if stress is not None else [])
    vectors = " ".join(f"v({node})" for node in nodes) + (" i(vcc) i(vddo)" if currents is not None else "")
    settings = [f"alterparam band={band}", f"alterparam vtune={vtune:.6f}", f"alterparam itrim={ITRIM_OF_CODE[band]}",
                *(f"alterparam {key}={value}" for key, value in parameters), "reset"]
    control = [*settings, f"tran 0.5p {stop_ns}n 0 0.5p", "set filetype=binary", f"write {name}.raw {vectors}"]
    body = [KICK, f".save {vectors}", *extra, *at_temperature(temperature)]
    ngspice.run(name, body, control, operating_point=[*settings, "tran 0.5p 0.5p"])
    plot = rawfile.last(ngspice.folder() / f"{name}.raw", "transient")
    time = rawfile.vector(plot, "time")
    tank = rawfile.vector(plot, "v(xdut.tp)") - rawfile.vector(plot, "v(xdut.tn)")
    start, stop = (edge * 1e-9 for edge in window_ns)
    fundamental, amplitudes = spectrum.harmonics(time, tank, 1, start, stop)
    if amplitudes[0] < 0.05:
        raise waveform.MeasureError(f"the tank does not oscillate at code {band}, {vtune:.3f} V ({amplitudes[0]:.3g} V)")
    if currents is not None:
        inside = (time >= start) & (time <= stop)
        currents |= {"icc_ma": -1e3 * float(rawfile.vector(plot, "i(vcc)")[inside].mean()),
                     "iddo_ma": -1e3 * float(rawfile.vector(plot, "i(vddo)")[inside].mean())}
    if stress is not None:
        wave = {node: rawfile.vector(plot, f"v({node})") for node in nodes}
        first, last = (edge * 1e-9 for edge in STRESS_WINDOW_NS)
        stress.update(core_stress.core_stress(time, wave["xdut.tp"], wave["xdut.tn"], *(wave[node] for node in CORE_NODES),
                                              [wave[node] for node in TAIL_EMITTERS], first, last))
        inside = (time >= first) & (time <= last)
        rest = float((wave[VB_DIODE[0]] - wave[VB_DIODE[1]])[inside].mean())
        stress |= {"core_vbe_rest_v": rest, "core_vbc_margin_rest_v": rest - core_stress.VBC_MARGIN - stress["core_vbc_peak_v"]}
    return fundamental, amplitudes[0]


def core_admittance(name, body=()):
    """(frequency, Y_diff) of the core alone with its bias, TP and TN held at VCC; body
    holds more deck lines, such as the .param line of the ITRIM code."""
    control = [SWEEP, "set filetype=binary", f"write {name}.raw i(vcore_p) i(vcore_n)"]
    ngspice.run(name, [".include " + str(ngspice.ROOT / "benches" / "core_alone.inc"), *body], control)
    plot = rawfile.last(ngspice.folder() / f"{name}.raw", "ac")
    return plot["frequency"], core_admittance_of(plot)


def core_admittance_of(plot):
    """Y_diff of the core alone, driven by +0.5 V and -0.5 V on TP and TN."""
    into_positive = -rawfile.vector(plot, "i(vcore_p)")
    into_negative = -rawfile.vector(plot, "i(vcore_n)")
    return (into_positive - into_negative) / 2


def noise(name, output, probe, frequency, body=()):
    """Output text of a one-frequency .noise run with per-device contributions."""
    control = [f"noise {output} {probe} lin 1 {frequency:.6e} {frequency:.6e} 1", "setplot noise1", "print all"]
    return ngspice.run(name, list(body), control, solver="sparse")


def noise_density(text, vector):
    """The value of one noise1 vector (inoise_spectrum, onoise_spectrum) in printed output."""
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == vector and words[1] == "=":
            value = float(words[2])
            if value > 0:
                return value
    raise waveform.MeasureError(f"no positive {vector} in the noise output")
