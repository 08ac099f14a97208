import math
import re

import numpy as np

from sentrode.table import MeasureError


def parse(specs):
    """Named time windows from (name, start, stop) triples in microseconds, in seconds, checked so that
    no two of them share a moment."""
    windows = []
    for spec in specs:
        if len(spec) != 3:
            raise MeasureError(f"a window needs a name, a start and a stop: {' '.join(spec)}")
        name, start, stop = spec
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise MeasureError(f"window name {name!r} is not a lower-case word")
        try:
            start, stop = float(start) * 1e-6, float(stop) * 1e-6
        except ValueError:
            raise MeasureError(f"window {name}: {spec[1]} to {spec[2]} are not times in us") from None
        if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
            raise MeasureError(f"window {name} does not run forward in time")
        windows.append((name, start, stop))

    names = [name for name, _, _ in windows]
    if len(set(names)) != len(names):
        raise MeasureError("two windows share a name")
    ordered = sorted(windows, key=lambda window: window[1])
    for (first, _, stop), (second, start, _) in zip(ordered, ordered[1:]):
        if start < stop:
            raise MeasureError(f"windows {first} and {second} overlap")
    return windows


def cut(vectors, start, stop):
    """Every vector of a run between start and stop, both included; the run must cover the whole window."""
    if "time" not in vectors:
        raise MeasureError("no time vector")
    time = np.asarray(vectors["time"], dtype=float)
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise MeasureError(f"the run from {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us does not cover "
                           f"{start * 1e6:.3f} to {stop * 1e6:.3f} us")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    return {name: np.asarray(values)[inside] for name, values in vectors.items()}
