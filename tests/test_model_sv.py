# -----------------------------------------------------------------------------
# tests/test_model_sv.py   Real-number model and band trim in Icarus
# -----------------------------------------------------------------------------
"""Compiles the model's benches with Icarus Verilog in a temporary folder and runs them:
reset and trim on the tt parameters, refusal of a dead part, the frequency formula at
every code and over VTUNE and temperature, X on BAND, VTUNE clamping, the curves and
points benches, a missing parameter file, the generated dead-part file and the planted
trim fault. Without iverilog, vvp or patch the tests fail.
"""

import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from benches.model import point_results
from benches.tank import ITRIM_OF_CODE
from meas.model_fit import lagrange, swept_tanh
from meas.waveform import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases"
TT = CASES / "params_tt"
DEAD = CASES / "params_dead"
FAULT = ROOT / "tests" / "faults" / "trim_comparison_reversed.patch"
TRIM_SOURCES = ["tb_model.sv", "vco24_model.sv", "trim_band.sv"]
TARGET_HZ = 24.125e9
CODES = 16
PARAMETER = re.compile(r"^\s*localparam\s+(real|string)\s+(\w+)\s*=\s*(.+?)\s*;")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def compile_bench(folder, params, sources, top):
    binary = folder / f"{top}.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-I", str(params), "-s", top, "-o", str(binary),
                           *(str(source) for source in sources)], capture_output=True, text=True, cwd=folder)
    return done, binary


def run_bench(folder, params, sources, top, plusargs=()):
    """The bench's output (stdout and stderr); compilation and run must succeed."""
    done, binary = compile_bench(folder, params, sources, top)
    assert done.returncode == 0, f"iverilog failed on {top}:\n{done.stdout}{done.stderr}"
    ran = subprocess.run([tool("vvp"), "-n", str(binary), *plusargs], capture_output=True, text=True, cwd=folder)
    output = ran.stdout + ran.stderr
    assert ran.returncode == 0, f"vvp failed on {top}:\n{output[-2000:]}"
    return output


def parameters(path):
    """{name: value} of a vco24_params.svh; a line that is neither comment nor localparam fails."""
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("//"):
            continue
        found = PARAMETER.match(line)
        assert found, f"{path}:{number}: unparsed line {line!r}"
        kind, name, value = found.groups()
        values[name] = value.strip('"') if kind == "string" else float(value)
    return values


def one(pattern, text):
    found = re.findall(pattern, text, re.M)
    assert len(found) == 1, f"{pattern!r} printed {len(found)} times"
    return found[0]


def trim_results(text):
    """(frequency table, trim_code text, trim_err_steps, verdict) from tb_model's output."""
    table = {int(code): float(hz) for code, hz in re.findall(r"^freq code=(\d+) hz=(\S+)$", text, re.M)}
    assert sorted(table) == list(range(CODES)), f"tb_model printed the frequency at {len(table)} codes"
    return (table, one(r"^trim_code = (\S+)$", text), float(one(r"^trim_err_steps = (\S+)$", text)),
            one(r"^model: (PASS.*|FAIL.*)$", text))


def formula_hz(values, code):
    """Tank frequency at 0.75 V and T_ROOM_C: ratio(code) / (2 pi sqrt(L C)), dCvar zero there."""
    capacitance = values["C_FIXED_ROOM_F"] + sum(values[f"C_BIT{bit}_ROOM_F"] for bit in range(4) if code >> bit & 1)
    ratio = values["RATIO_CODE0"] + (values["RATIO_CODE15"] - values["RATIO_CODE0"]) * code / 15
    return ratio / (2 * math.pi * math.sqrt(values["L_TANK_H"] * capacitance))


def at_temperature(values, name, t):
    return lagrange([(values[f"T_{label}_C"], values[name.format(label)]) for label in ("COLD", "ROOM", "HOT")], t)


def amplitude(values, code, trim, temperature):
    """Swing at code and ITRIM: quadratic in code through codes 0, 8 and 15, scaled by ITRIM and by code 8's
    swing over temperature."""
    corner = values["T_CORNER_C"]
    middle = at_temperature(values, "AMP_CODE8_{}_V", corner)
    in_code = lagrange([(0, values["AMP_CODE0_V"]), (8, middle), (15, values["AMP_CODE15_V"])], code)
    return in_code * (1 + values["ITRIM_STEP"] * (trim - 4)) * at_temperature(values, "AMP_CODE8_{}_V", temperature) / middle


