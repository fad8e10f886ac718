# -----------------------------------------------------------------------------
# tests/test_rawfile.py   ngspice binary raw reader
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from meas import rawfile


def write(path, plotname, names, columns, complex_data=False, cut=0):
    lines = ["Title: test", f"Plotname: {plotname}", f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Binary:"]
    data = np.column_stack(columns)
    if complex_data:
        data = np.column_stack([part for column in columns for part in (np.real(column), np.imag(column))])
    payload = data.astype("<f8").tobytes()
    with open(path, "ab") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(payload[:len(payload) - cut])


def test_real_and_complex_plots(tmp_path):
    path = tmp_path / "run.raw"
    time = np.array([0.0, 1e-12, 2e-12])
    write(path, "Transient Analysis", ["time", "v(tp)", "v(tn)"], [time, np.array([1.0, 2.0, 3.0]), np.array([-1.0, -2.0, -3.0])])
    write(path, "AC Analysis", ["frequency", "v(tp)"], [np.array([1e9, 2e9]), np.array([1 + 2j, 3 - 4j])], complex_data=True)
    plots = rawfile.read(path)
    assert [name for name, _ in plots] == ["Transient Analysis", "AC Analysis"]
    tran = rawfile.last(path, "transient")
    assert rawfile.vector(tran, "V(TN)")[2] == -3.0
    ac = rawfile.last(path, "ac")
    assert ac["v(tp)"][1] == 3 - 4j
    assert ac["frequency"][1] == 2e9


def test_cut_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write(path, "Transient Analysis", ["time", "v(a)"], [np.arange(4.0), np.arange(4.0)], cut=8)
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_missing_vector_and_file_fail(tmp_path):
    path = tmp_path / "run.raw"
    write(path, "Transient Analysis", ["time", "v(a)"], [np.arange(3.0), np.array([0.0, np.nan, 1.0])])
    plot = rawfile.last(path)
    with pytest.raises(rawfile.RawError):
        rawfile.vector(plot, "v(b)")
    with pytest.raises(rawfile.RawError):
        rawfile.vector(plot, "v(a)")
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "empty.raw")
