#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# sweeps/sweep_n.py   Core divider ratio n against loop gain and noise
# -----------------------------------------------------------------------------
"""Sweep of the base-divider ratio n of vco_core at the sign-off corners.

The bias is a bench stand-in (an ideal tail current and a diode replica for VB),
so the figures describe the tank and the core alone.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.noise_factor import noise_factor, parse_contributions  # noqa: E402
from meas.phase_noise import leeson_dbc  # noqa: E402

# -----------------------------------------------------------------------------
# Conditions
# -----------------------------------------------------------------------------
# vvar centres the varactor C-V curve at VTUNE = 0.75 V (C-V bench, l = 0.2 um)
CORNERS = {
    "tt":      dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ",
                    dio="dio_tt", vdd=1.5,   temp=27,  vvar=1.263),
    "ss_hot":  dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs",
                    dio="dio_ss", vdd=1.425, temp=125, vvar=1.274),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs",
                    dio="dio_ss", vdd=1.425, temp=-40, vvar=1.333),
    "ff_cold": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs",
                    dio="dio_ff", vdd=1.575, temp=-40, vvar=1.230),
}
N_VALUES = (1.5, 1.75, 2.0, 2.5, 3.0, 3.5, 4.0)
TAIL_CURRENT = 8e-3
TAIL_NODE = 0.375        # VB - Vbe, held above VSS so the tail keeps 0.3 V at ss
OFFSET = 1e6
VBC_MARGIN = 0.45        # forward Vbc at most Vbe(T) - 0.45 V
EMITTERS = 10

# tran: 0.5 ps steps to 12 ns, the last 3 ns kept
TRAN_STEP = 0.5e-12
TRAN_STOP = 12e-9
TRAN_KEEP = 9e-9

ACTIVE = ("q.xcore.", "r.xcore.xq", "n.xcore.xrb")
CELLS = ("ind_tank", "tank_wire", "vco_core", "varactor", "band_bank", "band_array")
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

FIELDS = ("corner", "n", "f0_ac_ghz", "f_osc_ghz", "loop_gain", "r_p_ohm",
          "q_loaded", "noise_factor_db", "amp_diff_v", "conduction_deg",
          "vbc_peak_v", "vbc_limit_v", "vce_peak_v", "vce_min_v",
          "ic_peak_ma_per_emitter", "leeson_dbc")


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def header(corner, kit):
    models = f"{kit}/libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerMOSlv.lib {corner['mos']}",
             f".lib {models}/cornerRES.lib {corner['res']}",
             f".lib {models}/cornerCAP.lib {corner['cap']}",
             f".lib {models}/cornerHBT.lib {corner['hbt']}",
             f".lib {models}/cornerDIO.lib {corner['dio']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}",
             ".option seed=1 method=gear reltol=1e-4 sparse"]
    lines += [f".include {ROOT / 'circuits' / (cell + '.sp')}" for cell in CELLS]
    return "\n".join(lines)


def tank(corner, n):
    vdd = corner["vdd"]
    return f"""
* supplies and pins, band code 7
VCC   vcc   0     {vdd}
VEN   en    0     {vdd}
VB0   b0    0     {vdd}
VB1   b1    0     {vdd}
VB2   b2    0     {vdd}
VB3   b3    0     0
VTUN  vtune 0     0.75
VVAR  vvar  0     {corner['vvar']}

* bias stand-ins, VB from a diode replica at half the tail current
ITAIL tail  0     {TAIL_CURRENT}
VREP  rep   0     {TAIL_NODE}
IREP  vcc   vb    {TAIL_CURRENT / 2}
XQREP vb    vb    rep   0     npn13G2   Nx={EMITTERS}

