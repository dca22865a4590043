"""ngspice capture reader"""

import math
from pathlib import Path

import numpy as np


class CaptureError(ValueError):
    """A capture file that is missing, incomplete or garbled."""


def vector_key(name):
    """Return the lookup key of a vector name, so v(xdut.ph0) and XDUT.PH0 match."""
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1].strip()
    return key


def read_capture(path, required=("time",), scale="time"):
    """Read a wrdata file into a dict of vector key -> array.

    Keys are the header names lowercased without v(), and every name in
    required is also a key exactly as spelled. The first column is the
    plot's scale: time for a transient, frequency for an AC run.
    """
    path = Path(path)
    lines = read_lines(path)
    names = parse_header(path, lines[0], scale)
    table = parse_rows(path, lines[1:], len(names))
    columns = dict(zip(names, table.T))

    # look up the required vectors
    wanted = [scale] + [name for name in required if vector_key(name) != scale]
    for name in wanted:
        if vector_key(name) not in columns:
            raise CaptureError(f"{path}: no column {name!r} in header {' '.join(names)}")

    # drop repeated points, refuse the scale going back
    keep = strictly_increasing(path, columns[scale])
    capture = {key: values[keep] for key, values in columns.items()}
    if len(capture[scale]) < 2:
        raise CaptureError(f"{path}: fewer than two distinct {scale} points")

    for name in required:
        capture[name] = capture[vector_key(name)]
    return capture


def read_lines(path):
    if not path.is_file():
        raise CaptureError(f"{path}: capture file not found")
    with path.open() as handle:
        lines = [(number, line) for number, line in enumerate(handle, 1) if line.strip()]
    if not lines:
        raise CaptureError(f"{path}: capture file is empty")
    return lines


def parse_header(path, numbered_line, scale="time"):
    number, line = numbered_line
    fields = line.split()
    if all(is_number(field) for field in fields):
        raise CaptureError(f"{path}:{number}: no header line of vector names (set wr_vecnames)")

    names = [vector_key(field) for field in fields]
    if names[0] != scale:
        raise CaptureError(f"{path}:{number}: first column is {fields[0]!r}, not {scale} (set wr_singlescale)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CaptureError(f"{path}:{number}: repeated column names {repeated}")
    return names


def parse_rows(path, numbered_lines, width):
    if len(numbered_lines) < 2:
        raise CaptureError(f"{path}: fewer than two data rows")

    rows = []
    for number, line in numbered_lines:
        fields = line.split()
        if len(fields) != width:
            raise CaptureError(f"{path}:{number}: {len(fields)} fields, header has {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CaptureError(f"{path}:{number}: not a number in row {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CaptureError(f"{path}:{number}: NaN or inf in row {line.strip()!r}")
        rows.append(values)
    return np.array(rows)


def strictly_increasing(path, time):
    """Return a mask that drops repeated time points; raise if time goes back."""
    step = np.diff(time)
    if np.any(step < 0):
        index = int(np.argmax(step < 0)) + 1
        raise CaptureError(f"{path}: time goes back from {time[index - 1]:.6g} to {time[index]:.6g} s at data row {index + 1}")
    return np.concatenate(([True], step > 0))


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
