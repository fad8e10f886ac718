# -----------------------------------------------------------------------------
# meas/rawfile.py   Reader for ngspice binary raw files
# -----------------------------------------------------------------------------
"""Plots of an ngspice binary raw file as dictionaries of numpy arrays."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Every plot in the file, in order, as (plot name, {vector name: array})."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path}: empty file")
    plots, position = [], 0
    while position < len(data):
        plot, position = _plot(data, position, path)
        plots.append(plot)
    return plots


def last(path, kind=None):
    """The last plot of the file, or the last whose name starts with kind."""
    plots = [plot for plot in read(path) if kind is None or plot[0].lower().startswith(kind.lower())]
    if not plots:
        raise RawError(f"{path}: no plot of kind {kind!r}")
    return plots[-1][1]


def _plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header cut short")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        if line.startswith("Binary:"):
            break
        if line.startswith("Values:"):
            raise RawError(f"{path}: ASCII raw files are not read; set filetype=binary")
        if line.startswith("\t") and "Variables" in header:
            fields = line.split()
            if len(fields) < 3:
                raise RawError(f"{path}: unreadable variable line {line!r}")
            names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        complex_data = "complex" in header["Flags"].lower()
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks {error}") from None
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} announced")
    width = 2 * count if complex_data else count
    size = points * width * 8
    if position + size > len(data):
        raise RawError(f"{path}: data cut short ({len(data) - position} of {size} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=points * width, offset=position).reshape(points, width)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    if complex_data:
        vectors[names[0]] = vectors[names[0]].real
    return (header.get("Plotname", ""), vectors), position + size


def vector(plot, name):
    """One vector by name, failing when it is absent or not finite."""
    key = name.lower()
    if key not in plot:
        raise RawError(f"no vector {name}; the plot has {', '.join(sorted(plot)[:12])}")
    values = plot[key]
    if not np.all(np.isfinite(values)):
        raise RawError(f"vector {name} holds values that are not finite")
    return values
