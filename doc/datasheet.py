#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# doc/datasheet.py   Datasheet plots and characteristics from a sign-off run
# -----------------------------------------------------------------------------
import argparse
import csv
import dataclasses
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import rawfile, waveform  # noqa: E402

CONFIG = ROOT / "signoff" / "vco24.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MODEL_ROWS = ("model_frequency", "trim_landing")
TRANSISTORS = "extracted core, varactor and array; schematic elsewhere"
BAND_GHZ = (24.00, 24.25)
CODES = range(16)
BAND_ENDS = (0, 15)
STARTUP_NS = (0.0, 16.0)
TERMS = (("leeson_dbc", "Leeson"), ("fm_dbc", "FM"), ("tail_dbc", "Tail"), ("pn_dbc", "Sum"))
SUM_TOLERANCE_DB = 0.02
SIZE_IN, DPI = (6.4, 4.0), 100

OUTPUTS = {
    "table": "datasheet_characteristics.rst",
    "startup": "datasheet_startup.png",
    "phase_noise": "datasheet_phase_noise.png",
    "tuning": "datasheet_tuning.png",
    "temperature": "datasheet_temperature.png",
}
HOLD_TEMPERATURES = (-40.0, 27.0, 125.0)


class DatasheetError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Rows and limits
# -----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    corners: tuple
    samples: int | None
    stretch: bool
    origin: str

    @classmethod
    def from_spec(cls, spec, origin):
        name = spec.get("name", "?")
        if "figure" not in spec or ("min" not in spec and "max" not in spec):
            raise DatasheetError(f"row {name} has no figure or no limit")
        corners = tuple(spec.get("corners", CORNERS))
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown:
            raise DatasheetError(f"row {name} names unknown corners {', '.join(unknown)}")
        return cls(name, spec["figure"], spec.get("unit", ""), spec.get("min"), spec.get("max"), corners,
                   spec.get("samples"), bool(spec.get("stretch", False)), origin)

    @property
    def limits(self):
        return [limit for limit in (self.low, self.high) if limit is not None]

    @property
    def source(self):
        return "model" if self.name in MODEL_ROWS or self.figure.startswith("model.") else TRANSISTORS


def read_toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_rows(config=CONFIG):
    """Rows of the specification, then the project's own, and each corner's VCC."""
    project = read_toml(config)
    if "include" not in project:
        raise DatasheetError(f"{config}: no include of the specification's limits")
    limits = read_toml(ROOT / project["include"])
    rows = [Row.from_spec(spec, "specification") for spec in limits.get("spec", [])]
    rows += [Row.from_spec(spec, "project") for spec in project.get("spec", [])]
    vdd = {corner["name"]: corner["vdd"] for corner in limits.get("corner", [])}
    missing = [corner for corner in CORNERS if corner not in vdd]
    if not rows or missing:
        raise DatasheetError(f"{config}: no rows, or no corner {', '.join(missing)}")
    return rows, vdd


# -----------------------------------------------------------------------------
# Run folder readers
# -----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Value:
    corner: str
    sample: int | None
    value: float


VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*)(?: sample (?P<sample>\d+))?$")
FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*) = (?P<value>\S+)$")
CURVE_LINE = re.compile(r"^curve code=(?P<code>\d+) vtune=(?P<vtune>\S+) hz=(?P<hz>\S+)$")
HELD_LINE = re.compile(r"^held code=(?P<code>\d+) vtune=(?P<vtune>\S+) temp=(?P<temp>\S+) hz=(?P<hz>\S+)$")


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_values(path):
    """{row: [Value]} from signoff's values.csv."""
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for line, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{line}"
        if len(fields) != len(VALUES_HEADER) or not fields[0]:
            raise DatasheetError(f"{where}: unreadable line {','.join(fields)!r}")
        name, place = fields[0], WHERE.match(fields[1])
        if not place or place["corner"] not in CORNERS:
            raise DatasheetError(f"{where}: unknown place {fields[1]!r}")
        sample = int(place["sample"]) if place["sample"] else None
        values.setdefault(name, []).append(Value(place["corner"], sample, number(fields[2], where)))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_figures(path):
    """{name: value} from the 'name = value' lines that a bench printed."""
    figures = {}
    for line, text in enumerate(read_text(path).splitlines(), start=1):
        if "=" not in text:
            continue
        match = FIGURE_LINE.match(text.strip())
        if not match:
            raise DatasheetError(f"{path}:{line}: unreadable line {text!r}")
        figures[match["name"]] = number(match["value"], f"{path}:{line}")
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


