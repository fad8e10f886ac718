#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/model.py   Fit and judge the real-number model
# -----------------------------------------------------------------------------
"""Fits model/vco24_model.sv to the transistors at the corner, then judges it.

Fit: AC resonances at every code (0.75 V) and over VTUNE at code 8, at -40, 27
and 125 C; transients at codes 0 and 15 (0.75 V) for the large-signal ratio, and
at code 8 (0.3 and 1.2 V) for the large-signal share of the varactor's swing.
Start-up, VVAR settling, the DIVEN pull and the divider's free-running frequency
come from short runs of their own. The parameters go to vco24_params.svh in the
run folder.

Judge: a transient at every code at 0.75 V against the model's frequency there,
then the model's own bench in Icarus, with the trim task.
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

from benches import divrange, ngspice, tank, vvar  # noqa: E402
from benches.tank import CENTRE_V, CODES, GRID  # noqa: E402
from meas import model_fit, rawfile, report, resonance, waveform  # noqa: E402

TEMPERATURES = {"COLD": -40.0, "ROOM": 27.0, "HOT": 125.0}
TUNING_CODE = 8
TUNING_V = (0.3, 1.2)
STOP_NS = 1.5
WINDOW_NS = (0.5, 1.5)
THREADS = 4
AWAY_CODES = [0, 1, 2, 4, 8, 15]
AWAY_GRID = [0.2 * step for step in range(8)]
ITRIM_STEP = 0.08            # the bias block's slice, 8% of the code-4 tail current
BOLTZMANN = 1.380649e-23
START_DECK_NS = 12.0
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


def var_change(fit, voltage):
    """Fitted capacitance change of the varactor from 0.75 V to voltage."""
    def shape(volts):
        return math.tanh((volts - fit["centre"]) / fit["width"])
    return fit["swing"] * (shape(voltage) - shape(CENTRE_V))


def small_signal_capacitance(fit, code, voltage=CENTRE_V, scale=1.0):
    bank = sum(weight for bit, weight in enumerate(fit["weights"]) if code >> bit & 1)
    return fit["fixed"] + bank + scale * var_change(fit, voltage)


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


def run_icarus(folder, top, sources, plusargs=()):
    binary = folder / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", str(binary),
                       *(str(MODEL / source) for source in sources)]
    done = subprocess.run(compile_command, capture_output=True, text=True)
    if done.returncode != 0:
        raise waveform.MeasureError(f"iverilog failed on {top}: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)
    (folder / f"{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise waveform.MeasureError(f"vvp failed on {top}, see {top}.log")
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


def worst_error(model, transistors):
    """(largest |model - transistors| in % of the transistors, code where it lies)."""
    errors = {code: 100 * abs(model[code] - transistors[code]) / transistors[code] for code in transistors}
    code = max(errors, key=errors.get)
    return errors[code], code


def figures():
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    coil = inductance()
    label = min(TEMPERATURES, key=lambda name: abs(TEMPERATURES[name] - corner_temperature))
    if abs(TEMPERATURES[label] - corner_temperature) > 0.01:
        raise waveform.MeasureError(f"the corner's temperature {corner_temperature} C is not one of the fit temperatures")

    with concurrent.futures.ThreadPoolExecutor(THREADS) as pool:
        fits = {name: pool.submit(ac_fit, name, temperature, coil, name == label) for name, temperature in TEMPERATURES.items()}
        currents = {}
        judged = {code: pool.submit(tank.transient, code, CENTRE_V, f"code{code}", None, (), None, STOP_NS, WINDOW_NS,
                                    currents if code == TUNING_CODE else None) for code in range(CODES)}
        tuned = {voltage: pool.submit(tank.transient, TUNING_CODE, voltage, f"tune_{voltage:.2f}", None, (), None, STOP_NS,
                                      WINDOW_NS) for voltage in TUNING_V}
        divider_off = pool.submit(tank.resonances, [(TUNING_CODE, CENTRE_V)], "divider_off", (".param diven_on=0",))
        free = pool.submit(divrange.divider_runs, [(20e9, 0.0)])
        start = pool.submit(bias_start_ns)
        gain = pool.submit(loop_gain)
        divider_ma = pool.submit(divider_current_ma)
        kvco = vvar.slope()
        settle, vvar_final, vvar_start = vvar.settling(vvar.BAND_HZ / kvco)
        fits = {name: future.result() for name, future in fits.items()}
        transistors = {code: future.result() for code, future in judged.items()}
        tuning = {voltage: future.result()[0] for voltage, future in tuned.items()}
        off = divider_off.result()[0][0]
        free_plot = free.result()[0]
        bias_ns = start.result()
        gain = gain.result()
        divider_share = divider_ma.result()

    # large-signal ratio, linear in code through codes 0 and 15
    own = fits[label]
    ratio = {code: transistors[code][0] / model_fit.frequency(small_signal_capacitance(own, code), coil) for code in (0, CODES - 1)}
    centre_capacitance = small_signal_capacitance(own, TUNING_CODE)
    ratio_centre = model_fit.ratio_line(ratio[0], ratio[CODES - 1], TUNING_CODE)
    scales = [model_fit.large_signal_scale(tuning[voltage], centre_capacitance, var_change(own, voltage), ratio_centre, coil)
              for voltage in TUNING_V]

    # start-up, settling, pull and the free-running divider
    # the transients ran at the ITRIM of their codes; the model scales from ITRIM 4
    amplitude_low, amplitude_high = (transistors[code][1] / (1 + ITRIM_STEP * (tank.ITRIM_OF_CODE[code] - 4))
                                     for code in (0, CODES - 1))
    grow = growth_ns(own["centre_sweep"], transistors[TUNING_CODE][1], corner_temperature)
    time, divided = divrange.output(free_plot)
    self_hz = 16 * waveform.frequency(time, divided, *(edge * 1e-9 for edge in divrange.WINDOW_NS))
    on = own["centre_sweep"][0]
    pull = ratio_centre * (on - off)
    offset = -kvco * (vvar_start - vvar_final) * float(np.mean(scales))

    values = {"VCC_V": ngspice.supply_vdd(), "L_TANK_H": coil, "T_CORNER_C": corner_temperature}
    values |= {f"T_{name}_C": temperature for name, temperature in TEMPERATURES.items()}
    for name, fit in fits.items():
        values[f"C_FIXED_{name}_F"] = fit["fixed"]
        values |= {f"C_BIT{bit}_{name}_F": weight for bit, weight in enumerate(fit["weights"])}
        values |= {f"VAR_SWING_{name}_F": fit["swing"], f"VAR_CENTRE_{name}_V": fit["centre"], f"VAR_WIDTH_{name}_V": fit["width"]}
    values |= {"RATIO_CODE0": ratio[0], "RATIO_CODE15": ratio[CODES - 1], "LS_SCALE_LOW": scales[0], "LS_SCALE_HIGH": scales[1],
               "AMP_CODE0_V": amplitude_low, "AMP_CODE15_V": amplitude_high, "ICC_MA": currents["icc_ma"],
               "IDDO_MA": currents["iddo_ma"], "IDDO_DIV_MA": divider_share, "ITRIM_STEP": ITRIM_STEP, "LOOP_GAIN": gain,
               "T90_NS": bias_ns + grow, "SETTLE_US": settle * 1e6, "VVAR_OFFSET_HZ": offset, "PULL_HZ": pull,
               "SELF_HZ": self_hz}
    folder = ngspice.folder()
    (folder / "vco24_params.svh").write_text(parameter_file(corner, values))

    # judge the model against the transistors, then trim on it
    output = run_icarus(folder, "tb_model", SOURCES, [f"+temp={corner_temperature:g}"])
    model, trim = model_results(output)
    error, code = worst_error(model, {code: found[0] for code, found in transistors.items()})
    curves = run_icarus(folder, "tb_curves", ["tb_curves.sv", "vco24_model.sv"], [f"+temp={corner_temperature:g}"])
    (folder / "model_curves.txt").write_text("".join(line + "\n" for line in curves.splitlines() if line.startswith("curve ")))

    print(f"fit: AC at codes 0 to 15 (0.75 V) and at code {TUNING_CODE} (0 to 1.5 V) at -40, 27 and 125 C; "
          f"transients at codes 0 and 15 (0.75 V) and code {TUNING_CODE} (0.3 and 1.2 V) at the corner's {corner_temperature:g} C; "
          f"every run at the ITRIM of its code")
    print(f"judge: transients of {STOP_NS} ns from a kick at every code at 0.75 V, frequency over {WINDOW_NS[0]} to {WINDOW_NS[1]} ns")
    errors = model_fit.weight_errors(own["weights"])
    figures_out = {"freq_err_pct": error, "freq_err_code": code, "trim_err_steps": trim["trim_err_steps"],
                   "trim_code": trim["trim_code"]}
    figures_out |= {f"bit{bit}_err_pct": 100 * value for bit, value in enumerate(errors)}
    figures_out |= {"bank_residual_ff": own["residual"] * 1e15, "ratio_code0": ratio[0], "ratio_code15": ratio[CODES - 1],
                    "ls_scale_low": scales[0], "ls_scale_high": scales[1], "t90_estimate_ns": bias_ns + grow,
                    "bias_start_ns": bias_ns, "settle_us": settle * 1e6, "pull_mhz": pull / 1e6, "self_ghz": self_hz / 1e9,
                    "loop_gain": gain, "divider_ma": divider_share, "icc_ma": currents["icc_ma"], "iddo_ma": currents["iddo_ma"]}
    figures_out |= {f"f{code}_ghz": transistors[code][0] / 1e9 for code in range(CODES)}
    figures_out |= {f"model_f{code}_ghz": model[code] / 1e9 for code in range(CODES)}
    return figures_out


if __name__ == "__main__":
    report.emit("model", figures)
