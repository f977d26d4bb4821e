"""ngspice raw file reader"""

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


def read_raw(path):
    """Read the first plot of a binary or ASCII ngspice raw file of real vectors.

    Returns a dict from lower-case vector name to a NumPy array.
    """
    data = Path(path).read_bytes()
    header = {}
    names = []
    position = 0

    # Read the header, line by line, up to the data
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", errors="replace").strip()
        position = end + 1
        if line.lower().startswith("variables:"):
            count = int(header.get("no. variables", "0"))
            if count < 1:
                raise RawFileError(f"{path}: no variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.lower().startswith("binary:") or line.lower().startswith("values:"):
            kind = line.lower()[:6]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data is not read here")
    points = int(header.get("no. points", "-1"))
    if points < 1:
        raise RawFileError(f"{path}: no points")

    # Read the values
    if kind == "binary":
        size = points * len(names) * 8
        if len(data) - position < size:
            raise RawFileError(f"{path}: {points} points announced, data cut short")
        values = np.frombuffer(data[position:position + size], dtype="<f8")
        values = values.reshape(points, len(names))
    else:
        tokens = data[position:].decode("ascii", errors="replace").split()
        step = len(names) + 1
        if len(tokens) < points * step:
            raise RawFileError(f"{path}: {points} points announced, data cut short")
        try:
            table = np.array(tokens[:points * step], dtype=float).reshape(points, step)
        except ValueError as error:
            raise RawFileError(f"{path}: garbled value ({error})") from error
        values = table[:, 1:]

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: non-finite values")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