def bench_figure(run, bench, corner, name):
    path = pathlib.Path(run) / "spec" / bench / corner / "command.log"
    figures = read_figures(path)
    if name not in figures:
        raise DatasheetError(f"{path}: no figure {name}")
    return figures[name]


def read_curves(path):
    """{code: [(vtune, hz)] sorted by vtune} from a model bench's model_curves.txt."""
    curves = {}
    for line, text in enumerate(read_text(path).splitlines(), start=1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        match = CURVE_LINE.match(text)
        if not match:
            raise DatasheetError(f"{path}:{line}: unreadable line {text!r}")
        code = int(match["code"])
        vtune, hz = number(match["vtune"], f"{path}:{line}"), number(match["hz"], f"{path}:{line}")
        if code not in CODES or hz <= 0:
            raise DatasheetError(f"{path}:{line}: code {code} or frequency {hz} out of range")
        curves.setdefault(code, []).append((vtune, hz))
    if not curves:
        raise DatasheetError(f"{path}: no curves")
    return {code: sorted(points) for code, points in curves.items()}


def read_held(path):
    """(code, {temperature: [(vtune, hz)] sorted by vtune}) from a model bench's
    model_held.txt, one trimmed code at each temperature of HOLD_TEMPERATURES."""
    curves, codes = {}, set()
    for line, text in enumerate(read_text(path).splitlines(), start=1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        match = HELD_LINE.match(text)
        if not match:
            raise DatasheetError(f"{path}:{line}: unreadable line {text!r}")
        where = f"{path}:{line}"
        code, temperature = int(match["code"]), number(match["temp"], where)
        vtune, hz = number(match["vtune"], where), number(match["hz"], where)
        if code not in CODES or hz <= 0:
            raise DatasheetError(f"{where}: code {code} or frequency {hz} out of range")
        codes.add(code)
        curves.setdefault(temperature, []).append((vtune, hz))
    if len(codes) != 1:
        raise DatasheetError(f"{path}: {len(codes)} codes; the held curves are of one trimmed code")
    short = [f"{temperature:g} C" for temperature in HOLD_TEMPERATURES if len(curves.get(temperature, [])) < 2]
    if short or set(curves) - set(HOLD_TEMPERATURES):
        raise DatasheetError(f"{path}: need two points or more at each of -40, 27 and 125 C, and no other")
    return codes.pop(), {temperature: sorted(points) for temperature, points in curves.items()}


# -----------------------------------------------------------------------------
# Worst figures
# -----------------------------------------------------------------------------
def margin(row, value):
    """Distance inside the nearer limit; negative beyond it."""
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins)


def worst(row, values):
    if not values:
        raise DatasheetError(f"row {row.name}: no value to pick from")
    return min(values, key=lambda value: margin(row, value.value))


def characteristics(rows, values, run):
    """One entry a row: limit, figure at each corner, worst sample, source."""
    names = {row.name for row in rows}
    strays = sorted(name for name in values if name not in names)
    if strays:
        raise DatasheetError(f"values.csv holds rows that the configuration does not list: {', '.join(strays)}")
    table = []
    for row in rows:
        mine = values.get(row.name, [])
        outside = sorted({value.corner for value in mine if value.corner not in row.corners})
        if outside:
            raise DatasheetError(f"row {row.name} has values at {', '.join(outside)}, outside its corners")
        cells = {}
        for corner in CORNERS:
            here = [value for value in mine if value.corner == corner and value.sample is None]
            if corner not in row.corners:
                cells[corner] = "n/a"
            elif here:
                cells[corner] = show(row, worst(row, here).value)
            elif row.samples and mine:
                # A sampled row is judged on its samples alone. Its corner
                # columns show the bench's own figure at each corner instead.
                bench, name = row.figure.split(".", 1)
                cells[corner] = show(row, bench_figure(run, bench, corner, name))
            else:
                cells[corner] = "not measured"
        samples = [value for value in mine if value.sample is not None]
        if samples:
            pick = worst(row, samples)
            cells["mismatch"] = f"{show(row, pick.value)} ({pick.corner}, {len(samples)} samples)"
        elif row.samples:
            cells["mismatch"] = "not measured"
        else:
            cells["mismatch"] = "n/a"
        table.append((row, cells))
    return table


# -----------------------------------------------------------------------------
# Formatting
# -----------------------------------------------------------------------------
def places(row, value):
    """Two more decimals than the limit, and at least two significant digits."""
    wanted = max(len(format(limit, "g").partition(".")[2]) for limit in row.limits) + 2
    if value != 0:
        wanted = max(wanted, 1 - math.floor(math.log10(abs(value))))
    return max(wanted, 0)


def show(row, value):
    if value == int(value) and all(limit == int(limit) for limit in row.limits):
        return str(int(value))
    return f"{value:.{places(row, value)}f}"


def limit_text(row):
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}"
    elif row.low is not None:
        text = f"min {row.low:g}"
    else:
        text = f"max {row.high:g}"
    text += f" {row.unit}" if row.unit else ""
    return text + (" (stretch)" if row.stretch else "")


