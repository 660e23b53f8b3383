"""Reader for ngspice raw files, binary or ASCII, real transient data."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return {vector name: numpy array} of the first plot in an ngspice raw file."""
    data = Path(path).read_bytes()
    names = []
    points = None
    count = None
    flags = ""
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[offset:end].decode("ascii", errors="replace").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if count is None:
                raise RawFileError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawFileError(f"{path}: variable list cut short")
                fields = data[offset:end].decode("ascii", errors="replace").split()
                offset = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
    if count is None or points is None or len(names) != count:
        raise RawFileError(f"{path}: header lacks the variable or point count")
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not transient data")
    if key == "binary":
        expected = points * count * 8
        raw = data[offset:offset + expected]
        if len(raw) != expected:
            raise RawFileError(f"{path}: {len(raw)} data bytes where {expected} were expected")
        table = np.frombuffer(raw, dtype="<f8").reshape(points, count)
    else:
        fields = data[offset:].decode("ascii", errors="replace").split()
        try:
            numbers = [float(field) for index, field in enumerate(fields) if index % (count + 1) != 0]
        except ValueError as error:
            raise RawFileError(f"{path}: garbled value ({error})") from None
        if len(numbers) != points * count:
            raise RawFileError(f"{path}: {len(numbers)} values where {points * count} were expected")
        table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index].copy() for index, name in enumerate(names)}
