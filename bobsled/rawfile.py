# ----------------------------------------------------------------------------
# rawfile.py    Reader for ngspice raw files, binary and ASCII
# ----------------------------------------------------------------------------

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    """Return {vector name: numpy array} of the first plot in an ngspice raw file."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not data:
        raise RawFileError(f"{path}: raw file is empty")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _header_int(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3 or not fields[0].isdigit():
                    raise RawFileError(f"{path}: bad variable line {fields!r}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        if not key or key.startswith(" "):
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        header[key] = value.strip()

    count = _header_int(header, "no. variables", path)
    points = _header_int(header, "no. points", path)
    if len(names) != count or count < 1:
        raise RawFileError(f"{path}: variable list does not match its count")
    flags = header.get("flags", "real").lower()
    if "complex" in flags:
        raise RawFileError(f"{path}: complex plots are not read here")

    if key == "binary":
        expected = points * count * 8
        body = data[position:position + expected]
        if len(body) != expected:
            raise RawFileError(f"{path}: binary data holds {len(body)} bytes, {expected} expected")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        table = _read_ascii(data[position:].decode("latin-1"), points, count, path)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header has no valid '{key}'") from error


def _read_ascii(text, points, count, path):
    tokens = text.split()
    table = np.empty((points, count))
    index = 0
    for point in range(points):
        if index >= len(tokens) or tokens[index] != str(point):
            raise RawFileError(f"{path}: ASCII point {point} is missing or out of order")
        index += 1
        for column in range(count):
            try:
                table[point, column] = float(tokens[index])
            except (IndexError, ValueError) as error:
                raise RawFileError(f"{path}: ASCII point {point} is garbled") from error
            index += 1
    if index != len(tokens):
        raise RawFileError(f"{path}: ASCII data runs past its point count")
    return table
