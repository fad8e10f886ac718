# -----------------------------------------------------------------------------
# tests/test_ngspice_printed.py   Values that a run echoes
# -----------------------------------------------------------------------------
import pytest

from benches import ngspice


def test_printed_known_value():
    output = "Note: op done\nvvar_final = 1.21603\nwith_divider = 0.0276676\n"
    assert ngspice.printed(output, "vvar_final") == pytest.approx(1.21603)
    assert ngspice.printed(output, "with_divider") == pytest.approx(0.0276676)


def test_printed_missing_repeated_or_garbled():
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed("tail_final = 0.42\n", "vvar_final")
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed("tail_final = 0.42\ntail_final = 0.43\n", "tail_final")
    with pytest.raises(ValueError):
        ngspice.printed("tail_final = nothing\n", "tail_final")