* tank
XL    lp    ln    vcc   ind_tank
XWP   lp    tp    tank_wire   len=15
XWN   ln    tn    tank_wire   len=15
XBP   tp    bp    tank_wire   len=20
XBN   tn    bn    tank_wire   len=20
XCORE tp    tn    tail  vb    0     vco_core  n={n}
XVAR  tp    tn    vtune vvar  0     varactor
XBANK bp    bn    b0    b1    b2    b3    en    g0 g1 g2 g3 s0 s1 s2 s3 vcc   0     band_bank
XARR  bp    bn    g0 g1 g2 g3 s0 s1 s2 s3 0     band_array

* buffer and div_in loads, 15 fF and 5 kOhm per side each
RBUP  tp    vcc   5k
RBUN  tn    vcc   5k
CBUP  tp    0     15f
CBUN  tn    0     15f
RDIP  tp    vcc   5k
RDIN  tn    vcc   5k
CDIP  tp    0     15f
CDIN  tn    0     15f
"""


def ac_deck(corner, n, kit):
    return f"""sweep_n small-signal n={n}
{header(corner, kit)}
{tank(corner, n)}
IAC   tn    tp    dc 0  ac 1

.control
ac lin 1601 20G 28G
let yon = 1/(v(tp)-v(tn))
let bon = imag(yon)
let gon = real(yon)
meas ac f0 when bon=0 rise=1
meas ac g_on find gon when bon=0 rise=1
echo "RESULT f0 $&f0"
echo "RESULT g_on $&g_on"
set f0s = "$&f0"
noise v(tp,tn) IAC lin 1 $f0s $f0s 1
setplot noise1
echo "NOISE BEGIN"
print all
echo "NOISE END"
op
let vberep = v(vb)-v(rep)
echo "RESULT vbe_rep $&vberep"
alter ITAIL dc=0
ac lin 1601 20G 28G
let yoff = 1/(v(tp)-v(tn))
let boff = imag(yoff)
let goff = real(yoff)
let dbdf = deriv(boff)
meas ac g_off find goff at=$f0s
meas ac slope find dbdf at=$f0s
echo "RESULT g_off $&g_off"
echo "RESULT slope $&slope"
.endc
.end
"""


def tran_deck(corner, n, kit, data):
    vdd = corner["vdd"]
    return f"""sweep_n transient n={n}
{header(corner, kit)}
{tank(corner, n)}
.ic v(tp)={vdd + 0.03} v(tn)={vdd - 0.03}
.save v(tp) v(tn) v(tail) v(xcore.b1) v(xcore.b2)
+ @q.xcore.xq1a.qnpn13g2[ic] @q.xcore.xq1b.qnpn13g2[ic] @q.xcore.xq2a.qnpn13g2[ic] @q.xcore.xq2b.qnpn13g2[ic]
.tran {TRAN_STEP} {TRAN_STOP} {TRAN_KEEP} {TRAN_STEP}

