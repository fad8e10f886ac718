# -----------------------------------------------------------------------------
# tests/test_datasheet.py   Readers and worst figures of the datasheet
# -----------------------------------------------------------------------------
import pathlib

import pytest

from doc import datasheet
from doc.datasheet import DatasheetError, Row

CASES = pathlib.Path(__file__).parent / "cases" / "datasheet"

STARTUP = Row.from_spec({"name": "startup", "figure": "osc.t90_ns", "unit": "ns", "max": 20}, "specification")
OUTPUT_POWER = Row.from_spec({"name": "output_power", "figure": "out.pout_dbm", "unit": "dBm", "min": -6},
                             "specification")
LOOP_GAIN = Row.from_spec({"name": "loop_gain", "figure": "steps.loop_gain", "min": 2, "max": 5}, "project")
BAND_STEP = Row.from_spec({"name": "band_step_min", "figure": "steps.ratio_min", "min": 0.5, "samples": 30},
                          "specification")


def copy_with(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def values_in(order, tmp_path):
    if order == "as written":
        return CASES / "values.csv"
    lines = (CASES / "values.csv").read_text().splitlines()
    return copy_with(tmp_path, "values.csv", [lines[0], *reversed(lines[1:])])


# ---- Worst figures
@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_of_each_kind_of_row(order, tmp_path):
    values = datasheet.read_values(values_in(order, tmp_path))
    picks = {row.name: datasheet.worst(row, values[row.name]) for row in (STARTUP, OUTPUT_POWER, LOOP_GAIN)}
    assert (picks["startup"].corner, picks["startup"].value) == ("ss_hot", 11.9025)
    assert (picks["output_power"].corner, picks["output_power"].value) == ("ss_hot", -4.45004)
    # 2.06 lies 0.06 inside the lower limit, 4.86 lies 0.14 inside the upper one
    assert (picks["loop_gain"].corner, picks["loop_gain"].value) == ("ss_hot", 2.05993)
    sample = datasheet.worst(BAND_STEP, values["band_step_min"])
    assert (sample.corner, sample.sample, sample.value) == ("tt", 22, 0.846575)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_table_cells(order, tmp_path):
    values = datasheet.read_values(values_in(order, tmp_path))
    run = tmp_path / "run"
    for corner, ratio in zip(datasheet.CORNERS, (0.852019, 0.848786, 0.844672, 0.859593)):
        copy_with(run / "spec" / "steps" / corner, "command.log", [f"ratio_min = {ratio}", "loop_gain = 3"])
    table = dict(datasheet.characteristics([STARTUP, BAND_STEP, OUTPUT_POWER, LOOP_GAIN], values, run))
    assert [table[STARTUP][corner] for corner in datasheet.CORNERS] == ["9.61", "11.90", "11.71", "7.97"]
    assert table[STARTUP]["mismatch"] == "n/a"
    assert table[BAND_STEP]["ss_cold"] == "0.845"
    assert table[BAND_STEP]["mismatch"] == "0.847 (tt, 3 samples)"


def test_table_refuses_a_row_that_the_configuration_lacks():
    values = datasheet.read_values(CASES / "values.csv")
    with pytest.raises(DatasheetError, match="loop_gain"):
        datasheet.characteristics([STARTUP, BAND_STEP, OUTPUT_POWER], values, CASES)


def test_sampled_row_without_its_bench_log_fails(tmp_path):
    values = datasheet.read_values(CASES / "values.csv")
    with pytest.raises(DatasheetError, match="command.log"):
        datasheet.characteristics([STARTUP, BAND_STEP, OUTPUT_POWER, LOOP_GAIN], values, tmp_path)


def test_number_format():
    function = Row.from_spec({"name": "function", "figure": "osc.div_ratio", "min": 15.98, "max": 16.02}, "x")
    spare = Row.from_spec({"name": "spare_codes", "figure": "tune.spare_codes", "min": 2}, "x")
    pull = Row.from_spec({"name": "divider_pull", "figure": "vvar.pull_steps", "max": 0.2}, "x")
    assert datasheet.show(function, 15.9995) == "15.9995"
    assert datasheet.show(spare, 3.0) == "3"
    assert datasheet.show(pull, 0.000976848) == "0.00098"
    assert datasheet.show(OUTPUT_POWER, -4.45004) == "-4.45"


def test_rows_of_the_project_and_their_sources():
    rows, vdd = datasheet.read_rows()
    names = [row.name for row in rows]
    assert names.index("trim_landing") < names.index("tuning_below_centre")
    sources = {row.name: row.source for row in rows}
    assert sources["model_frequency"] == sources["trim_landing"] == "model"
    assert sources["startup"] == datasheet.TRANSISTORS
    assert vdd["ss_hot"] == 1.425


# ---- Garbled or missing values
@pytest.mark.parametrize("line", ["startup,tt,fast,ns,schematic", "startup,tt,nan,ns,schematic",
                                  "startup,typical,9.6,ns,schematic", "startup,tt,9.6,ns", ",tt,9.6,ns,schematic"])
def test_garbled_value_line_fails(line, tmp_path):
    path = copy_with(tmp_path, "values.csv", ["row,where,value,unit,netlist", line])
    with pytest.raises(DatasheetError, match="values.csv:2"):
        datasheet.read_values(path)


def test_missing_or_headless_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="values.csv: no such file"):
        datasheet.read_values(tmp_path / "values.csv")
    path = copy_with(tmp_path, "values.csv", ["startup,tt,9.6,ns,schematic"])
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)


