import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read(path, columns):
    """Named columns of a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = [name.lower() for name in lines[0]]

    # a table with no header holds exactly the columns asked for, in order
    if _numeric(lines[0]):
        header = [name.lower() for name in columns]
    else:
        lines = lines[1:]
    try:
        data = np.array([[float(word) for word in line] for line in lines])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the columns {', '.join(header)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    found = {}
    for name in columns:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(header)})")
        found[name] = data[:, header.index(name.lower())]
    return found


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


def report(figures):
    """Print figures as name = value lines; a figure that is not finite is an error."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