.control
run
linearize
let ic1 = @q.xcore.xq1a.qnpn13g2[ic] + @q.xcore.xq1b.qnpn13g2[ic]
let ic2 = @q.xcore.xq2a.qnpn13g2[ic] + @q.xcore.xq2b.qnpn13g2[ic]
set wr_singlescale
set wr_vecnames
wrdata {data} v(tp) v(tn) v(tail) v(xcore.b1) v(xcore.b2) ic1 ic2
echo "RESULT done 1"
.endc
.end
"""


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
             "set numdgt=10"]
    lines += [f"osdi {kit}/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Running and reading
# -----------------------------------------------------------------------------
def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"{name}: ngspice returned {done.returncode}")
    if re.search(r"\bfailed\b|Error", log):
        raise RuntimeError(f"{name}: ngspice reported an error, see {name}.log")
    results = {}
    for match in re.finditer(r"^RESULT (\w+) (\S+)", log, re.MULTILINE):
        value = float(match.group(2))
        if not math.isfinite(value):
            raise RuntimeError(f"{name}: {match.group(1)} is not finite")
        results[match.group(1)] = value
    return results, log


def read_columns(path):
    rows = path.read_text().split("\n")
    names = rows[0].split()
    columns = {name: [] for name in names}
    for row in rows[1:]:
        if row.strip():
            for name, value in zip(names, row.split()):
                columns[name].append(float(value))
    return columns


def crossings(time, wave):
    found = []
    for k in range(1, len(wave)):
        if wave[k - 1] < 0 <= wave[k]:
            share = -wave[k - 1] / (wave[k] - wave[k - 1])
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def fundamental(time, wave, start, stop, freq):
    real = imag = 0.0
    count = 0
    for t, v in zip(time, wave):
        if start <= t < stop:
            real += v * math.cos(2 * math.pi * freq * t)
            imag += v * math.sin(2 * math.pi * freq * t)
            count += 1
    if count < 20:
        raise RuntimeError("too few samples for the fundamental")
    return 2 * math.hypot(real, imag) / count


def large_signal(path):
    data = read_columns(path)
    time = data["time"]
    vd = [p - m for p, m in zip(data["v(tp)"], data["v(tn)"])]
    edges = crossings(time, vd)
    if len(edges) < 21:
        raise RuntimeError(f"{path.name}: no steady oscillation")
    freq = (len(edges) - 1) / (edges[-1] - edges[0])
    middle = len(edges) // 2
    early = fundamental(time, vd, edges[0], edges[middle], freq)
    late = fundamental(time, vd, edges[middle], edges[-1], freq)
    if abs(late - early) > 0.02 * late:
        raise RuntimeError(f"{path.name}: amplitude still moving ({early:.3f} V, {late:.3f} V)")
    window = [k for k, t in enumerate(time) if edges[0] <= t < edges[-1]]

    def conduction(current):
        peak = max(current[k] for k in window)
        share = sum(1 for k in window if current[k] > 0.1 * peak) / len(window)
        return 360 * share, peak

    angle1, peak1 = conduction(data["ic1"])
    angle2, peak2 = conduction(data["ic2"])
    tail = data["v(tail)"]
    pairs = ((data["v(tp)"], data["v(xcore.b1)"]), (data["v(tn)"], data["v(xcore.b2)"]))
    vce = [c[k] - tail[k] for c, _ in pairs for k in window]
    vbc = [b[k] - c[k] for c, b in pairs for k in window]
    return dict(f_osc=freq, amp=late, conduction=(angle1 + angle2) / 2,
                ic_peak=max(peak1, peak2), vce_peak=max(vce), vce_min=min(vce),
                vbc_peak=max(vbc))


def point(corner_name, n, kit, folder):
    corner = CORNERS[corner_name]
    tag = f"{corner_name}_n{n:g}".replace(".", "p")
    small, log = run_deck(folder, f"{tag}_ac", ac_deck(corner, n, kit))
    missing = {"f0", "g_on", "g_off", "slope", "vbe_rep"} - small.keys()
    if missing:
        raise RuntimeError(f"{tag}: missing {', '.join(sorted(missing))}")
    noise_text = log.split("NOISE BEGIN", 1)[-1].split("NOISE END", 1)[0]
    factor = noise_factor(parse_contributions(noise_text), ACTIVE)
    data = folder / f"{tag}_tran.dat"
    run_deck(folder, f"{tag}_tran", tran_deck(corner, n, kit, data.name))
    big = large_signal(data)
    g_l = small["g_off"]
    if g_l <= 0:
        raise RuntimeError(f"{tag}: tank conductance not positive")
    q_loaded = small["f0"] * small["slope"] / (2 * g_l)
    noise = leeson_dbc(factor, big["amp"], 1 / g_l, big["f_osc"], q_loaded,
                       OFFSET, corner["temp"])
    return {
        "corner": corner_name, "n": n,
        "f0_ac_ghz": small["f0"] / 1e9, "f_osc_ghz": big["f_osc"] / 1e9,
        "loop_gain": 1 - small["g_on"] / g_l, "r_p_ohm": 1 / g_l,
        "q_loaded": q_loaded, "noise_factor_db": 10 * math.log10(factor),
        "amp_diff_v": big["amp"], "conduction_deg": big["conduction"],
        "vbc_peak_v": big["vbc_peak"], "vbc_limit_v": small["vbe_rep"] - VBC_MARGIN,
        "vce_peak_v": big["vce_peak"], "vce_min_v": big["vce_min"],
        "ic_peak_ma_per_emitter": big["ic_peak"] * 1e3 / EMITTERS,
        "leeson_dbc": noise,
    }


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------
def write_csv(rows, path):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    panels = (("leeson_dbc", "Leeson term at 1 MHz (dBc/Hz)"),
              ("loop_gain", "Loop gain"),
              ("amp_diff_v", "Differential amplitude (V)"),
              ("conduction_deg", "Conduction angle (deg)"),
              ("vbc_peak_v", "Peak forward Vbc (V)"),
              ("vce_peak_v", "Peak Vce (V)"))
    figure, axes = plt.subplots(3, 2, figsize=(8, 6), dpi=100, sharex=True)
    corners = [name for name in CORNERS if any(row["corner"] == name for row in rows)]
    for axis, (key, label) in zip(axes.flat, panels):
        for name in corners:
            mine = [row for row in rows if row["corner"] == name]
            axis.plot([row["n"] for row in mine], [row[key] for row in mine],
                      marker="o", markersize=3, label=name)
        if key == "loop_gain":
            axis.axhline(2, color="grey", linewidth=0.8, linestyle="--")
            axis.axhline(5, color="grey", linewidth=0.8, linestyle="--")
        if key == "vbc_peak_v":
            for index, name in enumerate(corners):
                limit = [row["vbc_limit_v"] for row in rows if row["corner"] == name][0]
                axis.axhline(limit, color=f"C{index}", linewidth=0.8, linestyle="--")
        if key == "vce_peak_v":
            axis.axhline(1.5, color="grey", linewidth=0.8, linestyle="--")
        axis.set_ylabel(label, fontsize=7)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    for axis in axes[-1]:
        axis.set_xlabel("n = 1 + C2/C1", fontsize=7)
    axes[0][0].legend(fontsize=6)
    figure.tight_layout()
    # a palette PNG keeps the file well under 100 kB
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(),
                             figure.canvas.buffer_rgba(), "raw", "RGBA", 0, 1)
    image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args()

    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("sweep_n: PDK_ROOT is not set", file=sys.stderr)
        return 2
    kit = Path(kit_root) / "ihp-sg13g2"
    folder = ROOT / "build" / "sweep_n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))

    jobs = [(name, n) for name in options.corners for n in N_VALUES]
    rows, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        futures = {pool.submit(point, name, n, kit, folder): (name, n) for name, n in jobs}
        for future in concurrent.futures.as_completed(futures):
            name, n = futures[future]
            try:
                rows.append(future.result())
            except (RuntimeError, ValueError, OSError) as error:
                failures.append(f"{name} n={n:g}: {error}")

    rows.sort(key=lambda row: (list(CORNERS).index(row["corner"]), row["n"]))
    options.out.mkdir(parents=True, exist_ok=True)
    if rows:
        write_csv(rows, options.out / "sweep_n.csv")
        plot(rows, options.out / "sweep_n.png")
    for name in ("sweep_n.csv", "sweep_n.png"):
        if not (options.out / name).is_file():
            failures.append(f"{name} was not written")
    for row in rows:
        print(f"{row['corner']:8s} n={row['n']:<4g} LG={row['loop_gain']:.2f} "
              f"Vd={row['amp_diff_v']:.3f} V  F={row['noise_factor_db']:.1f} dB  "
              f"QL={row['q_loaded']:.1f}  L={row['leeson_dbc']:.1f} dBc/Hz  "
              f"Vbc={row['vbc_peak_v']:.3f}/{row['vbc_limit_v']:.3f}  Vce={row['vce_peak_v']:.3f}")
    for failure in failures:
        print(f"sweep_n: FAILED {failure}", file=sys.stderr)
    return 1 if failures or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
