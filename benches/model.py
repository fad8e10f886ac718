#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/model.py   Fit and judge the real-number model
# -----------------------------------------------------------------------------
"""Fits model/vco24_model.sv to the transistors at the corner, then judges it.

Fit: AC resonances at every code (0.75 V) and over VTUNE at code 8, at -40, 27
and 125 C; transients at codes 0 and 15 (0.75 V) for the large-signal ratio's line
in code, at code 8 (0.75 V) at -40, 27 and 125 C for its change with temperature,
and at code 8 (0.3, 0.5, 0.75, 1.0 and 1.2 V) for the large-signal C-V of the
varactor, the AC step swept by the tank's swing. The swings of codes 0, 8 and 15
scale that sweep to the other codes. Start-up, VVAR settling, the DIVEN pull and
the divider's free-running frequency come from short runs of their own. The I/Q
outputs' phase error and amplitudes and the rail currents with IQEN high come from
a transient at code 8 (0.75 V) with IQEN high as the iq bench runs it, and the IQEN
pull from the resonance there. The parameters go to vco24_params.svh in the run
folder.

Judge: a transient at every code at 0.75 V and at code 8 at 0.45 and 0.9 V
against the model's frequency there, and the tuning slope at the trimmed code
from two transients 50 mV apart around 0.75 V. The model's own bench then runs in
Icarus with the trim task, and a part trimmed on the model at 27 C is held from
-40 to 125 C for the band-hold margin that the model predicts. Its curve over
VTUNE at -40, 27 and 125 C goes to model_held.txt for the datasheet.
"""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import divrange, iq, ngspice, tank, vvar  # noqa: E402
from benches.tank import CENTRE_V, CODES, GRID  # noqa: E402
from meas import model_fit, rawfile, report, resonance, waveform  # noqa: E402

TEMPERATURES = {"COLD": -40.0, "ROOM": 27.0, "HOT": 125.0}
TUNING_CODE = 8
FIT_V = (0.3, 0.5, 0.75, 1.0, 1.2)
CHECK_V = (0.45, 0.9)
SLOPE_V = (0.725, 0.775)
STOP_NS = 1.5
WINDOW_NS = (0.5, 1.5)
THREADS = 4
AWAY_CODES = [0, 1, 2, 4, 8, 15]
AWAY_GRID = [0.2 * step for step in range(8)]
ITRIM_STEP = 0.08            # the bias block's slice, 8% of the code-4 tail current
BOLTZMANN = 1.380649e-23
START_DECK_NS = 12.0
TRIM_TEMPERATURE = 27.0
HOLD_TEMPERATURES = (-40.0, 125.0)
HOLD_SWEEP = [-40.0 + 5.0 * step for step in range(34)]
HOLD_RANGE_V = (0.3, 1.2)
HELD_TEMPERATURES = (-40.0, 27.0, 125.0)
HELD_GRID = [round(0.05 * step, 2) for step in range(31)]
BAND_EDGES = (24.00e9, 24.25e9)
MODEL = ngspice.ROOT / "model"
SOURCES = ["tb_model.sv", "vco24_model.sv", "trim_band.sv"]


def inductance():
    """The tank inductor's differential value, from its schematic."""
    text = (ngspice.ROOT / "circuits" / "ind_tank.sp").read_text()
    found = re.search(r"^\.param\s+ldiff\s*=\s*([0-9.]+)p", text, re.M)
    if not found:
        raise waveform.MeasureError("no ldiff in circuits/ind_tank.sp")
    return float(found.group(1)) * 1e-12


