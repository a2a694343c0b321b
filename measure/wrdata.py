"""Reader for files written by the ngspice wrdata command."""
from pathlib import Path

import numpy as np


def read_wrdata(path, names, complex_values=False):
    """Return {"x": scale, name: vector, ...} from an ngspice wrdata file.

    Both layouts are read: a scale column before every vector (the default)
    and one scale column (wr_singlescale). Complex vectors (AC) take two
    columns each and come back as complex arrays. The file must be written
    without wr_vecnames. Raises ValueError on a missing or empty file, a wrong
    column count, a non-numeric line or scale columns that disagree.
    """
    path = Path(path)
    names = list(names)
    if not names or "x" in names:
        raise ValueError("vector names must be given, and none may be x")
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric line") from None
    if not rows:
        raise ValueError(f"{path}: empty file")

    width = len(rows[0])
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise ValueError(f"{path}: row {number} has {len(row)} columns, not {width}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")

    count = len(names)
    per_vector = 2 if complex_values else 1
    if width == count * (1 + per_vector):
        scales = table[:, ::1 + per_vector]
        data = np.delete(table, np.s_[::1 + per_vector], axis=1)
        if not np.allclose(scales, scales[:, :1], rtol=1e-9, atol=0.0):
            raise ValueError(f"{path}: scale columns disagree")
    elif width == 1 + count * per_vector:
        scales = table[:, :1]
        data = table[:, 1:]
    else:
        raise ValueError(f"{path}: {width} columns do not fit {count} vectors")

    result = {"x": scales[:, 0].copy()}
    for index, name in enumerate(names):
        if complex_values:
            result[name] = data[:, 2 * index] + 1j * data[:, 2 * index + 1]
        else:
            result[name] = data[:, index].copy()
    return result