def simple_table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def joined(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, joined(header), rule, *(joined(line) for line in lines), rule]


def characteristics_rst(table, run_label):
    header = ["Row", "Limit", *CORNERS, "Mismatch", "Source"]
    text = [f".. Generated by doc/datasheet.py from the run folder {run_label}. Do not edit.", ""]
    groups = (("specification", "The rows of the specification are given below with their limits and the "
                                "worst figure at each corner."),
              ("project", "The project's own rows follow."))
    for origin, sentence in groups:
        lines = [[row.name, limit_text(row), *(cells[corner] for corner in CORNERS), cells["mismatch"], row.source]
                 for row, cells in table if row.origin == origin]
        text += [sentence, "", *simple_table(header, lines), ""]
    text += ["A row with samples is judged on its mismatch samples alone. Its corner columns give the bench's "
             "own figure without mismatch at that corner, as the bench printed it. n/a marks a corner at which "
             "the row is not judged, and not measured marks a row for which the run holds no figure.", ""]
    return "\n".join(text)


# -----------------------------------------------------------------------------
# Plot inputs
# -----------------------------------------------------------------------------
def noise_terms(path):
    """The three phase-noise terms and their sum, which must match pn_dbc."""
    figures = read_figures(path)
    missing = [name for name, _ in TERMS if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    total = 10 * math.log10(sum(10 ** (figures[name] / 10) for name, _ in TERMS[:3]))
    if abs(total - figures["pn_dbc"]) > SUM_TOLERANCE_DB:
        raise DatasheetError(f"{path}: the terms sum to {total:.2f} dBc/Hz, not pn_dbc {figures['pn_dbc']:.2f}")
    return {name: figures[name] for name, _ in TERMS}


def startup_trace(run, vdd):
    folder = pathlib.Path(run) / "spec" / "osc" / "tt"
    if not (folder / "osc.raw").is_file():
        raise DatasheetError(f"{folder / 'osc.raw'}: no such file")
    plot = rawfile.last(folder / "osc.raw", "transient")
    time = rawfile.vector(plot, "time")
    tank = rawfile.vector(plot, "v(xdut.tp)") - rawfile.vector(plot, "v(xdut.tn)")
    enable = waveform.edge_time(time, rawfile.vector(plot, "v(en)"), vdd / 2, "rise")
    t90 = bench_figure(run, "osc", "tt", "t90_ns")
    return {"time": time, "tank": tank, "enable": enable, "t90_ns": t90}


def tuning_curves(run):
    """Every code at tt and the band ends at every corner, each with two points or more."""
    curves = {}
    for corner in CORNERS:
        path = pathlib.Path(run) / "spec" / "model" / corner / "model_curves.txt"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file; the model bench writes it")
        found = read_curves(path)
        needed = CODES if corner == "tt" else BAND_ENDS
        short = [code for code in needed if len(found.get(code, [])) < 2]
        if short:
            raise DatasheetError(f"{path}: no curve of two points or more for code {', '.join(map(str, short))}")
        curves[corner] = found
    return curves


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------
def new_figure(columns=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 7})
    return plt.subplots(1, columns, figsize=SIZE_IN, dpi=DPI, sharey=True)


