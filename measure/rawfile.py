"""Reader for ngspice raw files (binary or ASCII, real data)."""

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, truncated or not in ngspice's format."""


def read_raw(path):
    """Return {vector name: numpy array} for the first plot in an ngspice raw file."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from error

    header = {}
    names = []
    position = 0
    in_variables = False
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if in_variables:
            fields = line.split()
            if len(fields) >= 3 and fields[0].isdigit():
                names.append(fields[1].lower())
                continue
            in_variables = False
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            in_variables = True
        elif key in ("binary", "values"):
            data_format = key
            break
        elif key:
            header[key] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks the variable or point count") from error
    if "complex" in header.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")
    if points < 1:
        raise RawFileError(f"{path}: no points")

    if data_format == "binary":
        size = count * points * 8
        payload = blob[position:position + size]
        if len(payload) != size:
            raise RawFileError(f"{path}: truncated, {len(payload)} of {size} data bytes")
        table = np.frombuffer(payload, dtype="<f8").reshape(points, count)
    else:
        tokens = blob[position:].decode("latin-1").split()
        table = np.empty((points, count))
        index = 0
        try:
            for point in range(points):
                if int(tokens[index]) != point:
                    raise RawFileError(f"{path}: point {point} out of order")
                index += 1
                for column in range(count):
                    table[point, column] = float(tokens[index].split(",")[0])
                    index += 1
        except (IndexError, ValueError) as error:
            raise RawFileError(f"{path}: truncated or garbled at point {point}") from error

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinity")
    return {name: table[:, column].copy() for column, name in enumerate(names)}
