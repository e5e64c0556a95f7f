"""Reader for ngspice raw files (binary or ascii, real transient data)."""

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    with open(path, "rb") as handle:
        data = handle.read()

    header = {}
    names = []
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[offset:end].decode("latin-1")
        offset = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            if count < 1:
                raise RawFileError(f"{path}: no variables")
            for _ in range(count):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: bad variable line")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1].lower()
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    if "complex" in header.get("Flags", ""):
        raise RawFileError(f"{path}: complex data is not read here")
    points = int(header.get("No. Points", "0"))
    if points < 2:
        raise RawFileError(f"{path}: fewer than two points")
    width = len(names)

    if kind == "binary":
        needed = points * width * 8
        if len(data) - offset < needed:
            raise RawFileError(f"{path}: data cut short")
        values = np.frombuffer(data, dtype="<f8", count=points * width, offset=offset)
        values = values.reshape(points, width)
    else:
        tokens = data[offset:].decode("latin-1").split()
        values = np.empty((points, width))
        position = 0
        try:
            for row in range(points):
                position += 1  # point index
                for column in range(width):
                    values[row, column] = float(tokens[position])
                    position += 1
        except (IndexError, ValueError) as error:
            raise RawFileError(f"{path}: data cut short or garbled") from error

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: non-finite values")
    return {name: values[:, i].copy() for i, name in enumerate(names)}
