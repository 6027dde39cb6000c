# ------------------------------------------------------------------------------
# waveform.py  ngspice wrdata reader
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, columns=None, min_rows=2):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the vector names of the header
    line. A name written twice in a row (a complex vector) is returned as one
    complex array. When columns is given, each of those names must be present
    and only they are returned. Raises WaveformError for a missing file or
    column, a value that is not a finite number, a row of the wrong length, or
    fewer than min_rows rows.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")

    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header = lines[0]
    if _is_number(header[0]):
        raise WaveformError(f"{path}: no header of vector names (set wr_vecnames)")

    # numeric rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}: line {number} has {len(fields)} values for {len(header)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}: line {number} holds NaN or infinity")
        rows.append(values)
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    table = np.array(rows)

    # complex vectors come as a real and an imaginary column of one name
    data = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in data:
            raise WaveformError(f"{path}: vector {name} appears twice")
        if index + 1 < len(header) and header[index + 1] == name:
            data[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            data[name] = table[:, index]
            index += 1

    if columns is None:
        return data
    missing = [name for name in columns if name not in data]
    if missing:
        raise WaveformError(
            f"{path}: missing column {', '.join(missing)} (has {', '.join(data)})")
    return {name: data[name] for name in columns}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def checked_arrays(scale, values, minimum, error, names=("scale", "values")):
    """1-D float arrays of one length, at least minimum points, all finite.

    Raises error (an exception class) with a message naming the arrays.
    """
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if scale.ndim != 1 or scale.shape != values.shape:
        raise error(f"{names[0]} and {names[1]} must be 1-D arrays of one length")
    if scale.size < minimum:
        raise error(f"fewer than {minimum} {names[0]} points")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise error(f"{names[0]} or {names[1]} holds NaN or infinity")
    return scale, values


def write_wrdata(path, columns):
    """Write columns (a dict of equal-length arrays, scale first) in wrdata form."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "  ".join(f"{name:<15}" for name in names)]
    lines += [" " + "  ".join(f"{value: .8e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")
