# -----------------------------------------------------------------------------
# tests/test_noise_factor.py   Noise factor from per-device contributions
# -----------------------------------------------------------------------------
import pytest

from meas import noise_factor

# Shape of ngspice's `print all` in the noise1 plot with a summary count
PRINTED = """frequency = 2.4125000000e+10
inoise_spectrum = 1.0000000000e-11
onoise_q.xcore.xq1.qnpn13g2 = 3.0000000000e-09
onoise_q.xcore.xq1.qnpn13g2_ic = 2.9000000000e-09
onoise_q.xcore.xq1.qnpn13g2_rb = 1.0000000000e-10
onoise_r.xind.rp = 4.0000000000e-09
onoise_r.xind.rp_thermal = 4.0000000000e-09
onoise_r.xind.rp_1overf = 0.0000000000e+00
onoise_spectrum = 5.0000000000e-09
"""


def test_known_factor():
    devices = noise_factor.parse_contributions(PRINTED)
    assert set(devices) == {"q.xcore.xq1.qnpn13g2", "r.xind.rp"}
    # (3 nV)^2 active over (4 nV)^2 loss: F = 1 + 9/16
    assert noise_factor.noise_factor(devices, ["q.xcore."]) == pytest.approx(1.5625)


def test_active_and_loss_not_swapped():
    devices = {"q.a": 4e-9, "r.b": 2e-9}
    assert noise_factor.noise_factor(devices, ["q."]) == pytest.approx(5.0)
    assert noise_factor.noise_factor(devices, ["r."]) == pytest.approx(1.25)


def test_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        noise_factor.parse_contributions("")
    with pytest.raises(ValueError):
        noise_factor.parse_contributions("frequency = 1e9\nonoise_spectrum = 1e-9\n")
    with pytest.raises(ValueError):
        noise_factor.parse_contributions("onoise_r.xind.rp = abc\n")
    with pytest.raises(ValueError):
        noise_factor.noise_factor({"r.b": 1e-9}, ["q."])
    with pytest.raises(ValueError):
        noise_factor.noise_factor({"q.a": 1e-9}, ["q."])
