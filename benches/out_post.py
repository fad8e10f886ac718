# -----------------------------------------------------------------------------
# benches/out_post.py   Buffer output power and second-harmonic rejection
# -----------------------------------------------------------------------------
"""Fundamental power and harmonic rejection of the buffer from out.raw (benches/out.py)."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meas import rawfile, spectrum  # noqa: E402

WINDOW = (1.0e-9, 2.5e-9)
LOAD_OHM = 100.0


def figures(folder):
    plot = rawfile.last(pathlib.Path(folder) / "out.raw", "transient")
    time = rawfile.vector(plot, "time")
    output = rawfile.vector(plot, "v(outp)") - rawfile.vector(plot, "v(outn)")
    tank = rawfile.vector(plot, "v(xdut.tp)") - rawfile.vector(plot, "v(xdut.tn)")
    fundamental, amplitudes = spectrum.harmonics(time, output, 3, *WINDOW)
    _, tank_amplitudes = spectrum.harmonics(time, tank, 1, *WINDOW)
    return {
        "pout_dbm": spectrum.power_dbm(amplitudes[0], LOAD_OHM),
        "hd2_rej_db": spectrum.rejection_db(amplitudes[0], amplitudes[1]),
        "hd3_rej_db": spectrum.rejection_db(amplitudes[0], amplitudes[2]),
        "out_freq_ghz": fundamental / 1e9,
        "tank_amp_v": tank_amplitudes[0],
    }