# ---- Small-signal fit at one temperature
def ac_fit(label, temperature, coil, full):
    """Bank and varactor fit from AC resonances. At the corner's own temperature
    (full) every code and VTUNE from 0 to 1.5 V in 0.1 V steps are swept; at the
    others the codes that set each bit apart and VTUNE in 0.2 V steps."""
    codes = list(range(CODES)) if full else AWAY_CODES
    voltages = GRID if full else AWAY_GRID
    points = [(code, CENTRE_V) for code in codes] + [(TUNING_CODE, voltage) for voltage in voltages]
    found = tank.resonances(points, f"ac_{label.lower()}", temperature=temperature)
    at_codes, tuning = found[:len(codes)], found[len(codes):]
    fixed, weights, residual = model_fit.bank_fit(model_fit.capacitance([f0 for f0, *_ in at_codes], coil), codes)
    curve = model_fit.capacitance([f0 for f0, *_ in tuning], coil)
    offset, swing, centre, width = model_fit.tanh_fit(voltages, curve)
    centre_sweep = at_codes[codes.index(TUNING_CODE)]
    return {"fixed": fixed, "weights": weights, "residual": residual, "swing": swing, "centre": centre, "width": width,
            "centre_sweep": centre_sweep}


def small_signal_capacitance(fit, code):
    """Fitted capacitance at code and 0.75 V, where the varactor term is zero."""
    bank = sum(weight for bit, weight in enumerate(fit["weights"]) if code >> bit & 1)
    return fit["fixed"] + bank


# ---- Start-up estimate
def growth_ns(sweep, amplitude, temperature):
    """Growth time from thermal noise to 90% of the amplitude, from the net conductance
    and capacitance of the tank port at resonance."""
    f0, at, frequency, admittance = sweep
    if not at.real < 0:
        raise waveform.MeasureError(f"the tank port's net conductance is {at.real:.3g} S at code {TUNING_CODE}; it would not start")
    slope = np.gradient(admittance.imag, 2 * math.pi * frequency)
    capacitance = float(np.interp(f0, frequency, slope)) / 2
    noise = math.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)
    rate = -at.real / (2 * capacitance)
    return math.log(0.9 * amplitude / noise) / rate * 1e9


def bias_start_ns():
    """Time from EN until the core's tail node first rises through 90% of its way from
    the EN-low level to the EN-high operating point. VB overshoots with the tank held
    at VCC, so the first crossing is taken, not a settling band."""
    name = "bias_start"
    deck = vvar.SETTLING_DECK % {"enable": "1n", "edge": "1.1n"}
    control = ["alterparam en_level=1", "reset", "op", "let tail_final = v(tail)", "echo tail_final = $&tail_final",
               "alterparam en_level=0", "reset", f"tran 5p {START_DECK_NS}n 0 5p", "set filetype=binary",
               f"write {name}.raw v(tail) v(en)"]
    output = ngspice.run(name, [deck], control, fixture=False)
    final = ngspice.printed(output, "tail_final")
    plot = rawfile.last(ngspice.folder() / f"{name}.raw", "transient")
    time = rawfile.vector(plot, "time")
    vdd = ngspice.supply_vdd()
    enable = waveform.edge_time(time, rawfile.vector(plot, "v(en)"), vdd / 2)
    tail = rawfile.vector(plot, "v(tail)")
    idle = float(np.interp(enable, time, tail))
    risen = waveform.edge_time(time, tail, idle + 0.9 * (final - idle), "rise", start=enable)
    return (risen - enable) * 1e9


# ---- Loop gain and the divider's own current
def loop_gain():
    """-Re(Y_core)/G_L at the centre code, from the tank port with the core on and with
    VB shorted to VSS, in one run as the steps bench does it."""
    name = "loop_gain"
    nodes = "v(xdut.tp) v(xdut.tn)"
    body = [tank.PROBE, ".param core_off_ohm=1e12", "RCOREOFF xdut.vb 0 {core_off_ohm}", f".save {nodes}"]
    settings = [f"alterparam band={TUNING_CODE}", "reset"]
    control = ["set filetype=binary", "set appendwrite", *settings, tank.SWEEP, f"write {name}.raw {nodes}",
               "alterparam core_off_ohm=1e-3", "reset", tank.SWEEP, f"write {name}.raw {nodes}"]
    ngspice.run(name, body, control, operating_point=[*settings, "tran 0.5p 0.5p"], appended=[f"{name}.raw"])
    plots = [vectors for title, vectors in rawfile.read(ngspice.folder() / f"{name}.raw") if title.lower().startswith("ac")]
    if len(plots) != 2:
        raise waveform.MeasureError(f"{name}.raw holds {len(plots)} sweeps; need 2")
    on, off = plots
    f0, at = resonance.resonance(on["frequency"], tank.admittance(on))
    return resonance.loop_gain_on_off(at, resonance.value_at(off["frequency"], tank.admittance(off), f0))


