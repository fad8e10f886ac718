# -----------------------------------------------------------------------------
# meas/phase_noise.py   Leeson phase-noise estimate and its parts
# -----------------------------------------------------------------------------
"""Phase noise of the LC oscillator as a sum of three terms.

The estimate is Leeson's, from the loaded tank Q, the simulated amplitude and a
noise factor taken from .noise. Flicker noise of the transistors is left out.
"""

import math

BOLTZMANN = 1.380649e-23


def _check_positive(**values):
    for name, value in values.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive finite number, got {value!r}")


def leeson_dbc(noise_factor, amp_v, r_p, f0, q_loaded, offset, temp_c):
    """Leeson term in dBc/Hz: 10 log10[2 F k T / Ps * (f0 / (2 QL df))^2].

    amp_v is the differential peak amplitude of the fundamental, r_p the loaded
    differential tank resistance, so the signal power is amp_v^2 / (2 r_p).
    """
    _check_positive(noise_factor=noise_factor, amp_v=amp_v, r_p=r_p, f0=f0,
                    q_loaded=q_loaded, offset=offset)
    if noise_factor < 1:
        raise ValueError(f"noise factor below 1: {noise_factor}")
    temp_k = temp_c + 273.15
    _check_positive(temp_k=temp_k)
    power = amp_v ** 2 / (2 * r_p)
    ratio = 2 * noise_factor * BOLTZMANN * temp_k / power * (f0 / (2 * q_loaded * offset)) ** 2
    return 10 * math.log10(ratio)


def fm_dbc(kvco_hz_per_v, vn_v_per_rthz, offset):
    """Frequency-modulation term in dBc/Hz: (Kvco vn / df)^2 / 2."""
    _check_positive(offset=offset)
    if kvco_hz_per_v is None or vn_v_per_rthz is None or vn_v_per_rthz < 0:
        raise ValueError("Kvco and a non-negative noise density are needed")
    return deviation_dbc(abs(kvco_hz_per_v) * vn_v_per_rthz, offset)


def deviation_dbc(deviation_hz_per_rthz, offset):
    """FM term in dBc/Hz from the density of the frequency deviation: (fn / df)^2 / 2."""
    _check_positive(offset=offset)
    if deviation_hz_per_rthz is None or not math.isfinite(deviation_hz_per_rthz) or deviation_hz_per_rthz < 0:
        raise ValueError(f"the deviation density must be a non-negative finite number, got {deviation_hz_per_rthz!r}")
    if deviation_hz_per_rthz == 0:
        return -math.inf
    return 10 * math.log10((deviation_hz_per_rthz / offset) ** 2 / 2)


def sum_dbc(*terms):
    """Power sum of terms given in dBc/Hz."""
    if not terms:
        raise ValueError("no terms to add")
    total = sum(10 ** (term / 10) for term in terms if term != -math.inf)
    if total <= 0:
        raise ValueError("every term is empty")
    return 10 * math.log10(total)
