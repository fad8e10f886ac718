#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# sweeps/sweep_n.py   Core divider ratio n on vco24 as a whole, with its own bias
# -----------------------------------------------------------------------------
"""Sweep of the base-divider ratio n of vco_core on the whole vco24 macro.

Each point simulates vco24 in the benches' fixture (buffer, divider, band bank,
varactor and the macro's own bias block, EN and DIVEN high) at one corner, one
band code and one ITRIM code, with n of vco_core set through its subcircuit
parameter. Per point: two AC sweeps of the tank port (core on, then VB shorted
to VSS), one .noise at the resonance and one 5 ns transient from a small kick.
At most --jobs ngspice processes run at once (3 by default).
"""

import argparse
import concurrent.futures
import csv
import glob
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# -----------------------------------------------------------------------------
# Conditions
# -----------------------------------------------------------------------------
# kit corners as signoff/vco24.limits.toml names them, and the band code that the
# tune bench's search finds for 24.125 GHz at n = 2 (VTUNE near 0.75 V)
CORNERS = {
    "tt":      dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", vdd=1.5,   vddo=2.5,   temp=27,  code=9),
    "ss_hot":  dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", vdd=1.425, vddo=2.375, temp=125, code=4),
    "ss_cold": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", vdd=1.425, vddo=2.375, temp=-40, code=5),
    "ff_cold": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", vdd=1.575, vddo=2.625, temp=-40, code=14),
}
# (n, ITRIM code): every n at the nominal code 4 and at code 7 (124% of the
# code-4 tail), so that each n can be compared with the others at equal loop gain
POINTS = ((1.5, 4), (1.75, 4), (2.0, 4), (2.5, 4), (1.5, 7), (1.75, 7), (2.0, 7), (2.5, 7))
VTUNE = 0.75
OFFSET = 1e6
EMITTERS = 10
CELLS = ("ind_tank", "tank_wire", "vco_core", "varactor", "band_bank", "band_array", "bias", "buffer", "div_in", "cml_latch")

FIELDS = ("corner", "n", "itrim", "code", "f0_ac_ghz", "f_osc_ghz", "loop_gain", "r_p_ohm", "q_loaded",
          "noise_factor_db", "amp_diff_v", "conduction_deg", "vbc_peak_v", "vbc_limit_v", "vbc_margin_v",
          "vbc_margin_rest_v", "vce_peak_v", "vce_min_v", "tail_v", "tail_vce_min_v", "ic_peak_ma_per_emitter",
          "leeson_dbc")


# -----------------------------------------------------------------------------
# Set-up of one point's run folder: the corner header, the cells with n, .spiceinit
# -----------------------------------------------------------------------------
def header(corner, kit):
    models = f"{kit}/libs.tech/ngspice/models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner['mos']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['mos']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{corner['dio']}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 method=gear reltol=1e-4",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param vddo={corner['vddo']}",
    ]) + "\n"