def divider_current_ma():
    """VDDO current that DIVEN switches off, from two operating points."""
    control = ["op", "let with_divider = -i(vddo)", "echo with_divider = $&with_divider", "alterparam diven_on=0", "reset",
               "op", "let without_divider = -i(vddo)", "echo without_divider = $&without_divider"]
    output = ngspice.run("divider_current", [], control)
    return 1e3 * (ngspice.printed(output, "with_divider") - ngspice.printed(output, "without_divider"))


# ---- Parameter file
def parameter_file(corner, values):
    width = max(len(name) for name in values) + 1
    lines = ["// -----------------------------------------------------------------------------",
             f"// vco24_params.svh   Fitted parameters of vco24_model, corner {corner}",
             "// -----------------------------------------------------------------------------",
             f"// Generated by benches/model.py, the model bench of signoff/vco24.toml, from the transistor runs at {corner}.",
             f'localparam string {"CORNER".ljust(width)} = "{corner}";']
    for name, value in values.items():
        lines.append(f"localparam real   {name.ljust(width)} = {value:.9e};")
    return "\n".join(lines) + "\n"


def run_icarus(folder, top, sources, plusargs=(), log=None):
    """Output of one Icarus run of top; its log goes to LOG.log (top's name without one)."""
    binary = folder / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", str(binary),
                       *(str(MODEL / source) for source in sources)]
    done = subprocess.run(compile_command, capture_output=True, text=True)
    if done.returncode != 0:
        raise waveform.MeasureError(f"iverilog failed on {top}: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)
    (folder / f"{log or top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise waveform.MeasureError(f"vvp failed on {top}, see {log or top}.log")
    return done.stdout


def model_results(text):
    """Model frequency at each code, trimmed code and error, from tb_model's output."""
    frequencies = {int(code): float(hz) for code, hz in re.findall(r"^freq code=(\d+) hz=(\S+)$", text, re.M)}
    if sorted(frequencies) != list(range(CODES)):
        raise waveform.MeasureError(f"tb_model printed the frequency at {len(frequencies)} codes")
    verdict = re.findall(r"^model: (PASS|FAIL.*)$", text, re.M)
    if verdict != ["PASS"]:
        raise waveform.MeasureError(f"tb_model: {verdict[-1] if verdict else 'no verdict printed'}")
    numbers = {}
    for name in ("trim_code", "trim_err_steps"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise waveform.MeasureError(f"tb_model printed {name} {len(found)} times")
        numbers[name] = float(found[0])
    return frequencies, numbers


def point_key(code, vtune, temperature):
    return int(code), round(float(vtune), 4), round(float(temperature), 2)


def point_results(text, points):
    """{(code, vtune, temperature): model frequency} at each point asked for, from tb_points' output; the
    ITRIM of each point is that of its code."""
    verdict = re.findall(r"^tb_points: (PASS.*|FAIL.*)$", text, re.M)
    if len(verdict) != 1 or not verdict[0].startswith("PASS"):
        raise waveform.MeasureError(f"tb_points: {verdict[-1] if verdict else 'no verdict printed'}")
    found = {point_key(*values[:3]): float(values[3])
             for values in re.findall(r"^point code=(\d+) itrim=\d vtune=(\S+) temp=(\S+) hz=(\S+)$", text, re.M)}
    missing = [point for point in points if point_key(*point) not in found]
    if missing:
        raise waveform.MeasureError(f"tb_points printed no frequency at {len(missing)} points, first {missing[0]}")
    return {point: found[point_key(*point)] for point in points}


def model_points(folder, points):
    """Model frequency at each (code, vtune, temperature), at the code's ITRIM, DIVEN high and VVAR settled."""
    listing = folder / "model_points.txt"
    listing.write_text("".join(f"{code} {vtune:.4f} {temperature:.2f} {tank.ITRIM_OF_CODE[code]}\n"
                               for code, vtune, temperature in points))
    output = run_icarus(folder, "tb_points", ["tb_points.sv", "vco24_model.sv"], [f"+points={listing}"])
    return point_results(output, points)


def figures():
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    coil = inductance()
    label = min(TEMPERATURES, key=lambda name: abs(TEMPERATURES[name] - corner_temperature))
    if abs(TEMPERATURES[label] - corner_temperature) > 0.01:
        raise waveform.MeasureError(f"the corner's temperature {corner_temperature} C is not one of the fit temperatures")
    folder = ngspice.folder()
    currents = {}

    # The runs that the fit needs go first and the judge's runs after them, so that the
    # trim and the two slope transients it sets can start while the judge's still run.
    with concurrent.futures.ThreadPoolExecutor(THREADS) as pool:
        def transient(code, voltage, name, temperature=None):
            rails = currents if (code, voltage, temperature) == (TUNING_CODE, CENTRE_V, None) else None
            return pool.submit(tank.transient, code, voltage, name, temperature, (), None, STOP_NS, WINDOW_NS, rails)

        fits = {name: pool.submit(ac_fit, name, temperature, coil, name == label) for name, temperature in TEMPERATURES.items()}
        anchor_runs = {code: transient(code, CENTRE_V, f"code{code}") for code in (0, TUNING_CODE, CODES - 1)}
        away_runs = {name: transient(TUNING_CODE, CENTRE_V, f"ratio_{name.lower()}", temperature)
                     for name, temperature in TEMPERATURES.items() if name != label}
        tuned = {voltage: anchor_runs[TUNING_CODE] if voltage == CENTRE_V
                 else transient(TUNING_CODE, voltage, f"tune_{voltage:.2f}") for voltage in FIT_V}
        divider_off = pool.submit(tank.resonances, [(TUNING_CODE, CENTRE_V)], "divider_off", (".param diven_on=0",))
        iq_currents = {}
        iq_run = pool.submit(iq.transient, TUNING_CODE, CENTRE_V, "iq_on", iq_currents)
        iq_resonance = pool.submit(tank.resonances, [(TUNING_CODE, CENTRE_V)], "iq_pull", (iq.IQ_ON_DECK,))
        free = pool.submit(divrange.divider_runs, [(20e9, 0.0)])
        start = pool.submit(bias_start_ns)
        gain = pool.submit(loop_gain)
        divider_ma = pool.submit(divider_current_ma)
        judged = anchor_runs | {code: transient(code, CENTRE_V, f"code{code}") for code in range(CODES) if code not in anchor_runs}
        checked = {voltage: transient(TUNING_CODE, voltage, f"check_{voltage:.2f}") for voltage in CHECK_V}
        kvco = vvar.slope()
        settle, vvar_final, vvar_start = vvar.settling(vvar.BAND_HZ / kvco)
        fits = {name: future.result() for name, future in fits.items()}
        anchors = {code: future.result() for code, future in anchor_runs.items()}
        away = {name: future.result() for name, future in away_runs.items()}
        tuning = {voltage: future.result()[0] for voltage, future in tuned.items()}
        off = divider_off.result()[0][0]
        quadrature = iq.outputs(iq_run.result()[1])
        iq_on = iq_resonance.result()[0][0]
        free_plot = free.result()[0]
        bias_ns = start.result()
        gain = gain.result()
        divider_share = divider_ma.result()

        # large-signal ratio, linear in code through codes 0 and 15
        own = fits[label]
        ratio = {code: model_fit.large_signal_ratio(anchors[code][0], small_signal_capacitance(own, code), coil)
                 for code in (0, CODES - 1)}
        ratio_centre = model_fit.ratio_line(ratio[0], ratio[CODES - 1], TUNING_CODE)

        # its change with temperature, from code 8 at each fit temperature
        centre_hz = {name: found[0] for name, found in away.items()} | {label: anchors[TUNING_CODE][0]}
        ratio_tuning = {name: model_fit.large_signal_ratio(centre_hz[name], small_signal_capacitance(fits[name], TUNING_CODE),
                                                           coil) for name in TEMPERATURES}

        # large-signal C-V at code 8; its offset is the code's capacitance, which the bank fit holds
        _, ls_swing, ls_centre, ls_peak = model_fit.swept_fit(FIT_V, [tuning[voltage] for voltage in FIT_V], ratio_centre,
                                                              coil, own["width"])

        # large-signal over AC tuning slope at 0.75 V, for the VVAR offset
        large_signal_slope = (ratio_centre * model_fit.swept_slope(ls_swing, ls_centre, own["width"], ls_peak, CENTRE_V)
                              / model_fit.tanh_slope(own["swing"], own["centre"], own["width"], CENTRE_V))

        # start-up, settling, pull and the free-running divider
        # the transients ran at the ITRIM of their codes; the model scales from ITRIM 4
        amplitude_low, amplitude_high = (anchors[code][1] / (1 + ITRIM_STEP * (tank.ITRIM_OF_CODE[code] - 4))
                                         for code in (0, CODES - 1))
        amplitude_centre = {name: found[1] for name, found in away.items()} | {label: anchors[TUNING_CODE][1]}
        grow = growth_ns(own["centre_sweep"], anchors[TUNING_CODE][1], corner_temperature)
        time, divided = divrange.output(free_plot)
        self_hz = 16 * waveform.frequency(time, divided, *(edge * 1e-9 for edge in divrange.WINDOW_NS))
        on = own["centre_sweep"][0]
        pull = ratio_centre * (on - off)
        iq_pull = ratio_centre * (iq_on - on)
        offset = -kvco * (vvar_start - vvar_final) * large_signal_slope

        values = {"VCC_V": ngspice.supply_vdd(), "L_TANK_H": coil, "T_CORNER_C": corner_temperature}
        values |= {f"T_{name}_C": temperature for name, temperature in TEMPERATURES.items()}
        for name, fit in fits.items():
            values[f"C_FIXED_{name}_F"] = fit["fixed"]
            values |= {f"C_BIT{bit}_{name}_F": weight for bit, weight in enumerate(fit["weights"])}
            values |= {f"VAR_SWING_{name}_F": fit["swing"], f"VAR_CENTRE_{name}_V": fit["centre"], f"VAR_WIDTH_{name}_V": fit["width"]}
        values |= {"VAR_LS_SWING_F": ls_swing, "VAR_LS_CENTRE_V": ls_centre, "VAR_LS_PEAK_V": ls_peak,
                   "RATIO_CODE0": ratio[0], "RATIO_CODE15": ratio[CODES - 1],
                   **{f"RATIO_CODE{TUNING_CODE}_{name}": value for name, value in ratio_tuning.items()},
                   "AMP_CODE0_V": amplitude_low, "AMP_CODE15_V": amplitude_high,
                   **{f"AMP_CODE{TUNING_CODE}_{name}_V": amplitude_centre[name] for name in TEMPERATURES},
                   "ICC_MA": currents["icc_ma"],
                   "IDDO_MA": currents["iddo_ma"], "IDDO_DIV_MA": divider_share, "ITRIM_STEP": ITRIM_STEP, "LOOP_GAIN": gain,
                   "T90_NS": bias_ns + grow, "SETTLE_US": settle * 1e6, "VVAR_OFFSET_HZ": offset, "PULL_HZ": pull,
                   "SELF_HZ": self_hz, "IQ_PHASE_ERR_DEG": quadrature["phase_err_deg"], "IQ_AMP_I_V": quadrature["amp_i_v"],
                   "IQ_AMP_Q_V": quadrature["amp_q_v"], "IQ_ICC_MA": iq_currents["icc_ma"], "IQ_IDDO_MA": iq_currents["iddo_ma"],
                   "IQ_PULL_HZ": iq_pull}
        (folder / "vco24_params.svh").write_text(parameter_file(corner, values))

        # trim on the model, then the slope transients at the trimmed code
        output = run_icarus(folder, "tb_model", SOURCES, [f"+temp={corner_temperature:g}"])
        model, trim = model_results(output)
        trimmed = int(trim["trim_code"])
        sloped = {voltage: transient(trimmed, voltage, f"slope_{voltage:.3f}") for voltage in SLOPE_V}

        # a part trimmed on the model at 27 C, held from -40 to 125 C
        if abs(corner_temperature - TRIM_TEMPERATURE) < 0.01:
            code_27c = trimmed
        else:
            output_27c = run_icarus(folder, "tb_model", SOURCES, [f"+temp={TRIM_TEMPERATURE:g}"], log="tb_model_27c")
            code_27c = int(model_results(output_27c)[1]["trim_code"])
        hold_points = [(code_27c, voltage, temperature) for temperature in HOLD_SWEEP for voltage in HOLD_RANGE_V]
        tuning_points = [(TUNING_CODE, voltage, corner_temperature) for voltage in FIT_V + CHECK_V]
        slope_points = [(trimmed, voltage, corner_temperature) for voltage in SLOPE_V]
        held_points = [(code_27c, voltage, temperature) for temperature in HELD_TEMPERATURES for voltage in HELD_GRID]
        at = model_points(folder, hold_points + tuning_points + slope_points + held_points)
        curves = run_icarus(folder, "tb_curves", ["tb_curves.sv", "vco24_model.sv"],
                            [f"+temp={corner_temperature:g}", "+itrims=" + "".join(map(str, tank.ITRIM_OF_CODE))])
        (folder / "model_curves.txt").write_text("".join(line + "\n" for line in curves.splitlines() if line.startswith("curve ")))
        held = [f"hold code={code} vtune={voltage:.2f} temp={temperature:g} hz={at[(code, voltage, temperature)]:.9e}\n"
                for code, voltage, temperature in hold_points]
        (folder / "model_hold.txt").write_text("".join(held))
        (folder / "model_held.txt").write_text("".join(
            f"held code={code} vtune={voltage:.2f} temp={temperature:g} hz={at[(code, voltage, temperature)]:.9e}\n"
            for code, voltage, temperature in held_points))

        transistors = {code: future.result() for code, future in judged.items()}
        checks = {voltage: future.result()[0] for voltage, future in checked.items()}
        slopes = {voltage: future.result()[0] for voltage, future in sloped.items()}

    # the model against the transistors
    error, code = model_fit.worst_error(model, {code: found[0] for code, found in transistors.items()})
    tuning_error, tuning_v = model_fit.worst_error({voltage: at[(TUNING_CODE, voltage, corner_temperature)] for voltage in CHECK_V},
                                                   checks)
    fit_error, fit_v = model_fit.worst_error({voltage: at[(TUNING_CODE, voltage, corner_temperature)] for voltage in FIT_V},
                                             tuning)
    slope_error, model_slope, transistor_slope = model_fit.slope_error(
        {voltage: at[(trimmed, voltage, corner_temperature)] for voltage in SLOPE_V}, slopes)
    ends_hz = {temperature: tuple(at[(code_27c, voltage, temperature)] for voltage in HOLD_RANGE_V)
               for temperature in HOLD_TEMPERATURES}
    margin, margin_temperature, margin_end = model_fit.hold_margin(ends_hz, BAND_EDGES)
    centre_hz = {temperature: at[(code_27c, CENTRE_V, temperature)] for temperature in HELD_TEMPERATURES}

    print(f"fit: AC at codes 0 to 15 (0.75 V) and at code {TUNING_CODE} (0 to 1.5 V) at -40, 27 and 125 C; "
          f"transients at codes 0 and 15 (0.75 V) and code {TUNING_CODE} ({', '.join(f'{v:g}' for v in FIT_V)} V) "
          f"at the corner's {corner_temperature:g} C, and at code {TUNING_CODE} (0.75 V) at "
          f"{' and '.join(f'{temperature:g}' for name, temperature in TEMPERATURES.items() if name != label)} C; "
          f"every run at the ITRIM of its code")
    print(f"judge: transients of {STOP_NS} ns from a kick at every code at 0.75 V, at code {TUNING_CODE} at "
          f"{' and '.join(f'{v:g}' for v in CHECK_V)} V, and at the trimmed code {trimmed} at "
          f"{' and '.join(f'{v:g}' for v in SLOPE_V)} V, frequency over {WINDOW_NS[0]} to {WINDOW_NS[1]} ns")
    print(f"hold: code {code_27c} trimmed on the model at {TRIM_TEMPERATURE:g} C, least margin at {margin_temperature:g} C "
          f"at the {margin_end} end of {HOLD_RANGE_V[0]:g} to {HOLD_RANGE_V[1]:g} V")
    errors = model_fit.weight_errors(own["weights"])
    figures_out = {"freq_err_pct": error, "freq_err_code": code, "tuning_err_pct": tuning_error, "tuning_err_v": tuning_v,
                   "slope_err_pct": 100 * slope_error, "slope_ghz_per_v": transistor_slope / 1e9,
                   "model_slope_ghz_per_v": model_slope / 1e9, "trim_err_steps": trim["trim_err_steps"],
                   "trim_code": trimmed, "model_code_27c": code_27c, "model_hold_margin_mhz": margin / 1e6,
                   "model_drift_cold_mhz": (centre_hz[-40.0] - centre_hz[27.0]) / 1e6,
                   "model_drift_hot_mhz": (centre_hz[125.0] - centre_hz[27.0]) / 1e6}
    figures_out |= {f"model_f_{'cold' if temperature < TRIM_TEMPERATURE else 'hot'}_{end}_ghz": ends_hz[temperature][index] / 1e9
                    for temperature in HOLD_TEMPERATURES for index, end in enumerate(("low", "high"))}
    figures_out |= {"fit_err_pct": fit_error, "fit_err_v": fit_v, "var_ls_swing_ff": ls_swing * 1e15,
                    "var_ls_centre_v": ls_centre, "var_ls_peak_v": ls_peak, "var_ac_swing_ff": own["swing"] * 1e15,
                    "var_ac_centre_v": own["centre"], "var_ac_width_v": own["width"], "large_signal_slope": large_signal_slope}
    figures_out |= {f"bit{bit}_err_pct": 100 * value for bit, value in enumerate(errors)}
    figures_out |= {"bank_residual_ff": own["residual"] * 1e15, "ratio_code0": ratio[0], "ratio_code15": ratio[CODES - 1],
                    **{f"ratio_code{TUNING_CODE}_{name.lower()}": value for name, value in ratio_tuning.items()},
                    "t90_estimate_ns": bias_ns + grow,
                    "bias_start_ns": bias_ns, "settle_us": settle * 1e6, "pull_mhz": pull / 1e6, "self_ghz": self_hz / 1e9,
                    "loop_gain": gain, "divider_ma": divider_share, "icc_ma": currents["icc_ma"], "iddo_ma": currents["iddo_ma"],
                    "iq_phase_err_deg": quadrature["phase_err_deg"], "iq_amp_err_db": quadrature["amp_err_db"],
                    "iq_pull_mhz": iq_pull / 1e6, "iq_iddo_ma": iq_currents["iddo_ma"]}
    figures_out |= {f"f{code}_ghz": transistors[code][0] / 1e9 for code in range(CODES)}
    figures_out |= {f"model_f{code}_ghz": model[code] / 1e9 for code in range(CODES)}
    figures_out |= {f"f_tune_{voltage:.2f}_ghz".replace(".", "p"): hz / 1e9 for voltage, hz in (tuning | checks).items()}
    return figures_out


if __name__ == "__main__":
    report.emit("model", figures)
