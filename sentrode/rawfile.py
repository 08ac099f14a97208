from pathlib import Path

import numpy as np

from sentrode.table import MeasureError


def read(path):
    """Vectors of a real-valued ngspice raw file, binary or ascii, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    header, names, count, points, kind = {}, [], None, None, None
    position = 0
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            break
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "flags" and "complex" in value:
            raise MeasureError(f"{path}: complex data is not read here")
        elif key == "variables":
            for _ in range(count or 0):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise MeasureError(f"{path}: unreadable variable line")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            kind = key
            break
        header[key] = value.strip()

    if kind is None or count is None or points is None or len(names) != count:
        raise MeasureError(f"{path}: not a complete raw file")
    if kind == "binary":
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position) if len(data) - position >= 8 * count * points else None
        if values is None:
            raise MeasureError(f"{path}: {points} points announced, fewer stored")
    else:
        words = data[position:].decode("latin-1").split()
        try:
            numbers = [float(word) for index, word in enumerate(words) if index % (count + 1)]
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable value ({error})") from None
        if len(numbers) < count * points:
            raise MeasureError(f"{path}: {points} points announced, fewer stored")
        values = np.array(numbers[: count * points])
    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}