def standard_buffer(kit):
    """The sg13g2_buf_1 subcircuit of the kit's standard cells."""
    for path in sorted(glob.glob(f"{kit}/libs.ref/sg13g2_stdcell/spice/*.spice")) + sorted(glob.glob(f"{kit}/libs.ref/sg13g2_stdcell/cdl/*.cdl")):
        text = Path(path).read_text(errors="replace")
        found = re.search(r"^\.subckt\s+sg13g2_buf_1\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if found:
            return found.group(0) + "\n"
    raise RuntimeError("sg13g2_buf_1 not found in the kit's standard cells")


def netlist(folder, n, kit):
    """Cells as signoff lists them, with n set as the default of vco_core."""
    text = []
    for cell in CELLS:
        body = (ROOT / "circuits" / f"{cell}.sp").read_text()
        if cell == "vco_core":
            body, count = re.subn(r"^(\.subckt\s+vco_core\b.*?)\bn=[\d.]+", lambda m: f"{m.group(1)}n={n:g}", body, flags=re.M | re.I)
            if count != 1:
                raise RuntimeError("vco_core has no n parameter on its .subckt line")
        text.append(body)
    text.append(standard_buffer(kit))
    path = folder / "cells.sp"
    path.write_text("\n".join(text))
    return path


def spiceinit(folder, kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(glob.glob(f"{kit}/libs.tech/ngspice/osdi/*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def tag(corner, n, itrim):
    return f"{corner}_n{n:g}_t{itrim}".replace(".", "p")


# -----------------------------------------------------------------------------
# One point, in its own process (the bench helpers read their folder from the environment)
# -----------------------------------------------------------------------------
def measure(corner_name, n, itrim):
    from benches import ngspice, tank
    from benches.pnoise import ACTIVE
    from meas import core_stress, noise_factor, phase_noise, rawfile, resonance, spectrum

    corner = CORNERS[corner_name]
    code = corner["code"]
    body = [f".param itrim={itrim}"]
    (on_f0, on_y, frequency, on), = tank.resonances([(code, VTUNE)], "ac_on", body)
    (_, _, off_frequency, off), = tank.resonances([(code, VTUNE)], "ac_off", body + ["RCOREOFF xdut.vb 0 1e-3"])
    if len(off_frequency) != len(frequency):
        raise RuntimeError("the core-on and core-off sweeps differ")
    passive = resonance.value_at(frequency, off, on_f0)
    gain = resonance.loop_gain_on_off(on_y, passive)
    g_l = passive.real
    q_loaded = resonance.loaded_q(frequency, off, on_f0)

    text = tank.noise("noise", "v(xdut.tp,xdut.tn)", "IPROBE", on_f0,
                      [tank.PROBE, *body, f".param band={code} vtune={VTUNE}"])
    factor = noise_factor.noise_factor(noise_factor.parse_contributions(text), ACTIVE)

    # transient with the core nodes and collector currents
    nodes = ["xdut.tp", "xdut.tn", *tank.CORE_NODES, *tank.TAIL_EMITTERS, *tank.VB_DIODE]
    # each side of the pair is two halves (XQ1A and XQ1B, XQ2A and XQ2B)
    halves = {"q1": ("xq1a", "xq1b"), "q2": ("xq2a", "xq2b")}
    currents = [f"@q.xdut.xcore.{device}.qnpn13g2[ic]" for pair in halves.values() for device in pair]
    vectors = " ".join([f"v({node})" for node in nodes] + currents)
    control = [f"alterparam band={code}", f"alterparam vtune={VTUNE}", f"alterparam itrim={itrim}", "reset",
               f"tran 0.5p {tank.TRANSIENT_NS}n 0 0.5p", "set filetype=binary", f"write tran.raw {vectors}"]
    ngspice.run("tran", [".ic v(xdut.tp)=1.45 v(xdut.tn)=1.55", f".save {vectors}", *body], control)
    plot = rawfile.last(ngspice.folder() / "tran.raw", "transient")
    time = rawfile.vector(plot, "time")
    wave = {node: rawfile.vector(plot, f"v({node})") for node in nodes}
    start, stop = (edge * 1e-9 for edge in tank.STRESS_WINDOW_NS)
    f_osc, amplitudes = spectrum.harmonics(time, wave["xdut.tp"] - wave["xdut.tn"], 1, start, stop)
    stress = core_stress.core_stress(time, wave["xdut.tp"], wave["xdut.tn"], *(wave[node] for node in tank.CORE_NODES),
                                     [wave[node] for node in tank.TAIL_EMITTERS], start, stop)
    inside = (time >= start) & (time <= stop)
    rest = float((wave[tank.VB_DIODE[0]] - wave[tank.VB_DIODE[1]])[inside].mean())
    angles, peaks = [], []
    for pair in halves.values():
        values = sum(rawfile.vector(plot, f"i(@q.xdut.xcore.{device}.qnpn13g2[ic])") for device in pair)[inside]
        peak = float(values.max())
        angles.append(360 * float((values > 0.1 * peak).mean()))
        peaks.append(peak)
    vce = [(wave[collector] - wave["xdut.tail"])[inside] for collector in ("xdut.tp", "xdut.tn")]
    amplitude = amplitudes[0]
    return {
        "corner": corner_name, "n": n, "itrim": itrim, "code": code,
        "f0_ac_ghz": on_f0 / 1e9, "f_osc_ghz": f_osc / 1e9, "loop_gain": gain, "r_p_ohm": 1 / g_l,
        "q_loaded": q_loaded, "noise_factor_db": 10 * math.log10(factor), "amp_diff_v": amplitude,
        "conduction_deg": sum(angles) / 2,
        "vbc_peak_v": stress["core_vbc_peak_v"], "vbc_limit_v": stress["core_vbe_v"] - core_stress.VBC_MARGIN,
        "vbc_margin_v": stress["core_vbc_margin_v"],
        "vbc_margin_rest_v": rest - core_stress.VBC_MARGIN - stress["core_vbc_peak_v"],
        "vce_peak_v": float(max(one.max() for one in vce)), "vce_min_v": stress["core_vce_min_v"],
        "tail_v": stress["tail_v"], "tail_vce_min_v": stress["tail_vce_min_v"],
        "ic_peak_ma_per_emitter": max(peaks) * 1e3 / EMITTERS,
        "leeson_dbc": phase_noise.leeson_dbc(factor, amplitude, 1 / g_l, f_osc, q_loaded, OFFSET, corner["temp"]),
    }


def point(corner_name, n, itrim, kit, base):
    """Runs one point in a child process with its own folder; returns its row."""
    corner = CORNERS[corner_name]
    folder = base / tag(corner_name, n, itrim)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(header(corner, kit))
    cells = netlist(folder, n, kit)
    spiceinit(folder, kit)
    environment = os.environ | {
        "SIGNOFF_HEADER": str(folder / "header.sp"), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(folder),
        "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_VDDO": str(corner["vddo"]), "SIGNOFF_TEMP": str(corner["temp"]),
        "SIGNOFF_CORNER": corner_name, "SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1",
    }
    done = subprocess.run([sys.executable, __file__, "--point", corner_name, f"{n:g}", str(itrim)],
                          env=environment, capture_output=True, text=True, cwd=ROOT)
    (folder / "point.log").write_text(done.stdout + done.stderr)
    rows = [line[4:] for line in done.stdout.splitlines() if line.startswith("ROW ")]
    if done.returncode != 0 or not rows:
        last = (done.stderr.strip().splitlines() or ["no output"])[-1]
        raise RuntimeError(f"{tag(corner_name, n, itrim)}: {last}")
    return json.loads(rows[-1])


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------
def write_csv(rows, path):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    panels = (("loop_gain", "Loop gain (at the corner's code)"),
              ("amp_diff_v", "Differential amplitude (V)"),
              ("vbc_margin_v", "Vbc margin, mean Vbe (V)"),
              ("vbc_margin_rest_v", "Vbc margin, Vbe at rest (V)"),
              ("tail_vce_min_v", "Tail Vce min (V)"),
              ("leeson_dbc", "Leeson term at 1 MHz (dBc/Hz)"))
    figure, axes = plt.subplots(3, 2, figsize=(8, 6.5), dpi=100, sharex=True)
    corners = [name for name in CORNERS if any(row["corner"] == name for row in rows)]
    trims = sorted({row["itrim"] for row in rows}, reverse=True)
    for axis, (key, label) in zip(axes.flat, panels):
        for index, name in enumerate(corners):
            for trim in trims:
                mine = sorted((row for row in rows if row["corner"] == name and row["itrim"] == trim), key=lambda row: row["n"])
                if mine:
                    axis.plot([row["n"] for row in mine], [row[key] for row in mine], color=f"C{index}",
                              linestyle="-" if trim == 4 else "--", marker="o" if trim == 4 else "s", markersize=3,
                              label=f"{name} ITRIM {trim}")
        if key == "loop_gain":
            for level in (2, 5):
                axis.axhline(level, color="grey", linewidth=0.8, linestyle=":")
        if key in ("vbc_margin_v", "vbc_margin_rest_v"):
            axis.axhline(0, color="grey", linewidth=0.8, linestyle=":")
        if key == "tail_vce_min_v":
            axis.axhline(0.3, color="grey", linewidth=0.8, linestyle=":")
        axis.set_ylabel(label, fontsize=7)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    for axis in axes[-1]:
        axis.set_xlabel("n = 1 + C2/C1", fontsize=7)
    axes[0][0].legend(fontsize=5, ncol=2)
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba(), "raw", "RGBA", 0, 1)
    image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once, 3 at most")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--point", nargs=3, metavar=("CORNER", "N", "ITRIM"), help=argparse.SUPPRESS)
    options = parser.parse_args()

    if options.point:
        corner, n, itrim = options.point
        print("ROW " + json.dumps(measure(corner, float(n), int(itrim))))
        return 0

    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("sweep_n: PDK_ROOT is not set", file=sys.stderr)
        return 2
    kit = str(Path(kit_root) / "ihp-sg13g2")
    base = ROOT / "build" / "sweep_n"
    base.mkdir(parents=True, exist_ok=True)

    jobs = [(name, n, itrim) for name in options.corners for n, itrim in POINTS]
    rows, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(3, options.jobs))) as pool:
        futures = {pool.submit(point, name, n, itrim, kit, base): (name, n, itrim) for name, n, itrim in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                row = future.result()
                rows.append(row)
                print(f"{row['corner']:8s} n={row['n']:<5g} itrim={row['itrim']} LG={row['loop_gain']:.3f} "
                      f"amp={row['amp_diff_v']:.3f} vbc_margin={row['vbc_margin_v']:.3f}/{row['vbc_margin_rest_v']:.3f} "
                      f"tail_vce={row['tail_vce_min_v']:.3f}", flush=True)
            except (RuntimeError, ValueError, OSError) as error:
                failures.append(str(error))
                print(f"failed: {error}", flush=True)

    rows.sort(key=lambda row: (list(CORNERS).index(row["corner"]), -row["itrim"], row["n"]))
    options.out.mkdir(parents=True, exist_ok=True)
    if rows:
        write_csv(rows, options.out / "sweep_n.csv")
        plot(rows, options.out / "sweep_n.png")
    for failure in failures:
        print(f"sweep_n: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