def save(drawing, path):
    import matplotlib.pyplot as plt
    from PIL import Image

    drawing.tight_layout()
    drawing.canvas.draw()
    canvas = drawing.canvas
    image = Image.frombuffer("RGBA", canvas.get_width_height(), canvas.buffer_rgba(), "raw", "RGBA", 0, 1)
    image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    plt.close(drawing)


def plot_startup(trace, path):
    drawing, axis = new_figure()
    time_ns = trace["time"] * 1e9
    shown = (time_ns >= STARTUP_NS[0]) & (time_ns <= STARTUP_NS[1])
    axis.plot(time_ns[shown], trace["tank"][shown], color="C0", linewidth=0.4)
    enable_ns = trace["enable"] * 1e9
    settled_ns = enable_ns + trace["t90_ns"]
    axis.axvline(enable_ns, color="C3", linewidth=0.9)
    axis.axvline(settled_ns, color="black", linewidth=0.9, linestyle="--")
    top = float(abs(trace["tank"][shown]).max())
    axis.text(enable_ns + 0.15, 1.12 * top, "EN", color="C3")
    axis.text(settled_ns - 0.15, 1.12 * top, f"t90 {trace['t90_ns']:.2f} ns after EN", color="black", ha="right")
    axis.set_xlim(*STARTUP_NS)
    axis.set_ylim(-1.25 * top, 1.25 * top)
    axis.set_xlabel("Time (ns)")
    axis.set_ylabel("V(TP) - V(TN) (V)")
    axis.set_title("Start-up at tt, osc bench")
    axis.grid(True, linewidth=0.3)
    save(drawing, path)


def plot_phase_noise(terms, path):
    drawing, axis = new_figure()
    floor = 5 * math.floor(min(min(values.values()) for values in terms.values()) / 5) - 5
    width = 0.2
    for index, (name, label) in enumerate(TERMS):
        positions = [corner + (index - 1.5) * width for corner in range(len(CORNERS))]
        heights = [terms[corner][name] - floor for corner in CORNERS]
        axis.bar(positions, heights, width, bottom=floor, label=label, color=f"C{index}")
        if name == "pn_dbc":
            for position, corner in zip(positions, CORNERS):
                axis.text(position, terms[corner][name] + 0.3, f"{terms[corner][name]:.1f}", ha="center", fontsize=6)
    axis.axhline(-90, color="black", linewidth=0.8)
    axis.axhline(-95, color="black", linewidth=0.8, linestyle="--")
    axis.text(len(CORNERS) - 0.45, -89.6, "limit", ha="right")
    axis.text(len(CORNERS) - 0.45, -94.6, "stretch", ha="right")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylim(floor, -85)
    axis.set_ylabel("Phase noise at 1 MHz offset (dBc/Hz)")
    axis.set_title("Leeson estimate from .noise, flicker noise left out (pnoise bench)")
    axis.legend(ncol=4, loc="upper left")
    axis.grid(True, axis="y", linewidth=0.3)
    save(drawing, path)