# ---- Model curves
def test_curves_known_answer():
    curves = datasheet.read_curves(CASES / "model_curves.txt")
    assert sorted(curves) == [0, 7, 15]
    assert curves[0] == [(0.3, 2.4452e10), (0.75, 2.4734e10), (1.2, 2.4981e10)]
    assert curves[15][0] == (0.3, 2.1588e10)


@pytest.mark.parametrize("line", ["curve code=3 vtune=0.75", "curve code=16 vtune=0.75 hz=2.4e10",
                                  "curve code=3 vtune=0.75 hz=nan", "curve code=3 vtune=0.75 hz=-2.4e10",
                                  "code=3 vtune=0.75 hz=2.4e10"])
def test_garbled_curve_line_fails(line, tmp_path):
    path = copy_with(tmp_path, "model_curves.txt", ["curve code=2 vtune=0.75 hz=2.42e10", line])
    with pytest.raises(DatasheetError, match="model_curves.txt:2"):
        datasheet.read_curves(path)


def test_missing_or_short_curves_fail(tmp_path):
    with pytest.raises(DatasheetError, match="spec/model/tt/model_curves.txt: no such file"):
        datasheet.tuning_curves(tmp_path)

    # tt needs every code, so the case file with three codes must be refused
    for corner in datasheet.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_curves.txt").write_text((CASES / "model_curves.txt").read_text())
    with pytest.raises(DatasheetError, match=r"tt/model_curves.txt: .* code 1, 2, 3, 4, 5, 6, 8"):
        datasheet.tuning_curves(tmp_path)


# ---- Model curves of the trimmed code over temperature
def test_held_curves_known_answer():
    code, curves = datasheet.read_held(CASES / "model_held.txt")
    assert code == 7
    assert sorted(curves) == [-40.0, 27.0, 125.0]
    assert curves[27.0] == [(0.3, 2.378e10), (0.75, 2.4125e10), (1.2, 2.447e10)]
    assert curves[-40.0] == [(0.3, 2.3766e10), (1.2, 2.4457e10)]
    assert curves[125.0][-1] == (1.2, 2.4488e10)


@pytest.mark.parametrize("line", ["held code=7 vtune=0.75 temp=27", "held code=7 vtune=0.75 temp=hot hz=2.4e10",
                                  "held code=7 vtune=0.75 temp=27 hz=-2.4e10", "curve code=7 vtune=0.75 hz=2.4e10"])
def test_garbled_held_line_fails(line, tmp_path):
    path = copy_with(tmp_path, "model_held.txt", ["held code=7 vtune=0.3 temp=27 hz=2.4e10", line])
    with pytest.raises(DatasheetError, match="model_held.txt:2"):
        datasheet.read_held(path)


def test_held_curves_of_two_codes_or_a_missing_temperature_fail(tmp_path):
    lines = (CASES / "model_held.txt").read_text().splitlines()
    with pytest.raises(DatasheetError, match="2 codes"):
        datasheet.read_held(copy_with(tmp_path, "two.txt", lines + ["held code=8 vtune=0.75 temp=27 hz=2.4e10"]))
    without_hot = [line for line in lines if "temp=125" not in line]
    with pytest.raises(DatasheetError, match="-40, 27 and 125 C"):
        datasheet.read_held(copy_with(tmp_path, "cold.txt", without_hot))
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_held(tmp_path / "absent.txt")


# ---- Phase-noise terms
def test_noise_terms_known_answer():
    terms = datasheet.noise_terms(CASES / "pnoise_command.log")
    assert terms == {"leeson_dbc": -100.365, "fm_dbc": -103.278, "tail_dbc": -102.135, "pn_dbc": -96.9872}


def test_noise_terms_that_do_not_sum_fail(tmp_path):
    lines = (CASES / "pnoise_command.log").read_text().splitlines()
    doubled = [line.replace("-102.135", "-99.125") for line in lines]
    with pytest.raises(DatasheetError, match="sum"):
        datasheet.noise_terms(copy_with(tmp_path, "command.log", doubled))
    without_tail = [line for line in lines if not line.startswith("tail_dbc")]
    with pytest.raises(DatasheetError, match="tail_dbc"):
        datasheet.noise_terms(copy_with(tmp_path, "command.log", without_tail))
    garbled = [*lines, "fm_dbc = low"]
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.noise_terms(copy_with(tmp_path, "command.log", garbled))