def model_hz(values, code, vtune, temperature, trim=None):
    """The model's settled frequency with DIVEN high, from its equations and a parameter file; ITRIM is
    that of the code unless given."""
    def at(name, t):
        return at_temperature(values, name, t)

    trim = ITRIM_OF_CODE[code] if trim is None else trim
    corner = values["T_CORNER_C"]
    capacitance = at("C_FIXED_{}_F", temperature) + sum(at(f"C_BIT{bit}_{{}}_F", temperature) for bit in range(4) if code >> bit & 1)
    swing = values["VAR_LS_SWING_F"] * at("VAR_SWING_{}_F", temperature) / at("VAR_SWING_{}_F", corner)
    centre = values["VAR_LS_CENTRE_V"] + at("VAR_CENTRE_{}_V", temperature) - at("VAR_CENTRE_{}_V", corner)
    width = at("VAR_WIDTH_{}_V", temperature)
    peak = values["VAR_LS_PEAK_V"] * amplitude(values, code, trim, temperature) / amplitude(values, 8, 4, corner)
    capacitance += swing * (swept_tanh(vtune, centre, width, peak) - swept_tanh(0.75, centre, width, peak))
    ratio = values["RATIO_CODE0"] + (values["RATIO_CODE15"] - values["RATIO_CODE0"]) * code / 15
    ratio *= at("RATIO_CODE8_{}", temperature) / at("RATIO_CODE8_{}", corner)
    return ratio / (2 * math.pi * math.sqrt(values["L_TANK_H"] * capacitance))


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("tt"), TT, [MODEL / name for name in TRIM_SOURCES], "tb_model")


# ---- (a) reset and trim on the tt parameters
def test_reset_and_trim_tt(tt_run):
    table, code, error_steps, verdict = trim_results(tt_run)
    assert verdict == "PASS", verdict
    assert 0 <= int(code) < CODES
    assert error_steps <= 0.5
    # the bench's figure, again from its table
    code = int(code)
    sides = [abs(table[code] - table[other]) for other in (code - 1, code + 1) if 0 <= other < CODES]
    assert error_steps == pytest.approx(abs(table[code] - TARGET_HZ) / (sum(sides) / len(sides)), abs=2e-6)


# ---- (b) a tank that does not start is refused
def test_dead_part_refused(tmp_path):
    output = run_bench(tmp_path, DEAD, [MODEL / name for name in TRIM_SOURCES], "tb_model", ["+dead_part_expected"])
    assert one(r"^model: (PASS.*|FAIL.*)$", output) == "PASS dead part refused"
    assert one(r"^trim_code = (\S+)$", output) == "x"
    assert "part refused" in output


# ---- (c) known answer: the formula from the same parameter file
def test_frequency_formula_tt(tt_run):
    values = parameters(TT / "vco24_params.svh")
    table = trim_results(tt_run)[0]
    for code in (0, CODES - 1):
        assert table[code] == pytest.approx(formula_hz(values, code), rel=1e-6), f"code {code}"
    for code in range(CODES):
        assert table[code] == pytest.approx(formula_hz(values, code), rel=1e-6), f"code {code}"


