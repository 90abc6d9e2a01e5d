"""Measurements on ngspice results for the amprailgain benches."""

import os

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    The first entry of the returned dict is the scale. ngspice writes a
    complex vector as real and imaginary columns under one name, so a name
    that appears twice in a row becomes one complex array.
    """
    with open(path) as handle:
        lines = handle.read().splitlines()

    # header
    header_index = next((i for i, line in enumerate(lines) if line.strip()), None)
    if header_index is None:
        raise MeasurementError(f"{path}: empty file")
    names = lines[header_index].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path}: no header of vector names (set wr_vecnames)")

    # column groups
    groups = []
    for column, name in enumerate(names):
        if groups and groups[-1][0] == name and len(groups[-1][1]) == 1:
            groups[-1][1].append(column)
        elif any(group[0] == name for group in groups):
            raise MeasurementError(
                f"{path}: vector {name} appears twice (write with set wr_singlescale)")
        else:
            groups.append((name, [column]))

    # rows
    rows = []
    for number, line in enumerate(lines[header_index + 1:], start=header_index + 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise MeasurementError(f"{path}: header but no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: nan or inf in the data")

    vectors = {}
    for name, columns in groups:
        if len(columns) == 2:
            vectors[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            vectors[name] = table[:, columns[0]]
    return vectors


def column(vectors, name, path="data"):
    if name not in vectors:
        known = ", ".join(vectors)
        raise MeasurementError(f"{path}: no column {name} (has {known})")
    return vectors[name]


def checked_record(t, y):
    """t and y as float arrays, after checking they are one rising, finite record."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 4:
        raise MeasurementError("time and signal must be equal one-dimensional records")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasurementError("nan or inf in the record")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must rise")
    return t, y


def named_pair(text, form):
    """NAME, first, second from a command-line text NAME=FIRST,SECOND; form names the fields."""
    name, _, values = text.partition("=")
    parts = values.split(",")
    if not name or len(parts) != 2:
        raise MeasurementError(f"{text!r} is not {form}")
    try:
        return name, float(parts[0]), float(parts[1])
    except ValueError:
        raise MeasurementError(f"{text!r} has a value that is not a number") from None


def bench_file(path, default_name):
    """The file given, or the bench's own file in $SIGNOFF_DIR."""
    if path is not None:
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no file given and SIGNOFF_DIR is not set")
    return os.path.join(folder, default_name)
