# -----------------------------------------------------------------------------
# meas/noise_factor.py   Oscillator noise factor from ngspice .noise
# -----------------------------------------------------------------------------
"""Noise factor F of the oscillator core from per-device .noise contributions.

F = 1 + (output noise of the active devices) / (output noise of the tank-loss
elements), both at f0 and as power densities. ngspice prints each device's
contribution as an amplitude density (V/sqrt(Hz)) when .noise is given a
points-per-summary count, so the contributions are squared before they add.
"""

import math
import re

# ngspice prints "onoise_<device> = <value>" for a single-frequency analysis
_LINE = re.compile(r"^onoise_(?P<name>.+?)\s+=\s+(?P<value>\S+)\s*$")
_TOTALS = ("spectrum", "total")


def parse_contributions(text):
    """Per-device output noise densities (V/sqrt(Hz)) from ngspice output.

    text is the output of `print all` in the noise1 plot of a .noise analysis
    at one frequency. Component entries (a device name followed by _thermal,
    _ic and the like) are dropped, so every device counts once.
    """
    if not text or not text.strip():
        raise ValueError("no ngspice noise output")
    values = {}
    for line in text.splitlines():
        match = _LINE.match(line.strip())
        if not match:
            continue
        name = match.group("name").strip().lower()
        if name.split("_")[0] in _TOTALS:
            continue
        try:
            value = float(match.group("value"))
        except ValueError as error:
            raise ValueError(f"garbled noise value in line {line!r}") from error
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"noise value out of range in line {line!r}")
        values.setdefault(name, value)
    if not values:
        raise ValueError("no onoise_ entries found; was .noise run with a summary count?")
    devices = {}
    for name, value in values.items():
        if any(name.startswith(other + "_") for other in values if other != name):
            continue
        devices[name] = value
    return devices


def noise_factor(contributions, active):
    """F from device densities and the name prefixes of the active devices.

    contributions maps device names to output noise densities in V/sqrt(Hz);
    active is an iterable of lower-case name prefixes. Every other device is
    taken as a tank loss.
    """
    prefixes = tuple(prefix.lower() for prefix in active)
    if not prefixes:
        raise ValueError("no active-device prefixes given")
    active_power = 0.0
    loss_power = 0.0
    matched = 0
    for name, density in contributions.items():
        if density is None or not math.isfinite(density) or density < 0:
            raise ValueError(f"bad noise density for {name}: {density!r}")
        if name.lower().startswith(prefixes):
            active_power += density ** 2
            matched += 1
        else:
            loss_power += density ** 2
    if matched == 0:
        raise ValueError("no contribution matches the active-device prefixes")
    if loss_power <= 0:
        raise ValueError("no tank-loss noise found")
    return 1 + active_power / loss_power