XBAND_BENCH = """
`timescale 1ps/1fs
module tb_xband;
    `include "vco24_params.svh"
    logic       en = 1'b0, diven = 1'b1, iqen = 1'b0;
    logic [3:0] band = 4'd7;
    logic [2:0] itrim = 3'd4;
    real        vtune = 0.75, temperature = T_ROOM_C, freq_hz, amp_v, icc_ma, iddo_ma, iq_amp_i_v, iq_amp_q_v, iq_lag_deg;
    logic       divp, divn;
    vco24_model dut (.en(en), .diven(diven), .iqen(iqen), .band(band), .itrim(itrim), .vtune(vtune),
                     .temperature(temperature), .freq_hz(freq_hz), .amp_v(amp_v), .icc_ma(icc_ma),
                     .iddo_ma(iddo_ma), .iq_amp_i_v(iq_amp_i_v), .iq_amp_q_v(iq_amp_q_v),
                     .iq_lag_deg(iq_lag_deg), .divp(divp), .divn(divn));
    task show(input string label);
        $display("%s: divp=%b divn=%b freq_hz=%g amp_v=%g icc_ma=%g iddo_ma=%g",
                 label, divp, divn, freq_hz, amp_v, icc_ma, iddo_ma);
    endtask
    initial begin
        #1000 en = 1'b1;
        #(T90_NS * 1.0e3 + 1000.0) show("before");
        band = 4'b01x1;
        #1 show("xband");
        #500000 band = 4'b0z11;
        #500000 show("still");
        band = 4'b0111;
        #1 show("after");
        diven = 1'b0;                    // DIVP off while the VVAR offset settles
        #(dut.settle_wait_us() * 1.0e6);
        vtune = 1.5;
        #1 $display("top: freq_hz=%.12e", freq_hz);
        vtune = 1.8;
        #1000 vtune = 1.9;
        #1000 $display("high: freq_hz=%.12e", freq_hz);
        vtune = 0.75;
        #1000 vtune = -0.2;
        #1000 $finish;
    end
endmodule
"""


def xband_output(tmp_path):
    bench = tmp_path / "tb_xband.sv"
    bench.write_text(XBAND_BENCH)
    return run_bench(tmp_path, TT, [bench, MODEL / "vco24_model.sv"], "tb_xband")


# ---- (d) X on BAND gives X on DIVP and NaN on the real outputs, with one warning
def test_x_on_band(tmp_path):
    output = xband_output(tmp_path)
    before = one(r"^before: (.*)$", output).split()
    assert before[:2] in (["divp=0", "divn=1"], ["divp=1", "divn=0"]) and float(before[2].split("=")[1]) > 0
    for label in ("xband", "still"):
        line = one(rf"^{label}: (.*)$", output)
        assert line.split()[:2] == ["divp=x", "divn=x"], line
        assert all(word.split("=")[1].lower() in ("nan", "-nan") for word in line.split()[2:]), line
    after = one(r"^after: (.*)$", output)
    assert after.split()[0] in ("divp=0", "divp=1") and float(after.split()[2].split("=")[1]) > 0
    assert len(re.findall(r"^WARNING: .*BAND is 01x1", output, re.M)) == 1
    assert len(re.findall(r"^WARNING: .*BAND is", output, re.M)) == 1, "one warning for one excursion"


# ---- VTUNE beyond the rails is clamped, with one warning for each excursion
def test_vtune_clamped(tmp_path):
    output = xband_output(tmp_path)
    # settled, so that only the clamp can make 1.9 V give the frequency of 1.5 V
    top, high = (float(one(rf"^{label}: freq_hz=(\S+)$", output)) for label in ("top", "high"))
    assert high == pytest.approx(top, rel=1e-7)
    warnings = re.findall(r"^WARNING: .*VTUNE (\S+) V lies outside", output, re.M)
    assert warnings == ["1.800", "-0.200"]



IQEN_BENCH = """
`timescale 1ps/1fs
module tb_iqen;
    `include "vco24_params.svh"
    logic       en = 1'b0, diven = 1'b1, iqen = 1'b1;
    logic [3:0] band = 4'd8;
    logic [2:0] itrim = 3'd4;
    real        vtune = 0.75, temperature = T_ROOM_C, freq_hz, amp_v, icc_ma, iddo_ma, iq_amp_i_v, iq_amp_q_v, iq_lag_deg;
    logic       divp, divn;
    vco24_model dut (.en(en), .diven(diven), .iqen(iqen), .band(band), .itrim(itrim), .vtune(vtune),
                     .temperature(temperature), .freq_hz(freq_hz), .amp_v(amp_v), .icc_ma(icc_ma),
                     .iddo_ma(iddo_ma), .iq_amp_i_v(iq_amp_i_v), .iq_amp_q_v(iq_amp_q_v),
                     .iq_lag_deg(iq_lag_deg), .divp(divp), .divn(divn));
    task show(input string label);
        $display("%s: divp=%b freq_hz=%.12e icc_ma=%g iddo_ma=%g iq_amp_i_v=%g iq_amp_q_v=%g iq_lag_deg=%g",
                 label, divp, freq_hz, icc_ma, iddo_ma, iq_amp_i_v, iq_amp_q_v, iq_lag_deg);
    endtask
    initial begin
        #1000 show("held");
        en = 1'b1;
        #(dut.settle_wait_us() * 1.0e6) show("on");
        iqen = 1'bx;
        #1 show("xiqen");
        iqen = 1'b0;
        #1 show("off");
        $finish;
    end
endmodule
"""


