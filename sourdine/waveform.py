"""Readers for ngspice's wrdata tables and ASCII raw files, and edge search on sampled signals."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def node_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_table(path, names=None):
    """A wrdata file written with wr_singlescale, as a dict of columns.

    With wr_vecnames the first line names the columns. A file written without it has
    no header, and the caller gives the column names in names.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")
    first = 1
    if names is None:
        names = [node_name(name) for name in lines[0].split()]
    else:
        first = 0
    if len(names) < 2 or len(set(names)) != len(names):
        raise WaveformError(f"{path}: header is not a list of distinct vector names")
    rows = []
    for number, line in enumerate(lines[first:], start=first + 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if len(values) != len(names):
            raise WaveformError(f"{path}:{number}: {len(values)} fields, expected {len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: {names[0]} is not increasing")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_raw(path):
    """An ASCII raw file from ngspice's write command, as a dict of vectors."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    text = path.read_text()
    head, separator, body = text.partition("Values:")
    if not separator:
        raise WaveformError(f"{path}: no Values section")
    count = None
    names = []
    in_variables = False
    for line in head.splitlines():
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            fields = line.split()
            names.append(node_name(fields[1]))
    if count is None or len(names) != count:
        raise WaveformError(f"{path}: variable list does not match its count")
    tokens = body.split()
    if not tokens or len(tokens) % (count + 1):
        raise WaveformError(f"{path}: values do not fill whole points")
    try:
        values = np.array(tokens, dtype=float).reshape(-1, count + 1)[:, 1:]
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    return {name: values[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, direction):
    """Times where signal crosses level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = signal > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))
