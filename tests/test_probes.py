# -----------------------------------------------------------------------------
# tests/test_probes.py   Flattened transistor lists and stress figures
# -----------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from benches import osc_post, probes

CASES = pathlib.Path(__file__).parent / "cases" / "probes"


def devices():
    return probes.circuit_devices(CASES / "bench.sp", folder=CASES, drawn=())


def test_flatten_known():
    found = {path: (model, nets) for path, model, nets in devices()}
    assert found["xdut.xp1.xqa"] == ("npn13g2", {"c": "n1", "b": "bias", "e": "xdut.xp1.tail", "nx": 6})
    assert found["xdut.xp2.xqa"][1]["nx"] == 4
    assert found["xdut.xp2.xqa"][1]["c"] == "n2"
    assert found["xdut.xp1.xqb"][1]["nx"] == 1
    assert found["xdut.xp1.xms"] == ("sg13_lv_nmos", {"d": "xdut.xp1.tail", "g": "bias", "s": "0", "b": "0"})
    assert len(found) == 6


def test_save_commands_cover_nets_and_currents():
    text = " ".join(probes.save_commands(devices()))
    assert "v(xdut.xp2.tail)" in text and "v(n1)" in text
    assert "@q.xdut.xp1.xqa.qnpn13g2[ic]" in text
    assert "v(0)" not in text


def test_wrong_ports_and_missing_cell_fail(tmp_path):
    (tmp_path / "bench.sp").write_text("t\nXDUT n1 n2 0 top\n")
    (tmp_path / "top.sp").write_text((CASES / "pair.sp").read_text())
    with pytest.raises(probes.ProbeError):
        probes.circuit_devices(tmp_path / "bench.sp", folder=tmp_path)
    (tmp_path / "bench.sp").write_text("t\nXDUT n1 n2 b 0 nothere\n")
    with pytest.raises(probes.ProbeError):
        probes.circuit_devices(tmp_path / "bench.sp", folder=tmp_path)


def plot_of(values):
    time = np.linspace(0, 1e-9, 5)
    return {"time": time, **{f"v({net})": np.asarray(wave, dtype=float) for net, wave in values.items()},
            "i(@q.x.a.qnpn13g2[ic])": np.array([0, 1e-3, 2e-3, 1e-3, 0]),
            "i(@q.x.b.qnpn13g2[ic])": np.array([0, 3e-3, 0, 0, 0])}


def test_stress_picks_worst_in_either_order():
    a = ("x.a", "npn13g2", {"c": "ca", "b": "ba", "e": "0", "nx": 1})
    b = ("x.b", "npn13g2", {"c": "cb", "b": "bb", "e": "0", "nx": 2})
    m = ("x.m", "sg13_lv_nmos", {"d": "ca", "g": "bb", "s": "0", "b": "0"})
    n = ("x.n", "sg13_lv_nmos", {"d": "cb", "g": "ba", "s": "bb", "b": "bb"})
    plot = plot_of({"ca": [1.0, 1.2, 1.55, 1.2, 1.0], "ba": [0.8, 0.8, 0.8, 0.8, 0.8],
                    "cb": [1.0, 0.5, 1.3, 1.4, 1.0], "bb": [0.8, 0.9, 0.8, 0.8, 0.0]})
    for order in ([a, b, m, n], [n, m, b, a]):
        worst = osc_post.stress(plot, order)
        assert worst["mos_stress"] == (pytest.approx(1.55), "x.m")
        assert worst["vce_peak"] == (pytest.approx(1.55), "x.a")
        assert worst["vce_min"] == (pytest.approx(0.5), "x.b")
        assert worst["vbc_peak"] == (pytest.approx(0.4), "x.b")
        assert worst["ic_peak"] == (pytest.approx(2e-3), "x.a")


def test_stress_missing_net_fails():
    a = ("x.a", "npn13g2", {"c": "ca", "b": "absent", "e": "0", "nx": 1})
    with pytest.raises(Exception):
        osc_post.stress(plot_of({"ca": [1, 1, 1, 1, 1]}), [a])


