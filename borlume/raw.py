"""Reader for ngspice raw files, ASCII or binary, one plot each."""

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Vectors of the plot in an ngspice raw file, by name, the scale first."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: no Values or Binary section")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        if line.startswith(("Values:", "Binary:")):
            body = line.split(":")[0]
            break
        if line.startswith("\t"):
            fields = line.split()
            if len(fields) < 2:
                raise RawError(f"{path}: garbled variable line {line!r}")
            names.append(fields[1])
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count") from None
    if len(names) != count or points < 1:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")
    complex_values = "complex" in header.get("Flags", "")

    if body == "Binary":
        width = 2 if complex_values else 1
        values = np.frombuffer(data, dtype="<f8", offset=position)
        if values.size != points * count * width:
            raise RawError(f"{path}: {values.size} numbers, expected {points * count * width}")
        values = values.reshape(points, count, width)
        table = values[..., 0] + 1j * values[..., 1] if complex_values else values[..., 0]
    else:
        fields = data[position:].decode("ascii", "replace").split()
        table = []
        try:
            for point in range(points):
                start = point * (count + 1)
                if int(fields[start]) != point:
                    raise RawError(f"{path}: point {point} is out of order")
                row = fields[start + 1:start + 1 + count]
                if len(row) != count:
                    raise RawError(f"{path}: point {point} is cut short")
                if complex_values:
                    row = [complex(*map(float, value.split(","))) for value in row]
                else:
                    row = [float(value) for value in row]
                table.append(row)
        except (IndexError, ValueError, TypeError):
            raise RawError(f"{path}: garbled value near point {len(table)}") from None
        if len(fields) != points * (count + 1):
            raise RawError(f"{path}: {len(fields)} fields, expected {points * (count + 1)}")
        table = np.array(table)

    vectors = {name: table[:, index] for index, name in enumerate(names)}
    scale = vectors[names[0]]
    vectors[names[0]] = scale.real if complex_values else scale
    return vectors
