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


def test_operating_point_loss_is_recognised():
    # ngspice's own notes and errors when a run's operating point is lost; a
    # transient that stands in for it counts as lost, since it can rest elsewhere
    for line in ("Note: Transient op started", "Error: Transient op failed, timestep too small",
                 "Error: The operating point could not be simulated successfully."):
        assert ngspice.OPERATING_POINT.search(f"Using KLU as Direct Linear Solver\n{line}\n")
    assert not ngspice.OPERATING_POINT.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def header(tmp_path, monkeypatch, devices, temperature):
    path = tmp_path / "header.spice"
    path.write_text(f".lib /kit/cornerMOSlv.lib {devices}\n.temp {temperature}\n.param vdd=1.5\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))


@pytest.mark.parametrize("devices, temperature, body, expected", [
    ("mos_ff", -40, [], True),
    ("mos_ff_mismatch", -40, [], True),
    ("mos_tt", -40, [], False),
    ("mos_ss", -40, [], False),
    ("mos_ff", 27, [], False),
    ("mos_ff", -40, [".temp 125"], False),
    ("mos_ff", 27, [".temp -40"], True),
])
def test_fast_and_cold(tmp_path, monkeypatch, devices, temperature, body, expected):
    header(tmp_path, monkeypatch, devices, temperature)
    assert ngspice.fast_and_cold(body) is expected


def test_fast_and_cold_without_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert ngspice.fast_and_cold([]) is False
