# -----------------------------------------------------------------------------
# benches/osc_post.py   Figures of the whole-circuit transient
# -----------------------------------------------------------------------------
"""Figures of osc.raw, the whole-circuit transient that benches/osc.py runs."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import probes, tank  # noqa: E402
from meas import core_stress, rawfile, report, waveform  # noqa: E402

# Windows of the deck's timeline, in seconds, each with the DIVEN and IQEN levels it holds
EN_LOW = (0.5e-9, 1.0e-9)
DIVIDER_ON = (13e-9, 18e-9)               # DIVEN high, IQEN low
FINAL = (15e-9, 18e-9)                    # DIVEN high, IQEN low
QUADRATURE = (21.5e-9, 24e-9)             # DIVEN high, IQEN high
QUADRATURE_DIVIDER_OFF = (27e-9, 30e-9)   # DIVEN low, IQEN high
DIVIDER_OFF = (33.5e-9, 36e-9)            # DIVEN low, IQEN low
SETTLED = (FINAL, QUADRATURE, QUADRATURE_DIVIDER_OFF, DIVIDER_OFF)
CONDUCTING_VBE = 0.7


def differential(plot, positive, negative):
    return rawfile.vector(plot, f"v({positive})") - rawfile.vector(plot, f"v({negative})")


def stress(plot, devices, extracted=probes.EXTRACTED):
    """Largest Vce, smallest Vce while conducting, largest Vbc, largest collector current per
    emitter and largest MOS terminal pair voltage."""
    def volts(net):
        return np.zeros_like(plot["time"]) if net in probes.GROUND else rawfile.vector(plot, f"v({net})")

    worst = {"vce_peak": (-np.inf, ""), "vce_min": (np.inf, ""), "vbc_peak": (-np.inf, ""), "mos_stress": (-np.inf, ""),
             "ic_peak": (-np.inf, "")}
    for path, model, nets in devices:
        if model == "npn13g2":
            vc, vb, ve = volts(nets["c"]), volts(nets["b"]), volts(nets["e"])
            vce, vbc = vc - ve, vb - vc
            conducting = vb - ve >= CONDUCTING_VBE
            vectors, emitters = probes.collector_vectors(path, nets, extracted)
            collector = sum(rawfile.vector(plot, vector) for vector in vectors)
            candidates = {"vce_peak": vce.max(), "vbc_peak": vbc.max(), "ic_peak": (collector / emitters).max()}
            if np.any(conducting):
                candidates["vce_min"] = vce[conducting].min()
            for name, value in candidates.items():
                better = value < worst[name][0] if name == "vce_min" else value > worst[name][0]
                if better:
                    worst[name] = (float(value), path)
        else:
            terminals = [volts(nets[terminal]) for terminal in ("d", "g", "s", "b")]
            value = max(np.abs(one - other).max() for index, one in enumerate(terminals) for other in terminals[index + 1:])
            if value > worst["mos_stress"][0]:
                worst["mos_stress"] = (float(value), path)
    missing = [name for name, (value, _) in worst.items() if not np.isfinite(value)]
    if missing:
        raise waveform.MeasureError(f"no device gave {', '.join(missing)}")
    return worst


def core_figures(plot, windows):
    """Headroom of the core pair and its tail at the bench's own code (meas.core_stress),
    the worst of the windows; core_vbe_v is that of the window with the least margin."""
    def volts(net):
        return rawfile.vector(plot, f"v({net})")

    found = [core_stress.core_stress(rawfile.vector(plot, "time"), volts("xdut.tp"), volts("xdut.tn"),
                                     *(volts(net) for net in tank.CORE_NODES),
                                     [volts(net) for net in tank.TAIL_EMITTERS], start, stop)
             for start, stop in windows]
    least_margin = min(found, key=lambda one: one["core_vbc_margin_v"])
    return {"core_vbc_peak_v": max(one["core_vbc_peak_v"] for one in found),
            "core_vce_min_v": min(one["core_vce_min_v"] for one in found),
            "tail_vce_min_v": min(one["tail_vce_min_v"] for one in found),
            "core_vbc_margin_v": least_margin["core_vbc_margin_v"],
            "core_vbe_v": least_margin["core_vbe_v"]}


def supply_volts(name):
    """A corner's supply from sign-off's environment; a run without it can't be judged."""
    value = os.environ.get(name)
    if value is None:
        raise waveform.MeasureError(f"{name} is not set; run this bench through signoff")
    return float(value)


def figures(folder, deck):
    plot = rawfile.last(pathlib.Path(folder) / "osc.raw", "transient")
    time = rawfile.vector(plot, "time")
    tank = differential(plot, "xdut.tp", "xdut.tn")
    divided = differential(plot, "divp", "divn")
    vdd, vddo = supply_volts("SIGNOFF_VDD"), supply_volts("SIGNOFF_VDDO")
    supply = -rawfile.vector(plot, "i(vcc)")
    supply_out = -rawfile.vector(plot, "i(vddo)")

    enable = waveform.edge_time(time, rawfile.vector(plot, "v(en)"), vdd / 2, "rise")
    t90, amplitude = waveform.settle_time(time, tank, enable, *FINAL)
    f_tank = waveform.frequency(time, tank, *DIVIDER_ON)
    f_divided = waveform.frequency(time, divided, *DIVIDER_ON)
    middle = sum(DIVIDER_ON) / 2
    drift = waveform.frequency(time, tank, middle, DIVIDER_ON[1]) - waveform.frequency(time, tank, DIVIDER_ON[0], middle)
    power = vdd * waveform.mean_in(time, supply, *DIVIDER_ON) + vddo * waveform.mean_in(time, supply_out, *DIVIDER_ON)
    power_all_on = vdd * waveform.mean_in(time, supply, *QUADRATURE) + vddo * waveform.mean_in(time, supply_out, *QUADRATURE)
    worst = stress(plot, probes.circuit_devices(deck))

    values = {
        "div_ratio": f_tank / f_divided,
        "t90_ns": t90 * 1e9,
        "vce_peak_v": worst["vce_peak"][0],
        "vce_min_v": worst["vce_min"][0],
        "vbc_peak_v": worst["vbc_peak"][0],
        "mos_stress_v": worst["mos_stress"][0],
        "mos_stress_margin_v": vdd - worst["mos_stress"][0],
        "ic_peak_ma": worst["ic_peak"][0] * 1e3,
        "power_mw": power * 1e3,
        "power_all_on_mw": power_all_on * 1e3,
        "drift_mhz": drift / 1e6,
        "freq_ghz": f_tank / 1e9,
        "freq_iq_ghz": waveform.frequency(time, tank, *QUADRATURE) / 1e9,
        "freq_off_ghz": waveform.frequency(time, tank, *DIVIDER_OFF) / 1e9,
        "amp_v": amplitude,
        "tail_v": waveform.mean_in(time, rawfile.vector(plot, "v(xdut.tail)"), *DIVIDER_ON),
        "icc_off_ua": waveform.mean_in(time, supply, *EN_LOW) * 1e6,
        "iddo_off_ua": waveform.mean_in(time, supply_out, *EN_LOW) * 1e6,
    }
    values |= core_figures(plot, SETTLED)
    places = {name: worst[name][1] for name in worst}
    return values, places
