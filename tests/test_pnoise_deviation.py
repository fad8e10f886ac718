# -----------------------------------------------------------------------------
# tests/test_pnoise_deviation.py   Frequency-deviation sources of pnoise
# -----------------------------------------------------------------------------
import pathlib

import pytest

from benches import ngspice, pnoise, tank

CASE = pathlib.Path(__file__).parent / "cases" / "pnoise" / "noise_vcomp.log"


def deviation_mhz(lines, volts):
    """v(fm) of the chained sources for node voltages given by name."""
    outputs = {"0": 0.0}
    for line in lines:
        name, node, below, control, reference, gain = line.split()
        assert name.startswith("EFM") and reference == "0"
        outputs[node] = outputs[below] + float(gain) * volts.get(control, 0.0)
    return outputs[pnoise.DEVIATION]


def test_deviation_weights():
    # 1.5 GHz/V on VTUNE, 1.0 GHz/V on VCOMP and -3.0 GHz/V on both diffusions together
    lines = pnoise.deviation_sources(1.5e9, 1.0e9, -3.0e9)
    assert len(lines) == 4
    sides = dict.fromkeys(pnoise.SIDES, 1.0)
    assert deviation_mhz(lines, {"vtune": 1.0}) == pytest.approx(1500)
    assert deviation_mhz(lines, {pnoise.COMP: 1.0}) == pytest.approx(1000)
    assert deviation_mhz(lines, sides) == pytest.approx(-3000)
    assert deviation_mhz(lines, {pnoise.SIDES[0]: 1.0}) == pytest.approx(-1500)
    assert deviation_mhz(lines, {pnoise.SIDES[1]: 1.0}) == pytest.approx(-1500)
    assert deviation_mhz(lines, {"vtune": 1.0, pnoise.COMP: 1.0, **sides}) == pytest.approx(-500)


def test_bias_figures_known():
    vcomp, vvar, density = pnoise.bias_figures(CASE.read_text())
    assert vcomp == pytest.approx(0.79794, abs=1e-5)
    assert vvar == pytest.approx(1.21574, abs=1e-5)
    assert density == pytest.approx(4.0012e-9, rel=1e-4)


def test_bias_figures_missing_or_garbled():
    text = CASE.read_text()
    with pytest.raises(ngspice.SimulationError):
        pnoise.bias_figures(text.replace("v(xdut.vvar) =", "v(xdut.vvar_old) ="))
    with pytest.raises(tank.waveform.MeasureError):
        pnoise.bias_figures("\n".join(line for line in text.splitlines() if not line.startswith("onoise_spectrum")))
    with pytest.raises(ValueError):
        pnoise.bias_figures(text.replace("v(xdut.vcomp) = 7.9794050013e-01", "v(xdut.vcomp) = low"))
