"""Waveform measurements shared by the benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A waveform that can't give the figure asked for."""


def load_wrdata(path, columns, drop_repeats=False):
    """Read an ngspice wrdata file of `columns` vectors into (time, [v1, v2, ...]).

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    A PWL source's breakpoints can repeat a time point; `drop_repeats` keeps the last of each.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no simulator output")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise MeasureError(f"{path}: unreadable ({err})") from err
    if data.shape[0] < 3 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns and some rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if drop_repeats:
        data = data[np.concatenate([np.diff(data[:, 0]) != 0, [True]])]
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, [data[:, 2 * k + 1] for k in range(columns)]



def reaches(path, columns, stop):
    """Whether a wrdata file of `columns` vectors reaches `stop` (ngspice writes a failed run cut short)."""
    try:
        time, _ = load_wrdata(path, columns)
    except MeasureError:
        return False
    return time[-1] >= 0.999 * stop


def samples(*arrays, least=1, what="samples"):
    """Float arrays of one shape, each finite, with at least `least` points; else a MeasureError."""
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.shape != arrays[0].shape for array in arrays) or arrays[0].ndim != 1:
        raise MeasureError(f"{what} differ in length")
    if arrays[0].size < least:
        raise MeasureError(f"{what} hold {arrays[0].size} points, fewer than {least}")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError(f"non-finite {what}")
    return arrays

def crossings(time, value, level, rising=True):
    """Times where `value` crosses `level` in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    span = value[index + 1] - value[index]
    return time[index] - value[index] * (time[index + 1] - time[index]) / span


def frequency(time, value, level, start=0.0, min_edges=4):
    """Mean frequency from the rising crossings after `start`, first to last edge."""
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if len(edges) < min_edges:
        raise MeasureError(f"only {len(edges)} rising edges after {start:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def period_spread(time, value, level, start=0.0):
    """Largest period less the smallest, from rising crossings after `start`."""
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges after {start:g} s")
    periods = np.diff(edges)
    return float(periods.max() - periods.min())


def figure_line(name, value):
    """A figure in the sign-off form `name = number`, refusing what is not a finite number."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no finite value")
    return f"{name} = {value:.6g}"


def load_raw(path):
    """Read a real binary ngspice raw file into {name: array}, with the scale under 'time'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no simulator output")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()
    fields, names = {}, []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as err:
        raise MeasureError(f"{path}: header without sizes") from err
    if count != len(names) or points < 2:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables, {points} points")
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if data.size != count * points:
        raise MeasureError(f"{path}: {data.size} values for {count} x {points}")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    table = {name: data[:, k] for k, name in enumerate(names)}
    table["time"] = np.abs(table.pop(names[0]))
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    return table