def plot_tuning(curves, path):
    import matplotlib

    drawing, (left, right) = new_figure(2)
    colours = matplotlib.colormaps["viridis"]
    for code in CODES:
        vtune, hz = zip(*curves["tt"][code])
        left.plot(vtune, [value / 1e9 for value in hz], color=colours(code / 15), linewidth=0.9)
        if code in BAND_ENDS:
            left.text(vtune[-1], hz[-1] / 1e9, f" {code}", va="center")
    for index, corner in enumerate(CORNERS):
        for code, style in zip(BAND_ENDS, ("-", "--")):
            vtune, hz = zip(*curves[corner][code])
            right.plot(vtune, [value / 1e9 for value in hz], color=f"C{index}", linestyle=style, linewidth=0.9,
                       label=f"{corner} code {code}")
    for axis, title in ((left, "Every band code at tt"), (right, "Codes 0 and 15 at every corner")):
        axis.axhspan(*BAND_GHZ, color="C3", alpha=0.25, linewidth=0)
        axis.set_xlabel("VTUNE (V)")
        axis.set_title(title)
        axis.grid(True, linewidth=0.3)
    left.set_ylabel("Tank frequency, model (GHz)")
    right.legend(ncol=2, fontsize=5, loc="best")
    save(drawing, path)


def plot_temperature(held, path):
    code, curves = held
    drawing, axis = new_figure()
    for index, temperature in enumerate(HOLD_TEMPERATURES):
        vtune, hz = zip(*curves[temperature])
        axis.plot(vtune, [value / 1e9 for value in hz], color=f"C{index}", linewidth=0.9, label=f"{temperature:g} C")
    axis.axhspan(*BAND_GHZ, color="C3", alpha=0.25, linewidth=0)
    axis.axvspan(0.0, 0.3, color="grey", alpha=0.15, linewidth=0)
    axis.axvspan(1.2, 1.5, color="grey", alpha=0.15, linewidth=0)
    axis.set_xlabel("VTUNE (V)")
    axis.set_ylabel("Tank frequency, model (GHz)")
    axis.set_title(f"Code {code}, trimmed at 27 C, tt (model bench)")
    axis.legend(loc="upper left")
    axis.grid(True, linewidth=0.3)
    save(drawing, path)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Datasheet plots and characteristics table from a signoff run.")
    parser.add_argument("run", nargs="?", type=pathlib.Path, default=ROOT / "build" / "signoff" / "vco24")
    parser.add_argument("--only", nargs="+", choices=list(OUTPUTS), default=list(OUTPUTS))
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    run = arguments.run.resolve()
    try:
        run_label = str(run.relative_to(ROOT))
    except ValueError:
        run_label = str(run)

    # every input is read before any output is written
    try:
        if not (run / "spec").is_dir():
            raise DatasheetError(f"{run}: no spec folder; give the folder of a finished signoff run")
        rows, vdd = read_rows()
        made = {}
        if "table" in arguments.only:
            table = characteristics(rows, read_values(run / "spec" / "values.csv"), run)
            made["table"] = characteristics_rst(table, run_label)
        if "startup" in arguments.only:
            made["startup"] = startup_trace(run, vdd["tt"])
        if "phase_noise" in arguments.only:
            made["phase_noise"] = {corner: noise_terms(run / "spec" / "pnoise" / corner / "command.log")
                                   for corner in CORNERS}
        if "tuning" in arguments.only:
            made["tuning"] = tuning_curves(run)
        if "temperature" in arguments.only:
            made["temperature"] = read_held(run / "spec" / "model" / "tt" / "model_held.txt")
    except (DatasheetError, rawfile.RawError, waveform.MeasureError) as error:
        sys.exit(f"datasheet: {error}")

    writers = {"startup": plot_startup, "phase_noise": plot_phase_noise, "tuning": plot_tuning,
               "temperature": plot_temperature}
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, content in made.items():
        path = arguments.out / OUTPUTS[name]
        if name == "table":
            path.write_text(content)
        else:
            writers[name](content, path)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