def words(line):
    return {word.split("=")[0]: word.split("=")[1] for word in line.split()}


# ---- IQEN: held by EN, the fitted I/Q outputs when high, unknown outputs on X
def test_iqen(tmp_path):
    bench = tmp_path / "tb_iqen.sv"
    bench.write_text(IQEN_BENCH)
    output = run_bench(tmp_path, TT, [bench, MODEL / "vco24_model.sv"], "tb_iqen")
    values = parameters(TT / "vco24_params.svh")
    held = words(one(r"^held: (.*)$", output))
    assert all(float(held[name]) == 0.0 for name in held if name != "divp") and held["divp"] == "0"
    on, off = words(one(r"^on: (.*)$", output)), words(one(r"^off: (.*)$", output))
    assert float(on["iq_amp_i_v"]) == pytest.approx(values["IQ_AMP_I_V"], rel=1e-5)
    assert float(on["iq_amp_q_v"]) == pytest.approx(values["IQ_AMP_Q_V"], rel=1e-5)
    assert float(on["iq_lag_deg"]) == pytest.approx(90.0 + values["IQ_PHASE_ERR_DEG"], rel=1e-5)
    assert float(on["iddo_ma"]) == pytest.approx(values["IQ_IDDO_MA"], rel=1e-5)
    assert float(off["iddo_ma"]) == pytest.approx(values["IDDO_MA"], rel=1e-5)
    assert float(on["freq_hz"]) - float(off["freq_hz"]) == pytest.approx(values["IQ_PULL_HZ"], rel=1e-3, abs=1.0)
    assert all(float(off[name]) == 0.0 for name in ("iq_amp_i_v", "iq_amp_q_v", "iq_lag_deg"))
    unknown = words(one(r"^xiqen: (.*)$", output))
    assert unknown.pop("divp") == "x"
    assert all(value.lower() in ("nan", "-nan") for value in unknown.values()), unknown
    assert len(re.findall(r"^WARNING: .*IQEN is x", output, re.M)) == 1


# ---- the curves bench
def test_curves_tt(tmp_path):
    table = "+itrims=" + "".join(map(str, ITRIM_OF_CODE))
    output = run_bench(tmp_path, TT, [MODEL / "tb_curves.sv", MODEL / "vco24_model.sv"], "tb_curves", ["+temp=27", table])
    assert one(r"^tb_curves: (PASS.*|FAIL.*)$", output) == "PASS 496 points"
    points = re.findall(r"^curve code=(\d+) vtune=(\S+) hz=(\S+)$", output, re.M)
    assert len(points) == CODES * 31
    curves = {}
    for code, vtune, hz in points:
        curves.setdefault(int(code), {})[round(float(vtune), 2)] = float(hz)
    values = parameters(TT / "vco24_params.svh")
    for code, curve in curves.items():
        assert sorted(curve) == [round(0.05 * step, 2) for step in range(31)]
        assert curve[1.5] > curve[0.75] > curve[0.0], f"code {code} does not rise with VTUNE"
        assert curve[0.75] == pytest.approx(formula_hz(values, code), rel=1e-6)
        for vtune in (0.3, 0.7, 1.2):
            assert curve[vtune] == pytest.approx(model_hz(values, code, vtune, 27.0), rel=1e-7), f"code {code}, {vtune} V"


def test_curves_need_the_itrim_table(tmp_path):
    sources = [MODEL / "tb_curves.sv", MODEL / "vco24_model.sv"]
    for plusargs in (["+temp=27"], ["+temp=27", "+itrims=112233344444444"], ["+temp=27", "+itrims=11223334444444x4"]):
        output = run_bench(tmp_path, TT, sources, "tb_curves", plusargs)
        assert one(r"^tb_curves: (PASS.*|FAIL.*)$", output).startswith("FAIL"), plusargs
        assert not re.findall(r"^curve ", output, re.M)