def test_drawn_device_sums_its_extracted_twins():
    devices = probes.circuit_devices(CASES / "bench.sp", folder=CASES, drawn=["pair"])
    found = {path: nets for path, _, nets in devices}
    vectors, emitters = probes.collector_vectors("xdut.xp1.xqa", found["xdut.xp1.xqa"], CASES / "extracted")
    assert vectors == ["i(@q.xdut.xp1.x3.qnpn13g2[ic])", "i(@q.xdut.xp1.x4.qnpn13g2[ic])"]
    assert emitters == 6
    assert probes.collector_vectors("xdut.xp2.xqb", found["xdut.xp2.xqb"], CASES / "extracted") == (
        ["i(@q.xdut.xp2.x5.qnpn13g2[ic])"], 1)
    text = " ".join(probes.save_commands(devices, CASES / "extracted"))
    assert text.count("@q.xdut.xp1.x3.qnpn13g2[ic]") == 1 and "xqa.qnpn13g2" not in text


def test_drawn_current_per_emitter():
    nets = {"c": "ca", "b": "ba", "e": "0", "nx": 6, "drawn": ("pair", "xdut.xp1", ("outp", "bias", "tail"))}
    plot = {"time": np.linspace(0, 1e-9, 5), "v(ca)": np.full(5, 1.0), "v(ba)": np.full(5, 0.8),
            "i(@q.xdut.xp1.x3.qnpn13g2[ic])": np.array([0, 2e-3, 1e-3, 0, 0]),
            "i(@q.xdut.xp1.x4.qnpn13g2[ic])": np.array([0, 4e-3, 0, 0, 0])}
    switch = ("xdut.xp1.xms", "sg13_lv_nmos", {"d": "ca", "g": "ba", "s": "0", "b": "0"})
    worst = osc_post.stress(plot, [("xdut.xp1.xqa", "npn13g2", nets), switch], CASES / "extracted")
    assert worst["ic_peak"] == (pytest.approx(1e-3), "xdut.xp1.xqa")


def test_drawn_device_without_extraction_fails(tmp_path):
    nets = {"c": "ca", "b": "ba", "e": "0", "nx": 6, "drawn": ("pair", "xdut.xp1", ("outp", "bias", "tail"))}
    with pytest.raises(probes.ProbeError):
        probes.collector_vectors("xdut.xp1.xqa", nets, tmp_path)
    (tmp_path / "pair.spice").write_text(".subckt pair OUTP OUTN BIAS VSS\nX1 OUTN BIAS TAIL VSS npn13g2 nx=6\n.ends\n")
    with pytest.raises(probes.ProbeError):
        probes.collector_vectors("xdut.xp1.xqa", nets, tmp_path)


def test_drawn_cell_nets_are_flat():
    nested = probes.circuit_devices(CASES / "bench.sp", folder=CASES, drawn=["top"])
    found = {path: nets for path, _, nets in nested}
    with pytest.raises(probes.ProbeError):
        probes.collector_vectors("xdut.xp1.xqa", found["xdut.xp1.xqa"], CASES / "extracted")
    assert found["xdut.xp1.xqa"]["e"] == "xdut.xp1_tail"
    assert found["xdut.xp2.xms"]["d"] == "xdut.xp2_tail"
    assert found["xdut.xp1.xqa"]["c"] == "n1"
    one = {path: nets for path, _, nets in probes.circuit_devices(CASES / "bench.sp", folder=CASES, drawn=["pair"])}
    assert one["xdut.xp1.xqa"]["e"] == "xdut.xp1.tail"
    plain = {path: nets for path, _, nets in devices()}
    assert {path: {key: nets[key] for key in plain[path]} for path, nets in one.items()} == plain


def test_drawn_cells_from_configuration(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[cell]]\nname = "vco_core"\nlayout = "build/gds/vco_core.gds"\n'
                      '[[cell]]\nname = "bias"\nschematic = "circuits/bias.sp"\n')
    assert probes.drawn_cells(config) == ["vco_core"]
    config.write_text("[[cell]\nname = ")
    with pytest.raises(Exception):
        probes.drawn_cells(config)