# ---- the points bench against the model's equations
POINTS = [(8, 0.75, 27.0), (8, 0.45, 27.0), (8, 0.9, 27.0), (6, 0.725, 27.0), (6, 0.775, 27.0),
          (6, 0.3, -40.0), (6, 1.2, -40.0), (6, 0.3, 125.0), (6, 1.2, 125.0), (11, 1.0, 60.0), (6, 0.75, -40.0),
          (6, 0.75, 125.0)]


def point_lines(points):
    return "".join(f"{code} {vtune} {temperature} {ITRIM_OF_CODE[code]}\n" for code, vtune, temperature in points)


def points_output(tmp_path, lines):
    listing = tmp_path / "points.txt"
    listing.write_text(lines)
    return run_bench(tmp_path, TT, [MODEL / "tb_points.sv", MODEL / "vco24_model.sv"], "tb_points", [f"+points={listing}"])


def test_points_tt(tmp_path):
    output = points_output(tmp_path, point_lines(POINTS))
    found = point_results(output, POINTS)
    values = parameters(TT / "vco24_params.svh")
    for point in POINTS:
        assert found[point] == pytest.approx(model_hz(values, *point), rel=1e-7), f"at {point}"
    assert found[(8, 0.75, 27.0)] == pytest.approx(formula_hz(values, 8), rel=1e-7)
    # at -40 and 125 C the ratio's line scales by the code-8 ratio there over that at 27 C
    for temperature, label in ((-40.0, "COLD"), (125.0, "HOT")):
        capacitance = values[f"C_FIXED_{label}_F"] + values[f"C_BIT1_{label}_F"] + values[f"C_BIT2_{label}_F"]
        line = values["RATIO_CODE0"] + (values["RATIO_CODE15"] - values["RATIO_CODE0"]) * 6 / 15
        scale = values[f"RATIO_CODE8_{label}"] / values["RATIO_CODE8_ROOM"]
        expected = line * scale / (2 * math.pi * math.sqrt(values["L_TANK_H"] * capacitance))
        assert found[(6, 0.75, temperature)] == pytest.approx(expected, rel=1e-7), f"at {temperature} C"
    # the frequency rises with VTUNE at every temperature
    assert found[(8, 0.9, 27.0)] > found[(8, 0.45, 27.0)]
    assert found[(6, 1.2, -40.0)] > found[(6, 0.3, -40.0)] and found[(6, 1.2, 125.0)] > found[(6, 0.3, 125.0)]
    with pytest.raises(MeasureError, match="no frequency at 1 points"):
        point_results(output, POINTS + [(7, 0.75, 27.0)])


def test_points_slope_follows_the_swing(tmp_path):
    # code 3 at its own ITRIM 2 and at ITRIM 4, where the swing is larger and spreads the varactor's step
    voltages = (0.725, 0.75, 0.775)
    output = points_output(tmp_path, "".join(f"3 {vtune} 27 {trim}\n" for trim in (2, 4) for vtune in voltages))
    assert one(r"^tb_points: (PASS.*|FAIL.*)$", output) == "PASS 6 points"
    found = [float(hz) for hz in re.findall(r"^point code=3 itrim=\d vtune=\S+ temp=\S+ hz=(\S+)$", output, re.M)]
    values = parameters(TT / "vco24_params.svh")
    expected = [model_hz(values, 3, vtune, 27.0, trim) for trim in (2, 4) for vtune in voltages]
    assert found == pytest.approx(expected, rel=1e-7)
    own, wider = (found[2] - found[0]) / 0.05, (found[5] - found[3]) / 0.05
    assert 0 < wider < own
    # at 0.75 V the bank alone sets the frequency, whatever the swing
    assert found[1] == pytest.approx(formula_hz(values, 3), rel=1e-7)
    assert found[4] == pytest.approx(formula_hz(values, 3), rel=1e-7)


def test_points_garbled_fail(tmp_path):
    output = points_output(tmp_path, "8 0.45 27 4\n8 abc\n")
    assert one(r"^tb_points: (PASS.*|FAIL.*)$", output).startswith("FAIL line 2 of")
    with pytest.raises(MeasureError, match="tb_points: FAIL"):
        point_results(output, [(8, 0.45, 27.0)])
    output = run_bench(tmp_path, TT, [MODEL / "tb_points.sv", MODEL / "vco24_model.sv"], "tb_points", ["+points=missing.txt"])
    assert one(r"^tb_points: (PASS.*|FAIL.*)$", output).startswith("FAIL cannot open")
    assert one(r"^tb_points: (PASS.*|FAIL.*)$", points_output(tmp_path, "")).startswith("FAIL no points")
    # a line without its ITRIM
    assert one(r"^tb_points: (PASS.*|FAIL.*)$", points_output(tmp_path, "8 0.45 27\n")).startswith("FAIL line 1 of")


# ---- (e) no parameter file, no model
def test_missing_parameter_file_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    done, binary = compile_bench(tmp_path, empty, [MODEL / name for name in TRIM_SOURCES], "tb_model")
    assert done.returncode != 0
    assert "vco24_params.svh" in done.stdout + done.stderr


# ---- the committed dead-part file is what its generator writes
def test_dead_file_is_generated(tmp_path):
    written = tmp_path / "vco24_params.svh"
    subprocess.run([sys.executable, str(CASES / "dead_params.py"),
                    str(TT / "vco24_params.svh"), str(written)], check=True)
    text = written.read_text().replace(str(written.resolve()), "tests/cases/params_dead/vco24_params.svh")
    assert text == (DEAD / "vco24_params.svh").read_text(), "run tests/cases/dead_params.py again"
    assert parameters(DEAD / "vco24_params.svh")["LOOP_GAIN"] == 0.6


# ---- the planted fault: a search that keeps bits below the target must fail the bench
def test_reversed_comparison_is_caught(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(MODEL, copy / "model")
    done = subprocess.run([tool("patch"), "-p1", "-i", str(FAULT)], capture_output=True, text=True, cwd=copy)
    assert done.returncode == 0, done.stdout + done.stderr
    output = run_bench(tmp_path, TT, [copy / "model" / name for name in TRIM_SOURCES], "tb_model")
    assert one(r"^model: (PASS.*|FAIL.*)$", output).startswith("FAIL")


def sv_itrim_table():
    """ITRIM of each band code from the case statement of itrim_of() in trim_band.sv."""
    text = (MODEL / "trim_band.sv").read_text()
    body = re.search(r"function automatic logic \[2:0\] itrim_of.*?case \(code\)(.*?)endcase", text, re.S)
    assert body, "trim_band.sv has no itrim_of() case statement"
    table, default = {}, None
    for line in body.group(1).strip().splitlines():
        found = re.fullmatch(r"\s*(default|(?:4'd\d+,\s*)*4'd\d+):\s*itrim_of = 3'd(\d);\s*", line)
        assert found, f"unparsed line of itrim_of(): {line!r}"
        if found.group(1) == "default":
            default = int(found.group(2))
        else:
            table |= {int(code): int(found.group(2)) for code in re.findall(r"4'd(\d+)", found.group(1))}
    assert default is not None, "itrim_of() has no default"
    return [table.get(code, default) for code in range(CODES)]


def test_itrim_table_matches_benches():
    sys.path.insert(0, str(ROOT))
    from benches.tank import ITRIM_OF_CODE
    assert sv_itrim_table() == list(ITRIM_OF_CODE)
    # the table falls towards the low codes and is 4 at the centre code, where the
    # loop-gain row and every code-8 bench run
    assert list(ITRIM_OF_CODE) == sorted(ITRIM_OF_CODE) and ITRIM_OF_CODE[8] == 4


def test_trim_sets_itrim_of_landed_code(tt_run):
    landed = re.search(r"^trim_code = (\d+)$", tt_run, re.M)
    final = re.search(r"^trim_itrim = (\d+)$", tt_run, re.M)
    assert landed and final, "tb_model printed no trim_code or trim_itrim"
    assert int(final.group(1)) == sv_itrim_table()[int(landed.group(1))]
